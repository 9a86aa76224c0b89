# Integrator revision: failures met while resizing

These were all found on the schematic. Most came from scratch decks around the integrator cell fed by the bias cell, and the project bench is named where one showed it.

## Common mode through the top-source gates oscillates

The first linear sense fed the averaged output level (RCP and RCN into VCMS) to a pair whose reference half set the gate of the top sources through their replica, so that the loop had a large range. In a scratch .ac with Tian's method at tt the common-mode loop had 3 deg of margin at 160 MHz without the ADC load, because the gate line of the wide top sources adds a pole near the output pole. Splitting the sense between that gate and a current injection at PXP and PXN still left 19 deg. The sense pair now only injects current into PXP and PXN, and its reference half goes to VDD. The cmfb_loop bench gives 83 to 85 deg at all four corners.

## Common mode off by 60 mV at the corners

With injection only, the sense tail must cover the spread between the tail current on one side and the folding sinks and top sources on the other. With the sinks mirrored from IBIAS through their own nfet and a 40 uA sense tail, the output common mode sat 57 mV low at ss_cold and 60 mV high at ff_cold in a scratch operating point, and the sense pair was at the end of its range. Four causes added up: the sink reference ran at a different drain voltage from the sinks, the replicas had narrower fingers than the devices they set, the nfet mirrors from IBIAS were short (L = 0.5) at different drain voltages, and the tail ratio moved by 8 % from tt to ss_cold. The sink reference now comes from the tail's own pfet mirror (MB4 into the replicas MB5 and MB6), every replica has the finger width of its copy, the IBIAS mirrors are L = 1, and the sense tail is 80 uA. The static error is now -44 mV at ss_cold and within 15 mV at the other corners.

## Outputs railed in the loop bench with the real cells

When the integrator_loop bench took PRE and INV from the whole analog path, A1 and the S2D left 3.7 mV between PRE and INV at tt, and the 1 TOhm resistors across Cint turned that into a railed output. The loop benches now drive PRE and INV from VREF behind 100 Ohm, which is at least the cells' own output impedance up to 10 MHz, and take IBIAS from the bias cell.

## Summing-node error of 1.5 %

With 77 kOhm and 0.5 pF, a 340 uA tail and 0.55 MOhm averaging resistors, the summing nodes sat 3.6 mV apart at the start of the signal window and 4.8 mV at its end, 1.5 % of the 322 mV input (scratch frame at tt). Three things set it. The input pair gave only 2.0 mS, 15 % of its signal current was lost in the output resistance at the folding node, and the averaging resistors with the folded cascode's output resistance gave only 56 dB of gain, so the error grew with the output. We raised the tail to 520 uA, widened the input pair, lengthened the sinks to L = 1 and the averaging resistors to 1.1 MOhm. The same scratch frame now gives 1.07 % at tt, 0.98 % at ss_cold, 0.99 % at ss_hot and 1.19 % at ff_cold. The supply current of the channel rose from 2.30 to 2.50 mA at tt (frame bench). The error is still above 1 % at tt and ff_cold.

## Noise row lost to the input pair's capacitance

The wider input pair (480/0.5) took the noise bench to 121.6 e- at ss_hot. The .noise estimate counts the OTA's voltage noise times the ratio of the summing-node capacitance to Cint as a wideband term, and that ratio had grown to about 2 with the half-size Cint. We shortened the pair to L = 0.35 at the same width, which gives 116.4 e- at ss_hot. The noise post script also still assumed 1 pF for each Cint in the kT/C term of the clear, which is now 0.5 pF.

## Differential loop margin at ss_cold

The shorter input pair raised the feedback factor, and integrator_loop fell to 45.6 deg at ss_cold. Larger common-mode bypass capacitors (CCP and CCN, 9 by 9 um) load the outputs a little more and bring it back to 48.7 deg.

## Open: common mode in HOLD

When HOLD connects the ADC's 2 pF per side, which sit at VDD/2, the outputs are kicked by about 0.3 V each. The side that must rise gets only the p cascode current (about 55 uA) while the side that must fall gets half the tail, so the common mode dips by 100 to 200 mV. The averaging network then recovers slowly, because the resistors' own capacitance and the sense gates form a slow doublet with RCP and CCP. In the last 12.5 ns before HOLD falls the common mode still moves by -0.9 mV at tt, -1.5 mV at ss_cold, 1.0 mV at ss_hot and 2.8 mV at ff_cold (scratch frame). During the kick at ff_cold the input device MIP leaves saturation by 133 mV and MCNN by 13 mV. Sizes alone do not fix this. A larger p cascode current costs headroom at ff_cold, and a faster averaging network costs gain in the summing-node error above.

## Open: headroom at ss_cold and ff_cold

The folding nodes and the top-source drains are set by IBIAS times a poly resistor (RNC and RPC). From the bias cell that product is about 15 % lower at ss_cold than at ff_cold, while ff_cold also has the largest swing. In a scratch operating point at the real full scale of each corner, the top sources keep 87 to 89 mV at ss_cold, the sinks 88 to 94 mV at ss_cold, and at ff_cold with 1.28 V of differential output the p cascode keeps 93 mV and the n cascode 96 mV. Every other signal-path device keeps at least 100 mV at all four corners. A level shift that tracks vdsat rather than IBIAS times a resistor would close this.
