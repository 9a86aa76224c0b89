# Benches: the wake-up's residue in the first two frames

Every channel bench used to start with EN rising at 2 ns, so its frames 0 and 1 followed the 128-cycle wake-up count directly. The wakeup bench shows that the first held results after a wake-up still sit 0.03 to 0.08 % of full scale away from settled ones. The pedestal bench compares exactly those two frames, so part of its shift was the wake-up's drift from one frame to the next. At ss_cold (extracted integrator) the level frame read 0.11 mV lower and the pedestal frame 0.13 mV higher than with a settled channel, and the shift was 0.084 % FS in CI run H against 0.044 % FS from a settled start (pedestal bench, `signoff sim` on commit 4e7cfb6). The wake-up count also took 3.2 us of every channel transient, 40 to 70 % of the CI's simulation time.

The channel benches now start at the end of the wake-up count (benches/awake.inc). EN is high from the start, so the operating point is that of the enabled channel with its bias settled, and initial conditions on the holding latches of the sequencer's registers give the state that they have before the last edge of the count. A start check voids the run unless RST first falls and PHIS first rises where frame 0 puts them, because ngspice ignores an initial condition on a missing node with a warning only. Setting the wake-up counter's top bit instead of clearing it made both checks fail (scratch copy of the frame deck, tt). tests/test_awake.py checks that every register of the synthesised sequencer is set, on nodes that its kit cell has.

The wake-up itself is judged by the wakeup bench, which keeps the real count, as an own row of the channel configuration: the first held result after EN rises must be within 0.1 % FS of a settled one, the bound that the injection and pedestal rows give a frame's own error. Before this row it gave 0.077 % at tt and 0.032 % at ss_cold (run W on the tree of run H), and on commit 4e7cfb6 0.048 % at ss_hot and 0.071 % at ff_cold (extracted integrator).
