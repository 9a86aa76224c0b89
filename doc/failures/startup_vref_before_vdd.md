# Start-up bench: PRE above VDD when VREF comes first

Once the start-up bench loaded the bias cell with the real blocks, the run at ff_cold stopped at 4.63 us with a time step too small at the VREF source. VREF sat at 0.45 V from the start of the supply ramp, so A1 woke near VDD = 0.9 V with its inputs far from balance, and PRE swung to 1.09 V, 0.17 V above VDD. That forward-biases the p-well of the follower into its deep n-well, and the kit's diode, with its femtohm series resistance, stopped the simulator.

The bench now ramps VREF with the supply, as a reference derived from it would, and PRE stays below VDD through the ramp. A board that applies VREF before VDD would see the same overshoot, so the datasheet should ask for VREF to follow VDD at power-up.

Seen in signoff sim startup, ff_cold, schematic.
