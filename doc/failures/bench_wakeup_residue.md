# Benches: starting the channel awake

Every channel bench starts with EN rising at 2 ns, so the sequencer clocks through its 128-cycle wake-up count (3.2 us) before frame 0, and frames 0 and 1 follow the wake-up directly. Two things follow from that. The count takes a large part of each channel transient, and the first two frames still carry some of the wake-up's residue: the wakeup bench finds the first held result 0.03 to 0.08 % of full scale away from a settled one. The pedestal bench compares exactly those two frames.

We tried to start the benches at the end of the count instead. EN was high from the start, so that the operating point was the enabled channel's, and initial conditions on the holding latches of the sequencer's registers gave the state that they have before the last edge of the count (wake 1, count 15, RST and CLR high, HOLD low). A start check voided a run unless RST first fell and PHIS first rose where frame 0 puts them, and it did fail when the counter's top bit was set instead of cleared. The wake-up itself went to the wakeup bench, as an own row at every corner. With the start awake, the frame bench at tt gave the same gain (16.14 uV/e-) and supply current (2.572 mA), and the pedestal at ss_cold fell from 0.084 to 0.044 % FS, because the level frame read 0.11 mV lower and the pedestal frame 0.13 mV higher than right after a wake-up (`signoff sim` on commit 4e7cfb6, extracted integrator).

It was not kept. At ss_cold the enabled channel's operating point does not converge: Newton, gmin stepping and source stepping all fail, and ngspice falls back to its transient operating point, which is slow. In the clean-clone CI run of commit 05079ea the frame, linearity and pedestal benches at ss_cold spent about ten extra minutes there (linearity 2469 s against 1598 s in run H, with the count), and the inject bench, with its second analog path, had not left its transient operating point after 47 minutes, so the run was stopped before its 60-minute limit. The same failure showed without the initial conditions, with nodesets on every analog node taken from a converged run at the same corner, with more gmin and source steps, and with 1 TOhm on the floating bottom plates of the ADC's capacitors (operating point of the inject deck alone, ss_cold). That run also carried a new cascode bias in A1, which on its own made the inject deck's transient fallback at ss_cold much slower, even with EN low (failure note "Preamp: mirror and cascodes squeezed when RST rises with charge held"). With the old bias the enabled channel at ss_cold still needed the fallback (frame and pedestal benches on commit 4e7cfb6), while with EN low the frame deck at ss_cold converged by source stepping and the inject deck left the fallback within 4 minutes (operating points on commits 3d627bd and b5c7cd3). So the benches keep the real wake-up count. The other corners gave no speed-up worth the risk either: the count is cheap to simulate, because the analog path sits still while only the clock moves, and the frame bench at tt went from 820 s to 553 s on a loaded machine.
