# Channel: first frame after the warm-up reads low

Superseded. The sequencer now holds HOLD low through the wake-up count and the first frame, so the first result presented to the ADC is the first full frame's. The note is kept for its cause.

With the clock started after the warm-up, the first frame read 12 mV below the line through the following frames, which put the nonlinearity at 1.3 % of full scale and the pedestal shift at 1.6 % (linearity and pedestal benches, tt, schematic). The integrator had floated with no clear through the whole warm-up, and the 12.5 ns clear of the first frame could not pull it back.

The sequencer now holds CLR high, as well as RST, until its first frame starts. That left 0.6 mV in the first frame (linearity bench, tt, schematic: the first step was 79.8 mV against 80.4 mV for the others), so the benches treat the sequencer's first frame as a settling frame and measure from the next one. The first frame after EN rose was not valid then.
