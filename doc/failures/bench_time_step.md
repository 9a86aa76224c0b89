# Benches: time step held at the print step

The first frame bench took 6 minutes at tt for 1.3 us, and a warm-up with nothing switching took 15,000 time points (frame bench, tt, schematic). ngspice caps its internal step at the print step of `.tran` when no maximum is given, so `.tran 0.1n` forced steps of 0.1 ns even where the circuit was quiet.

The transient decks now use `.tran 1n STOP 0 5n`. The held outputs moved by 0.15 mV at most and the gain by 0.02 % against the 0.1 ns run, and the frame bench ran in about 1.5 minutes at tt with the quiet warm-up of that time.
