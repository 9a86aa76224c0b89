# Integrator layout

The integrator is the one drawn cell of the channel. layout/integrator.tcl builds it in Magic from the kit's device generators, and `make layout` writes build/layout/integrator.mag and build/layout/integrator.gds, which are never committed. The script holds the whole cell in two tables at its top. The device table gives every device its generator, finger width, length, fingers, pieces and nets, and the row table gives the floorplan. A change of size in the schematic is an edit of the device table, and a new device also needs a place in the row table.

![Integrator layout](integrator_layout.png)

The picture is drawn by scripts/plot_layout.py from the built GDS.

## Floorplan

Devices sit in rows, and every row is centred on the vertical centre line, with the P half of the differential path on the left and the N half mirrored on the right. From the bottom up:

| Row | Devices | Matching |
|---|---|---|
| bias_n, bias_p | bias mirrors, cascode bias generators, VCM divider | behind the substrate ring |
| drivers | the three inverter pairs for PHIR, CLR and PHIS | PHIR and PHIS drivers mirrored, behind the substrate ring |
| sinks | XMKP, XMCNP, XMCON, XMCNN, XMKN | pairs mirrored, same orientation |
| sense | XMQR, CCP, RCP, XMQP, XMQT, XMQN, RCN, CCN | pairs mirrored, same orientation |
| sources | XMSP, XMCPP, XMCOP, XMCPN, XMSN | pairs mirrored, same orientation |
| tail | XMTAIL | centred |
| inputs | RA1 to RA4 and RB1 to RB4, 0.35 um wide | interleaved ABAB, a dummy strip at each end |
| switches | steering, park and clear switches | mirrored about the centre line |
| pair_low, pair_up | XMIP and XMIN in two pieces each | common-centroid quad (A B over B A), a dummy finger at both ends of each row, one n-well tied to TAIL, merged guard rings |
| mim_0 to mim_3 | CIP and CIN as two 10.62 um units each | 2 x 2 common centroid (A B over B A) inside a ring of 12 dummy units |

The drivers and the bias stay at the bottom edge, far from the summing nodes, inside a substrate tap ring tied to VSS. The input quad, the switches and the MIM array are neighbours, so that SUMP and SUMN stay short. The dummies are shorted: a dummy pfet has every terminal on TAIL, a dummy resistor both ends on VSS, and a dummy MIM unit both plates on VSS, so LVS drops them.

## Wiring

Every row has a routing channel below it for the terminals that face down (sources and drains, the lower ends of resistors, MIM bottom plates) and one above it for those that face up (gates, upper resistor ends, MIM top plates). A flipped row, such as the upper half of the input quad, has its gates at the bottom. Each terminal drops a straight metal2 stub (metal4 for a MIM plate) to its net's metal3 track, and every net has its own track in each channel that it uses. A net that uses more than one channel, and every port, also gets a vertical metal2 column beside the rows, which joins its tracks. A P net's column is on the left and its N partner's at the mirrored place on the right. Where the P net stays left of its partner within a channel, the two share one track height. The switches that feed SUMP sit left of the centre line and those that feed SUMN right of it, so SUMP and SUMN reach them over mirrored wires of equal length. The columns of SUMP, SUMN, RA and RB keep three pitches from every other column, to keep control lines and outputs away from them.

The ports (PRE INV VREF PHIR PHIS CLR OUTP OUTN IBIAS VDD VSS) are labelled on their metal2 columns in the top cell. SUMP, SUMN and VCMS, which the loop and noise benches probe, are labelled too, on their column or on their only track.

A few things in the script are there because the generators or the extraction behave in a way one would not expect:

- The layout keeps the schematic's finger width (W/nf) for every device, because the models are binned by finger width and LVS would not notice a different split.
- The short lvt nfets (XMQP, XMQN, XMQR) are drawn as single-finger pieces, because at L = 0.25 the generator put every other gate contact at the bottom.
- The serpentine resistors get their own mcon at the ends, and their legs are drawn a little longer than the schematic length divided by the number of legs, because Magic extracts less length at the bends (15 x 80.16 um gives 1200.06 um).
- A MIM unit is spaced by its metal3 extent, not by the generator's box, whose bottom plate contact lies outside it.

## Checks

`signoff run signoff/integrator.toml` runs DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen, capacitance extraction, the cmfb_loop bench on the extracted cell at the four corners, and the planted fault. The fault, tests/faults/integrator_missing_via.patch, leaves out the via3 between the top plate of CIP.1 and its SUMP track, and LVS must then fail. `signoff extract signoff/integrator.toml integrator` is the quick loop while drawing.

## Results

From run K, the clean-clone CI of the tree that carries this layout: `signoff run signoff/integrator.toml` for the layout checks and the CMFB row on the integrator alone, and `signoff run signoff/channel.toml` for the channel rows, with schematic cells around the extracted integrator.

| Check or row | Figure | Bench and corner |
|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors | |
| LVS | match | |
| Area | 67954 um2 (153.7 x 442.2 um) | |
| Planted missing via | LVS fails | |
| CMFB phase margin, integrator alone | 75.0 to 76.4 deg, worst at ff_cold | cmfb_loop, four corners |
| CMFB phase margin, channel | 72.9 to 76.4 deg, worst at ss_cold | cmfb_loop, four corners |
| Integrator differential phase margin | 59.0 to 62.1 deg, worst at ss_cold | integrator_loop, four corners |
| Charge gain | 16.07 uV/e- | linearity, tt |
| Held full scale for 50 ke- | 0.549 V at ss_hot to 1.220 V at ff_cold | frame, four corners |
| Supply current | 2.569 mA | frame, tt |
| Input-referred noise (estimate) | 118.0 e- rms | noise, ss_hot |
| Integral nonlinearity, fast transistors and passives at 1.62 V | 0.226 % FS at 85 C, 0.078 % FS at -40 C | linearity, ff_cold's process and passives at 1.62 V |

The cmfb_loop bench of the integrator alone takes its 10 uA of IBIAS from a bench source, because the bias cell has no layout. The channel's cmfb_loop feeds it from the bias cell.

The extracted wiring adds 101 fF to SUMP and 107 fF to SUMN. Of that, 22.0 fF (SUMP) and 21.9 fF (SUMN) lie between the summing node and its output. It is the fringe that Magic extracts between the plates of the two MIM units, on top of the device itself, and it adds about 4.7 % to the 0.464 pF of the two units. Cint is sized with the fringe counted. The outputs carry 187 fF each (OUTP and OUTN), VCMS 63 fF and the folding nodes FP and FN 200 and 202 fF (extracted netlist of the integrator's sign-off on this tree). The N side's summing node carries 6 % more than the P side's, which we have not traced yet. One candidate is the track order, since where SUMP and SUMN cross in one channel, the N net takes the farther track.
