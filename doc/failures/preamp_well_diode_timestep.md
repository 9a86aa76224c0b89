# Preamp: channel transients slowed by the follower's well diode

Superseded by preamp_well_junction_series_node.md, which finds the cause in the series node and puts the junction back. The figure of 5 fOhm below should read 4.9 pOhm.

After the p-well to deep n-well diode of MF went into the schematic, the frame bench at tt ran for about 25 minutes instead of 2 to 4, with time steps near 0.2 ns even through the quiet warm-up, and the two-channel inject bench took about 20 minutes instead of 1.5. The kit's pw2dn model takes its junction capacitance per square micrometre of area but divides its series resistance of 900e-12 by the same area, so the 182 um2 junction gets about 5 fOhm in series and an internal node that ngspice cannot step over. A scratch copy of the model with no series resistance, used only to find the cause, runs the inject bench in 107 s against 92 s for the channel before the diode. The kit diode at a tenth of the area also runs at the old speed. Gear integration, a larger trtol, the default sparse solver and a resistor between PRE and the diode did not help.

A larger chgtol brings the frame back to its old speed (3e-14 C was enough), but it is not accurate enough here. On this channel it moved the empty-frame output from -0.45 to +3.2 mV, the frame gain from 15.98 to 15.88 uV/e- and the supply current from 2.389 to 2.370 mA, although on the channel without the diode it changed the gain by only 0.01 %. It also left the inject bench slow (636 s at 1e-13). We kept the default options.

With the default options and a loaded machine, signoff sim stopped the frame at tt and the inject bench at ss_hot at its 30-minute limit. With the sequencer now clocking through its wake-up count in every channel bench, a scratch run of the first microsecond of the frame bench at tt took more than 6.5 minutes with the diode and 2.7 minutes without it, and chgtol of 3e-14 did not bring it back. The channel's transient benches would then not finish in CI.

We therefore took the p-well to deep n-well junction at PRE out of the schematic again, and kept the deep n-well to substrate diode, which sits between the supplies. This leaves PRE about one junction lighter than drawn. The preamp_pm row was met with the junction in place (61.03 deg worst, ss_hot at 0.5 pF, preamp_loop, schematic), and the junction is open in the list of open items. Because the kit diode at a tenth of the area runs at the old speed, ten kit diodes of a tenth of the well each are the next thing to try.

Seen in the frame and inject benches at tt, run directly in ngspice with the run folder's netlists, schematic.
