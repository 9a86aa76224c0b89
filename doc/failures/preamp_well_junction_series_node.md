# Preamp: well junction on PRE stalls the transients through its series node

The follower's isolated p-well sits on PRE, so its junction to the deep n-well (182 um2, 54 um of edge) loads PRE. The kit's pw2dn model divides a series resistance of 900e-12 Ohm by the area in square micrometres, which puts the junction behind about 4.9 pOhm (2e11 S) on an internal node of the diode. Wired to PRE, it stalled every channel transient, so it had been left out (see preamp_well_diode_timestep.md).

Ten kit diodes of a tenth of the well each (18.2 um2 and 5.4 um each) stall just the same, because together they still tie PRE to their internal nodes with 2e11 S. The frame bench at tt had not finished after 20 minutes, against 5.5 minutes without the junction, and a 2 us scratch transient of A1 with A2, the S2D and the parked integrator ran 730 s against 4.3 s before we stopped it. A single diode of a tenth of the well, alone, aborted that scratch run at the RST rise with a time step too small, naming the diode.

The series resistance only matters in forward bias, and this junction is never forward biased: PRE stays at least 0.9 V below VDD. The trouble is numerical. PRE's row of the circuit matrix then holds 2e11 S against a few millisiemens of real circuit, which leaves PRE's own current balance in the last digits of a double, and the Newton steps on PRE stop converging. The same kit diode with its anode on an ideal source (VSS, or a 0.45 V source) and a unity copy of VDD - PRE across it runs the scratch transient in 3.6 s and 3.2 s, so what hurts is the tie to a free circuit node, not the diode or its voltage.

The schematic therefore keeps the kit diode with its own model and size, but biases it through a copy of its junction voltage: DPW has its anode on VSS and its cathode on EPW, which holds VDD - PRE above VSS, and FPW takes the diode current, measured by the 0 V source VPW, out of PRE and into VDD. The junction sees exactly PRE - VDD, so its capacitance and leakage follow the kit model over the whole swing of PRE in transient, AC and noise runs. The three sources only model this parasitic junction and stand for no drawn device.

With the junction in, the frame bench at tt finished in 5 min 4 s (5 min 32 s without it, on the same loaded machine) with the same gain (15.613 uV/e-) and supply current (2.572 mA), and an empty frame of 0.631 mV against 0.617 mV (signoff sim frame, tt, schematic).

The preamp's phase margin with the junction in was 59.5 deg at its lowest (ss_hot, 0.5 pF) over the four corners and 0.5, 1 and 1.5 pF (preamp_loop, schematic).

Seen in the frame bench at tt and a scratch transient of the analog path at tt, schematic.

With the integrator extracted, the same copy slowed every channel transient about 2.5 times: the frame bench took 1550 s at ss_hot and more than 29 minutes at tt on a loaded machine, against 677 s at tt with the junction left out and 543 s with every cell from its schematic and the copy in place (frame bench, tt, extracted integrator; CI run of the merged tree, stopped). The linearity bench would then not finish within its hour. The junction is therefore modelled by its capacitance alone: CPW, 63 fF between PRE and VDD, which is the kit diode's capacitance at 1.2 V of reverse bias (60 to 66 fF over 1.0 to 1.4 V, from an .ac run of the kit's pw2dn model at tt with 182 um2 and 54 um). Its leakage and its bias dependence of a few percent are left out, and the kit device itself stays open in the list of open items.
