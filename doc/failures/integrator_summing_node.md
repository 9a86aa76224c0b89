# Integrator: summing-node error and hold settling after run H

None of the changes below was kept. The integrator is still the one of run H, and its summing-node error, its common mode late in HOLD and its headroom through the ADC's kick stay open. This note gives the cause of each as far as we traced it and the figures of every attempt, so that the next try starts from them. Every figure is from the schematic.

## How it was measured

Two scratch decks were used, neither of them in the repository.

- A copy of the frame bench that saves SUMP, SUMN, PRE and INV and takes the largest |SUMP - SUMN| from 3 ns after PHIS rises to 1 ns before it falls in the 50 ke- frame, divided by the mean PRE - INV in that window. It also prints how far the output common mode moves from 13.75 ns to 1.25 ns before HOLD falls, where the bench reads its direct_ figures (`signoff sim` on a scratch configuration with `--schematic`). On run H's tree it gives the figures below, with 2.570 mA of supply current at tt. The open item's 1.06 % at tt came from a different scratch deck.

  | Corner | Summing-node error | Common mode, last 12.5 ns of HOLD |
  |---|---|---|
  | tt | 1.11 % | -2.25 mV |
  | ss_cold | 1.02 % | -0.39 mV |
  | ss_hot | 1.11 % | +0.88 mV |
  | ff_cold | 1.19 % | +0.19 mV |

- A cell-level deck: the integrator fed by the bias cell, PRE and INV held at VREF through PHIR and stepped apart by the corner's full scale at PRE (0.16 V at tt, 0.141 V at ss, 0.183 V at ff_cold) behind 200 Ohm before PHIS, and the ADC's 2 pF per side switched onto the outputs for HOLD. It runs in 5 s and reads 1.16 % at tt, 1.05 % at ss_cold, 1.15 % at ss_hot and 1.25 % at ff_cold, a little above the frame bench, so we compare only its own rows with each other.

The noise figures are from the noise bench at ss_hot on the schematic, where run H's integrator gives 120.05 e- (119.4 e- extracted). The phase margins are from integrator_loop at ss_cold, 48.8 deg on run H's schematic (53.0 deg at tt).

## Where the summing-node error comes from

At tt in the signal window the input pair runs at 257 uA per side with a gm of 3.52 mS, but at L = 0.35 its output conductance is 0.30 mS, five times that of the sink (0.058 mS). The n cascode (1.15 mS at 56 uA) therefore takes only 1.15 / (1.15 + 0.36), about 76 %, of the pair's signal current, so the OTA's transconductance is about 2.7 mS. The same folding-node conductance, with RCP and RCN (1.1 MOhm) and the p side (about 2.5 MOhm), leaves the output at about 240 kOhm, or about 58 dB of differential gain by hand.

The error has two parts. At the start of the window the OTA has to deliver the resistor current into Cint and also ramp the output load, so the summing nodes sit (1 + CL/Cint)/(Gm R) apart, 0.83 % at tt, which puts CL near 0.37 pF on the schematic (CCP and CCN, the averaging resistors' own capacitance, the cascode drains and the ADC switches). Through the window the error then grows with the output by the finite DC gain, by 0.32 points at tt and 0.42 at ff_cold, where the cascodes reach the edge of saturation at full scale.

## Why the noise row blocks most fixes

The OTA's wideband noise reaches the integrated output through the summing-node capacitance (mostly the pair's 0.44 pF of gate) and is also sampled at the hold. Both terms grow with the OTA's bandwidth, Gm/CL, while the noise density falls only with the pair's own gm. The start-of-window error falls with the same bandwidth. So a smaller output load, or more transconductance for the same pair current, lowers the error and raises the noise, as the attempts below show. Only more current in the pair lowers the error without raising the noise, and the supply row leaves about 30 uA. The noise row misses by 0.05 e- on the schematic and has 0.6 e- of margin on the extracted cell at ss_hot.

## Attempts

Errors in % from the cell-level deck, noise in e- rms at ss_hot and phase margin at ss_cold from the project benches, all on the schematic. Where the averaging resistors were removed, the noise and loop benches got a noiseless 1 GOhm from VCMS to each output in a scratch copy, in the way that Cint gets its DC path, because VCMS has no DC path outside the clear.

| Change | Error, tt | Error, ff_cold | Noise | Margin (deg) | Note |
|---|---|---|---|---|---|
| Run H | 1.16 | 1.25 | 120.05 | 48.8 | |
| Tail 560 uA and sinks 340 um (+40 uA of supply) | 1.11 | 1.20 | 120.06 | | about 0.011 points per 10 uA |
| Input pair 340/0.5 (same gate area) | 1.09 | 1.21 | | | |
| Input pair 400/0.42 | 1.12 | 1.22 | | | |
| Input pair 240/0.35 | 1.28 | 1.38 | 119.0 | | |
| p cascodes 100 um with MB13 at 20 um | 1.13 | 1.21 | | | |
| n cascodes 40 um | 1.17 | 1.26 | | | |
| n cascodes 160 um | 1.20 | | | | |
| n cascodes 160/1 with MB8 20/1 | 1.12 | 1.21 | | | |
| lvt cascode in series with each input device's drain, body at TAIL, gate at VSS, 480 um | 0.95 | 1.04 | 124.3 | | the cascode keeps -22 mV in the window at ss_hot (240 um) |
| Same, gate at the middle of a split MB14, 240 um | 0.97 | 1.05 | 124.6 | | cascode and input device keep 71 and 108 mV in the window at ss_hot |
| Sense by capacitors alone (RCP and RCN out, a 1 um lvt switch from each output to VCMS during CLR), 5 um units | 0.93 | 1.00 | 122.9 | 41.4 | |
| Same, 7, 8, 9 um units | 0.98, 1.01, 1.04 | 1.05, 1.08, 1.11 | 121.6, 121.0, 120.4 | 44.3, 46.0, 47.7 | |
| Same, 11 um units | 1.12 | 1.19 | 119.3 | 51.4 | |
| Input cascode, 11 um capacitor sense, tail 560 uA | 0.86 | 0.93 | 122.9 | 37.8 | |
| No CCP and CCN at all | 1.01 | | | | common mode moves 17 mV late in HOLD |
| Ideal average of the outputs into VCMS, no load | 0.88 | | | | |

Two of them were also run in the scratch frame copy. The 5 um capacitor sense gives 0.96 % at ff_cold (common mode +2.9 mV late in HOLD). The input cascode with the 11 um capacitor sense and the larger tail gives 0.84 % at tt with 2.609 mA, over the supply row, and 0.90 % at ff_cold (common mode -2.3 and +2.3 mV late in HOLD). Run H gives 1.11 % and 1.19 %.

The cascode under the input pair halves the growth through the window, but it adds about 4 e- of noise. Together with the capacitor sense and the larger tail it takes the loop margin to 37.8 deg (36.8 deg at tt), and at ss_hot the folding nodes sit high enough that the pair and its cascode cannot both keep 100 mV. Sensing the common mode by capacitors alone removes RCP and RCN, whose 1.1 MOhm load the outputs and whose thermal noise reaches them, so at the noise figure of run H (units near 9.5 um) it is about 0.1 points better than run H at both corners, with about the same loop margin. That is the best trade found. With the remaining 30 uA in the tail as well, we expect about 1.05 % at ff_cold in the frame bench, still short of 1 %. It would also change the cmfb_loop bench, whose loop breaking cancels RCP and CCP by replicas.

## Common mode late in HOLD

With an ideal, unloaded average of the outputs in place of RCP and RCN, the cell-level deck still moves the common mode by -4.1 mV at tt in the last 12.5 ns of HOLD (-1.0 mV with RCP and RCN). So the averaging resistors' lag is not the main cause there. At tt the common mode dips 114 mV when the ADC's capacitors connect, then overshoots to 15 mV above its level before HOLD and is still drifting back when HOLD falls.

At tt most of the drift comes from VBNS, the gate line of the two folding sinks, with about 3.3 pF of sink gate on a 10 uA replica. When the kick unbalances the input pair, FP jumps by 0.44 V and pulls VBNS up by 10 mV through the sink's gate-drain capacitance. VBNS then undershoots by 2.5 mV and is still 0.3 mV low when HOLD falls (cell-level deck, tt). At 5.4 mS per sink, 0.3 mV is 1.6 uA in each sink, which the common-mode loop can only take up by moving the common mode. With an ideal 100 pF from VBNS to VSS the overshoot is gone (0.9006 V before HOLD, 0.9016 V at its end), and the same capacitor on VBPS, VBNC or VBPC alone changes nothing. In the scratch frame copy at tt, an ideal 30 pF on VBNS takes the late movement from -2.25 to -0.49 mV.

A capacitor there is no fix on its own. In the cell-level deck 30 pF leaves -1.7 mV at ss_cold, +1.8 mV at ss_hot and +1.5 mV at ff_cold, and it costs headroom through the kick, because the sinks no longer back off while the pair is unbalanced. MKN then keeps 53 mV at ss_cold (78 mV without) and 47 mV at ff_cold (64 mV), and MCNP 27 mV at ss_cold. Lowering VBNS's impedance instead, with two or three parallel copies of its replica branch (MB4, MB5 and MB6, 9.8 or 19.6 uA more), keeps the operating point but makes the late movement worse in the cell-level deck (-7.3 and -8.9 mV at tt, -8.6 and -11.6 mV at ff_cold). So VBNS's recovery is one of several slow terms of opposite sign, and run H's small figures at three corners come partly from their cancelling. A first try at the doubled replica with two-finger devices in place of parallel copies moved the static common mode by 40 mV, because the two-finger MB4 gave 3 % less current than two single fingers.

## Headroom through the kick

The headroom fault and the common-mode drift have one cause. The ADC's 2 pF pull the outputs 0.3 to 0.5 V towards VDD/2, the floating summing nodes follow through Cint, and the pair steers more current to one folding node than the 315 uA that its sink takes, so that input device leaves saturation and the folding node swings (FP rises from 0.27 to 0.71 V at tt in the cell-level deck). Keeping the pair within the sinks' spare 55 uA needs less than about 30 mV between the summing nodes. By hand, a capacitor switched across them in HOLD would give that only at about 2.7 pF, where the hold loop's feedback factor falls to about 0.08 and it no longer settles in 50 ns, so we did not simulate it. Sinks that carry the whole tail would cost about 0.4 mA of supply.
