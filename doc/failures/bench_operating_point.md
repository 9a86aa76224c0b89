# Benches: the disabled channel's operating point

CI on the tree of commit c8873fe failed in the spec group. Its channel and benches were those of run H, which had passed, with the preamp's schematic redrawn: the netlist holds the same devices, in another order. A clean-clone rerun of that group (`signoff run signoff/channel.toml --only spec`, 2026-12-21) showed the cause: at ss_cold the inject bench's operating point failed Newton, dynamic and true gmin stepping and source stepping, and then ngspice's transient operating point stopped with "timestep too small", so the run had no data. The same deck's operating point alone (`.op` in place of `.tran`, cells in the frame bench's order) converged by source stepping after 135 s. The solution was that close to failing, and the order of the devices was enough to tip it.

Every channel deck started from the operating point of the channel with EN low, where the bias is off and most nodes hang between off devices. In the frame and inject decks as `.op` at each of the four corners, Newton and both gmin steppings failed every time, and source stepping found the solution after 58 to 157 s (schematic cells with the extracted integrator; the pedestal and wakeup decks were stopped before they ended). Skipping gmin stepping (`gminsteps=0`) gave the same node voltages in 6 s at tt, but the inject deck at ss_cold then failed source stepping as well and needed ngspice's transient operating point.

The channel transients now start as a power-up: the harness ramps VDD, VDDA and VDD/2 from 0 in 1 ns, EN rises at 1.5 ns as before, and each channel deck runs its transient with `uic` from all nodes at 0 V, so no operating point is solved. The wake-up count settles the analog path from there. Figures against the start from the operating point (signoff sim, schematic cells with the extracted integrator, reltol 1e-4):

| Bench, corner | From the operating point | From the power-up |
|---|---|---|
| frame, tt: gain | 16.139 uV/e- | 16.139 uV/e- |
| frame, tt: held result of the empty frame | 1.530 mV | 1.499 mV |
| frame, tt: supply current | 2.5723 mA | 2.5723 mA |
| inject, tt | 0.0079 % FS (run H) | 0.0079 % FS |
| inject, ss_cold | no operating point | 0.0093 % FS |
| wakeup, tt: first held result against a settled one | 0.077 % FS (run H's tree) | 0.078 % FS |
| wakeup, tt: current with EN low | 17.9 uA (run H's tree) | 18.3 uA |
| pedestal, tt | 0.032 % FS (run H) | 0.033 % FS |
| pedestal, ss_cold | 0.084 % FS (run H) | 0.055 % FS |

The frame bench at tt ran in 629 s against 828 s from the operating point.

The pedestal at ss_cold is the one figure that moved. It compares the held results of the first two frames that the benches read, and from the operating point at ss_cold those frames still carry some of the wake-up. Read three frames later, the pedestal deck gives 0.052 % FS from the operating point and 0.051 % FS from the power-up, and one frame later 0.056 % FS from the power-up (scratch copies of the pedestal deck with the frames moved, ss_cold). So from the power-up the benches' frames are settled to within 0.004 % FS, while a wake-up from a long time with EN low at ss_cold drifts by about 0.03 % FS between its first two read frames; that drift is within the pedestal row, and the wakeup bench reports the first held result's error.
