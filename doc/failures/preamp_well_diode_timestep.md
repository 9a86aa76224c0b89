# Preamp: channel transients slowed by the follower's well diode

After the p-well to deep n-well diode of MF went into the schematic, the frame bench at tt ran for more than 12 minutes instead of about 2, with time steps near 0.2 ns through the quiet warm-up. The kit's pw2dn model takes its junction capacitance per square micrometre of area but divides its series resistance of 900e-12 by the same area, so the 182 um2 junction gets about 5 fOhm in series and an internal node that ngspice cannot step over. A scratch copy of the model with no series resistance, used only to find the cause, runs the frame and the inject bench at their old speed (inject at tt in 107 s, against 92 s for the channel before the diode). The kit diode at a tenth of the area also runs at the old speed. Gear integration, a larger trtol and the default sparse solver did not help.

We raised chgtol from 1e-14 C to 3e-14 C in the channel's simulator options, which brings the frame back to about 3.5 minutes on a loaded machine. On the channel without the diode, 3e-14 moves the frame gain by 0.01 % (16.109 to 16.107 uV/e-) and the empty-frame output by 0.07 mV. A value of 1e-13 moved the gain by 0.1 %, so we did not go that far.

The two-channel inject bench is not rescued. It still takes about ten minutes at tt, and 636 s even with chgtol at 1e-13, against 117 s for the same deck without the diode. This is open. The diode stays at the size of the drawn well, because its load on PRE is what the loop benches must see.

Seen in the frame and inject benches at tt, run directly in ngspice with the run folder's netlists, schematic.
