# Preamp: channel transients slowed tenfold by the follower's well diode

After the p-well to deep n-well diode of MF went into the schematic, the frame bench at tt ran for more than 12 minutes instead of about 2, with time steps near 0.2 ns through the quiet warm-up. The kit's pw2dn model scales its series resistance by the area in square micrometres, so the 182 um2 junction gets about 5 fOhm and an internal node that ngspice cannot step over. The same diode at a tenth of the area, or with no series resistance, runs at the old speed. Gear integration, a larger trtol and the default sparse solver did not help.

We raised chgtol from 1e-14 C to 3e-14 C in the channel's simulator options, which brings the frame back to its old run time. On the channel without the diode, 3e-14 moves the frame gain by 0.01 % (16.109 to 16.107 uV/e-) and the empty-frame output by 0.07 mV. A value of 1e-13 moved the gain by 0.1 %, so we did not go that far.

Seen in the frame bench at tt, run directly in ngspice with the run folder's netlist, schematic.
