# Preamp loop testbench: operating point lost through the bridging resistor

The first preamp_loop run put PRE at 0.02 V and IN at 0.53 V. The reset amplifier is in the deck, disabled, as the load it is on IN, and its output leaks about a picoampere. Across 1 TOhm that is a volt. The bridging resistor is now 1 GOhm, which moves PRE by at most 3 mV (ss_hot) and puts its pole near 3 kHz, far below the loop's crossover. Any bench that keeps the disabled reset amplifier on IN and bridges Cf for DC needs the same.

Seen in signoff sim preamp_loop, tt, schematic.
