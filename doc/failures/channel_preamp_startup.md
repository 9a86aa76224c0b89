# Channel: preamp dead for microseconds after enable

The first frame bench on the whole channel gave a supply current of 1.1 mA and PRE at 0.02 V through three frames, while A2 pulled IN down to 0.03 V during each reset (frame bench, tt, first channel run, schematic). A1's tail bias BP is filtered by 400 kOhm and 5 pF against the bias chain's noise, a time constant of 2 us, so after EN rose the preamp had almost no tail current for the whole run.

Two changes fixed it. The sequencer now holds RST high while it waits for its first frame, and A1 has a pfet_01v8_lvt (2/0.35) across the 400 kOhm resistor, gated by RSTB, so BP follows its diode whenever the preamp is in reset. In normal frames the switch opens at the end of each reset and leaves less than 0.1 mV on BP. The benches then started the clock after a warm-up with EN high (1.5 us, later 4 us). That warm-up is superseded by the sequencer's wake-up count of 128 cycles.
