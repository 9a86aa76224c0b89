# Integrator revision: failures met while resizing

These were all found on the schematic. Most came from scratch decks around the integrator cell fed by the bias cell, and the project bench is named where one showed it.

## Common mode through the top-source gates oscillates

The first linear sense fed the averaged output level (RCP and RCN into VCMS) to a pair whose reference half set the gate of the top sources through their replica, so that the loop had a large range. In a scratch .ac with Tian's method at tt the common-mode loop had 3 deg of margin at 160 MHz without the ADC load, because the gate line of the wide top sources adds a pole near the output pole. Splitting the sense between that gate and a current injection at PXP and PXN still left 19 deg. The sense pair now only injects current into PXP and PXN, and its reference half goes to VDD. The cmfb_loop bench gives 83 to 85 deg at all four corners.

## Common mode off by 60 mV at the corners

With injection only, the sense tail must cover the spread between the tail current on one side and the folding sinks and top sources on the other. With the sinks mirrored from IBIAS through their own nfet and a 40 uA sense tail, the output common mode sat 57 mV low at ss_cold and 60 mV high at ff_cold in a scratch operating point, and the sense pair was at the end of its range. Four causes added up: the sink reference ran at a different drain voltage from the sinks, the replicas had narrower fingers than the devices they set, the nfet mirrors from IBIAS were short (L = 0.5) at different drain voltages, and the tail ratio moved by 8 % from tt to ss_cold. The sink reference now comes from the tail's own pfet mirror (MB4 into the replicas MB5 and MB6), every replica has the finger width of its copy, the IBIAS mirrors are L = 1, and the sense tail is 80 uA. The static error is now -44 mV at ss_cold and within 15 mV at the other corners.

## Outputs railed in the loop bench with the real cells

When the integrator_loop bench took PRE and INV from the whole analog path, A1 and the S2D left 3.7 mV between PRE and INV at tt, and the 1 TOhm resistors across Cint turned that into a railed output. The loop benches now drive PRE and INV from VREF behind 100 Ohm, which is at least the cells' own output impedance up to 10 MHz, and take IBIAS from the bias cell.

## Summing-node error of 1.5 %

With 77 kOhm and 0.5 pF, a 340 uA tail and 0.55 MOhm averaging resistors, the summing nodes sat 3.6 mV apart at the start of the signal window and 4.8 mV at its end, 1.5 % of the 322 mV input (scratch frame at tt). Three things set it. The input pair gave only 2.0 mS, 15 % of its signal current was lost in the output resistance at the folding node, and the averaging resistors with the folded cascode's output resistance gave only 56 dB of gain, so the error grew with the output. We raised the tail to 520 uA, widened the input pair, lengthened the sinks to L = 1 and the averaging resistors to 1.1 MOhm. The same scratch frame then gave 1.07 % at tt, 0.98 % at ss_cold, 0.99 % at ss_hot and 1.19 % at ff_cold. The supply current of the channel rose from 2.30 to 2.50 mA at tt (frame bench).

With the cascode bias of the next section and without the estimated wire loads, the scratch frame gives 1.07 % at tt, 0.96 % at ss_cold, 1.03 % at ss_hot and 1.18 % at ff_cold. This is open. Two thirds to three quarters of the error is present from the start of the window and comes from the ramp current into Cint and the output load, and the rest grows with the output through the finite DC gain. The output load is mostly CCP and CCN, the averaging resistors' own capacitance and the drains of the cascodes, so a smaller CCP helps here, while the common mode in HOLD needs a larger one (see below). In the cell-level ramp and HOLD deck at ff_cold, CCP and CCN at 7 by 7 um give 1.13 % and 5.1 mV of common-mode movement in HOLD, against 1.18 % and 2.5 mV at 9 by 9 um.

## Noise row lost to the input pair's capacitance

The wider input pair (480/0.5) took the noise bench to 121.6 e- at ss_hot. The .noise estimate counts the OTA's voltage noise times the ratio of the summing-node capacitance to Cint as a wideband term, and that ratio had grown to about 2 with the half-size Cint. We shortened the pair to L = 0.35 at the same width, which gives 116.4 e- at ss_hot. The noise post script also still assumed 1 pF for each Cint in the kT/C term of the clear, which is now 0.5 pF.

## Differential loop margin at ss_cold

The shorter input pair raised the feedback factor, and integrator_loop fell to 45.6 deg at ss_cold. Larger common-mode bypass capacitors (CCP and CCN, 9 by 9 um) load the outputs a little more and bring it back to 48.7 deg.

## Headroom at ss_cold and ff_cold

The folding nodes and the top-source drains were set by IBIAS times a poly resistor (RNC and RPC). From the bias cell that product is about 15 % lower at ss_cold than at ff_cold, while the sinks' vdsat is nearly the same at the two cold corners (68 and 78 mV at full scale) and ff_cold has the widest swing. In a scratch operating point at each corner's full scale, the top sources kept 87 to 89 mV and the sinks 88 to 94 mV at ss_cold, and at ff_cold the p cascode kept 93 mV and the n cascode 96 mV. So the folding nodes had to rise by at least 12 mV at ss_cold and fall by at least 4 mV at ff_cold, and the top-source drains likewise.

A triode nfet with its gate at VBNC in place of RNC did not help. Its resistance follows the same overdrive as IBIAS times a resistor, and ss_cold stayed about 30 mV below ff_cold. We kept a shorter resistor and put a small triode device with its gate at the rail in series with it (MB14 under RNC, MB15 above RPC). That device's resistance is highest at the slow process corner and the low supply, where IBIAS times the resistor is lowest, so the sum holds across the two cold corners. RNC went from 19.5 to 8 um and RPC from 22 to 10 um. The scratch operating point (schematic, at zero output and at each corner's full scale) now gives these worst margins between vds and vdsat, in mV:

| Devices | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| MSP, MSN | 142 | 110 | 184 | 106 |
| MCPP, MCPN | 199 | 344 | 173 | 107 |
| MCNP, MCNN | 164 | 260 | 107 | 104 |
| MKP, MKN | 168 | 104 | 264 | 107 |
| MIP, MIN | 451 | 767 | 328 | 566 |
| MTAIL | 631 | 361 | 427 | 829 |

The triode devices also gain resistance with temperature, so at ss_hot the folding nodes sit about 0.14 V higher than before and the n cascode keeps 107 mV at full scale instead of 244 mV. Its output resistance drops, and the summing-node error at ss_hot rose from 0.98 % to 1.04 % in a cell-level ramp deck. A gate at VBNC instead of VDD keeps ss_hot low but brings back the spread between the cold corners, so this is a trade we have not closed.

The channel rows are unchanged within their noise: integrator_pm 48.9 deg at ss_cold (52.9 deg at tt, 53.4 deg at ss_hot, 50.4 deg at ff_cold), cmfb_pm 82.9 to 85.9 deg, noise 116.5 e- at ss_hot, supply 2.50 mA at tt, all on the schematic.

## Open: headroom during the HOLD kick

The static margins above hold, but in a scratch frame transient (schematic) some devices still dip below 100 mV for 10 to 20 ns after HOLD rises, and one after the common mode overshoots later in HOLD:

| Device | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| MIP | -70 | 415 | 13 | -132 |
| MCNN | 118 | 263 | 100 | -6 |
| MKN | 121 | 80 | 217 | 69 |
| MCPP | 180 | 328 | 163 | 85 |
| MSP | 130 | 109 | 178 | 97 |

Every other signal-path device keeps at least 100 mV through the windows, the clear and HOLD. The dips come from the common-mode kick below, and they close with it.

## Open: common mode in HOLD

When HOLD connects the ADC's 2 pF per side, which sit at VDD/2, the outputs are kicked by 0.3 to 0.5 V each. The side that must rise gets only the p cascode current (about 55 uA) while the side that must fall gets half the tail, so the common mode dips by 100 to 200 mV. In the last 12.5 ns before HOLD falls the common mode still moves by -1.4 mV at tt, -1.3 mV at ss_cold, 1.0 mV at ss_hot and 2.8 mV at ff_cold (scratch frame, schematic, with the bias change above). In the cell-level ramp and HOLD deck the bias change moved tt from -1.1 to -1.6 mV and the other corners by at most 0.2 mV.

The slow part is the averaging network. In a cell-level ramp and HOLD deck at ff_cold the common mode dips by 200 mV while VCMS dips by only 150 mV, and 50 ns into HOLD the common mode is still 20 mV above its level before HOLD and 7 mV above VCMS. The resistors' own capacitance to the substrate keeps about a quarter of a fast common-mode step away from VCMS, and that part reaches it only through RCP and RCN, with a time constant of a few hundred nanoseconds. With the resistors' body terminal moved from VSS to VCMS the movement at ff_cold falls from 2.5 to -0.5 mV. That needs an nwell under the resistors, however, and its junction capacitance then sits on VCMS. With an estimated 0.4 pF added there the movement grew to 10.9 mV. Tying the body to CT, which follows VCMS through the sense pair, gave only 2.0 mV at ff_cold and made tt worse (-2.0 mV). Larger bypass capacitors (CCP and CCN 12 by 12 um) give 0.7 mV at ff_cold, but the summing-node error rises to 1.30 %.

So the common mode in HOLD and the summing-node error pull CCP in opposite directions, and the averaging resistors' capacitance is the root of both. What is left is to take the resistors out of the signal load, either with a well under them driven by a common-mode follower or with a switched-capacitor common-mode sense refreshed outside the windows. Both change the cell and its layout beyond this revision.

## Gain across the passive corners

The gain is (T / (R Cint)) * 2 / Cf with no trim, so its corner factor is the product of the shifts of Ra, Cint and Cf. For the third attempt at the gain row we first read, from the kit's model and corner files, how far each candidate passive moves. A scratch deck put each device alone between ideal sources, with the fet corner's parameter file (it carries the poly width shift) and the res and cap corner files of each of our corners at that corner's temperature. The shifts against tt at 27 C are:

| Device | ss_cold | ss_hot | ff_cold |
|---|---|---|---|
| res_high_po, W = 0.35 um | +7.1 % | +13.7 % | -14.2 % |
| res_high_po, W = 1 um (the second attempt) | +9.4 % | +16.3 % | -16.2 % |
| res_high_po, W = 2 um at twice the length | +10.0 % | +17.0 % | -16.7 % |
| res_xhigh_po, W = 0.69 to 2 um | +15.0 % | +14.9 % | -15.0 % |
| res_generic_po, W = 1 um | +11.5 % | +24.5 % | -19.4 % |
| cap_mim_m3_1 or cap_mim_m3_2, 11 x 11 um | +13.4 % | +13.4 % | -12.5 % |
| cap_mim_m3_1, 9.93 x 9.93 um (a Cf unit) | +13.6 % | +13.6 % | -12.7 % |
| cap_vpp_11p5x11p7_m1m2_noshield | +23.1 % | +23.1 % | -22.4 % |

The sheet resistance of res_high_po moves by +13.8 and -14.8 % with its res corner, but the ss fet corner also widens every poly line by 11 nm and ff narrows it by as much. That width term works against the sheet term, and it weighs most on the narrowest body. So a 0.35 um resistor moves 2 to 3 % less than a 1 um one, and the wider segments once planned for this attempt would have moved a little more, not less. The model card of res_xhigh_po gives its body about -2.5e-3/K, but ngspice drops that coefficient, because the body resistance is an expression of the terminal voltage. It is flat with temperature in every bench. With the coefficient in silicon it would move by about +37 % at ss_cold, so it is no candidate. No capacitor with corners moves less than the MIM, and the MIM has no temperature term. Nothing in the kit moves against the others, so the narrowest res_high_po is the best the integrator can do on its own.

Attempt 3 therefore draws Ra and Rb as four 0.35 x 18.84 um segments each, the same 79 kOhm at tt. The product of the shifts predicts a corner factor of 0.725 at ss_cold, 0.683 at ss_hot and 1.526 at ff_cold, against 0.709, 0.667 and 1.562 for attempt 2. The frame bench on the schematic agrees to within 1 % for both:

| Design | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Attempt 2, Ra and Rb at 1 um, Cint 2 x 11 um | 15.61 | 11.07 (0.709) | 10.35 (0.663) | 24.41 (1.563) |
| Attempt 3, Ra and Rb at 0.35 um, Cint 2 x 10.62 um | 16.75 | 12.12 (0.724) | 11.34 (0.677) | 25.59 (1.528) |

Figures are gain_uv_per_e in uV/e-, with the corner factor against tt in brackets (`signoff sim signoff/channel.toml frame --corner C --schematic`). We keep attempt 3. It moves the corner factor toward the window by 2.0 % at ss_cold, 2.1 % at ss_hot and 2.3 % at ff_cold, and its segments are smaller. Each segment now has about a tenth of the old area, so the random mismatch between Ra and Rb is about three times larger. That mismatch only scales the gain and does not touch the pedestal, which the two equal windows cancel.

The row still misses by far. R, Cint and Cf all follow the kit's passive corners in the same direction, and the factor spans 0.68 to 1.53 against the 0.85 to 1.15 that the row allows. Closing it needs a gain that does not depend on absolute passives, for example windows timed from an on-chip RC built from the same devices, or a trim. Both change the channel outside the integrator.

## Typical gain short by the layout's fringe

With Cint at two 11 um units, the extracted integrator gave 14.95 uV/e- sampled at tt (frame bench), because Magic extracts about 23 fF of MIM fringe across each Cint and the ADC's switch junctions share about 1 % of the charge. We shrank the units to 10.62 um (0.232 pF each) and counted the fringe, which is now 22.1 fF on SUMP and 21.8 fF on SUMN. The frame bench at tt on the extracted integrator gives 16.12 uV/e- sampled and 16.24 uV/e- on the output difference before HOLD falls, with 2.574 mA of supply current (16.03 uV/e- sampled with the ADC model before it emptied its capacitors during XFER). The schematic, without the fringe, gives 16.75 uV/e- with the earlier ADC model. The noise estimate at ss_hot is 119.4 e- on the extracted integrator (noise bench).

The output swing is about 7 % larger than before. The oppoint bench (`signoff sim benches/oppoint.toml oppoint --corner ss_cold,ff_cold --schematic`) still keeps at least 103 mV on every signal-path device at full scale just before PHIS ends (MKN 103 mV at ss_cold, MCPP 116 mV and MCNN 123 mV at ff_cold). The HOLD kick is as before: MIP falls to -110 mV at ff_cold and MKN to 81 mV at ss_cold and 91 mV at ff_cold just after HOLD rises. At the end of HOLD at ff_cold MCPP keeps only 74 mV (116 mV just before HOLD, and 85 mV in the earlier scratch frame), which belongs to the same open item.

## Open: summing-node error after the re-centring

Re-centring the gain raised the output swing by about 7 % and put a smaller Cint against the same output load, so the summing-node error rose a little. We read it in a scratch copy of the frame bench that saves the summing nodes and takes the largest |SUMP - SUMN| in the signal window of the 50 ke- frame, divided by PRE - INV in that window (schematic):

| Design | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Attempt 2, Cint 2 x 11 um | 1.01 % | 0.95 % | | 1.15 % |
| Attempt 3, Cint 2 x 10.62 um | 1.06 % | 1.01 % | 1.09 % | 1.19 % |

The figures in the section on the 1.5 % error came from an earlier scratch deck, so only the rows of this table compare with each other. The ss_cold and ss_hot runs used the ADC model from before it emptied its capacitors during XFER, which does not move this error (1.19 % at ff_cold with either model). The usual cure, more R with less Cint at the same gain, runs into the noise row. In a cell-level ramp deck (PRE and INV stepped 0.16 V apart from VREF, schematic) and the noise bench at ss_hot (schematic), scaling R up and Cint down by the same factor gives:

| Factor | Error at tt | Error at ff_cold | Noise at ss_hot |
|---|---|---|---|
| 1.00 | 1.12 % | 1.18 % | 120.1 e- |
| 1.15 | 1.07 % | 1.13 % | 123.1 e- |
| 1.30 | 1.03 % | 1.09 % | 126.5 e- |

Each 15 % of R buys about 0.05 points of error and costs about 3 e- of noise. The extracted integrator has 0.6 e- left at ss_hot (119.4 e-), so there is no room on this side. The supply row leaves 26 uA at tt (2.574 mA with the extracted integrator), which is about 5 % more tail current and worth well under 0.1 points. Most of the error is there from the start of the window and comes from the ramp current into Cint and the output load (see the section on the 1.5 % error). So the summing-node error stays open at the figures above. Taking the averaging resistors off the outputs, as proposed for the common mode in HOLD, would cut the output load and help both.

In the same scratch frame, with the ADC model that empties its capacitors during XFER, the output common mode moves by -3.2 mV at tt and -0.2 mV at ff_cold in the last 12.5 ns before HOLD falls, against 1 mV (attempt 2: -3.4 mV at tt and -1.4 mV at ff_cold). The slow corners were not run with that model.
