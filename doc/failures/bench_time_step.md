# Benches: time step held at the print step

The first frame bench took 6 minutes at tt for 1.3 us, and a warm-up with nothing switching took 15,000 time points (frame bench, tt, schematic). ngspice caps its internal step at the print step of `.tran` when no maximum is given, so `.tran 0.1n` forced steps of 0.1 ns even where the circuit was quiet.

The transient decks now use `.tran 1n STOP 0 5n`. The held outputs moved by 0.15 mV at most and the gain by 0.02 % against the 0.1 ns run, and the frame bench ran in about 1.5 minutes at tt with the quiet warm-up of that time.

With the 5 ns ceiling the channel transients at tt sometimes crawled. The linearity bench at tt had not finished after 60 minutes in CI, and a pedestal run at tt that reaches 4.4 us in 7.5 minutes had not finished after 20 minutes. Each such run crawled from some point in a frame to the end, while the nodes showed no oscillation, and gear integration, a larger abstol, a shunt conductance on every node, a tighter trtol and the Cf tie-down diodes taken out all crawled the same way. With a 1 ns ceiling the same pedestal deck ran in 530 s with the same result to 0.1 uV, so every channel transient now uses `.tran 1n STOP 0 1n`. The frame bench at tt gives the same gain (15.035 uV/e-) with either ceiling (frame and pedestal benches, tt, extracted integrator).

With the 1 ns ceiling, two linearity runs of a later CI attempt still stopped with "timestep too small" at a clock edge, at ff_cold naming node IN and at tt naming the branch of the ADC model's VDD/2 source (linearity bench, extracted integrator). The preamp then held three kit diodes (pw2nd) as tie-downs on the free middle nodes of the series Cf, and the kit's deep n-well diode between the supplies. Each kit diode puts its series resistance, divided by its area, on an internal node: about 4 nOhm for the tie-downs and 3 pOhm for the deep n-well. On a free node, or on a supply row, such a conductance leaves the node's current balance in the last digits of a double, which is how the well junction at PRE had stalled the transients before. The tie-downs are now 1 TOhm resistors for their leakage, and the deep n-well junction its capacitance, 58 fF between the supplies from the kit's ps2dn diode at 1.8 V. Neither changes a node voltage of the benches.

A looser tolerance was tried to shorten CI (frame bench, tt, schematic cells with the extracted integrator, each option set for the whole deck). With reltol 1e-3 in place of 1e-4 and the 1 ns ceiling, the run took 9,246 time points against 18,722 and 488 s against 828 s, with the gain at 16.138 against 16.139 uV/e- and the held result of the empty frame 0.10 mV apart. With reltol 1e-3 and a 5 ns ceiling it took 6,728 points and gave a wrong frame: 13.83 uV/e- held and 2.2 uV/e- on the outputs before HOLD fell. With reltol 1e-4 and a 5 ns ceiling it took 16,490 points and the same time as with 1 ns, and gave 16.140 uV/e-. A tolerance at which one step ceiling breaks the result gives no confidence at another, so the benches keep reltol 1e-4 and the 1 ns ceiling. Two thirds of the frame bench's time points fall in the wake-up count, about 70 for each clock cycle, where the sequencer's cells switch on both clock edges, against about 100 for each cycle of a working frame.
