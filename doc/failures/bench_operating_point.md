# Benches: the disabled channel's operating point

CI on the tree of commit c8873fe failed in the spec group. Its channel and benches were those of run H, which had passed, with the preamp's schematic redrawn: the netlist holds the same devices, in another order. A clean-clone rerun of that group (`signoff run signoff/channel.toml --only spec`, 2026-12-21) showed the cause: at ss_cold the inject bench's operating point failed Newton, dynamic and true gmin stepping and source stepping, and then ngspice's transient operating point stopped with "timestep too small", so the run had no data. The same deck's operating point alone (`.op` in place of `.tran`, cells in the frame bench's order) converged by source stepping after 135 s. The solution was that close to failing, and the order of the devices was enough to tip it.

Every channel deck started from the operating point of the channel with EN low, where the bias is off and most nodes hang between off devices. In the frame and inject decks as `.op` at each of the four corners, Newton and both gmin steppings failed every time, and source stepping found the solution after 58 to 157 s (schematic cells with the extracted integrator; the pedestal and wakeup decks were stopped before they ended). On the failing inject deck itself, skipping gmin stepping, a fixed ladder of 20 gmin steps, a shunt conductance of 1 pS or 0.1 nS on every node, and skipping the first Newton all failed too, and 20 fixed source steps, or no gmin stepping with 40 source steps, only got through ngspice's transient fallback.

## Tried first: a power-up from 0 V

The harness ramped the supplies from 0 in 1 ns and each channel deck ran its transient with `uic` from all nodes at 0 V. At tt and ss_cold the figures matched those from the operating point (signoff sim, schematic cells with the extracted integrator):

| Bench, corner | From the operating point | From the power-up |
|---|---|---|
| frame, tt: gain | 16.139 uV/e- | 16.139 uV/e- |
| frame, tt: held result of the empty frame | 1.530 mV | 1.499 mV |
| inject, tt | 0.0079 % FS (run H) | 0.0079 % FS |
| inject, ss_cold | no operating point | 0.0093 % FS |
| wakeup, tt: first held result against a settled one | 0.077 % FS (run H's tree) | 0.078 % FS |
| wakeup, tt: current with EN low | 17.9 uA (run H's tree) | 18.3 uA |
| pedestal, tt | 0.032 % FS (run H) | 0.033 % FS |
| pedestal, ss_cold | 0.084 % FS (run H) | 0.055 % FS |

The frame bench at tt ran in 629 s against 828 s. But in the clean-clone CI run of commit 84e3270 the frame bench at ss_hot had not ended after 50 minutes, where it takes about 15 from the operating point. The first 100 ns of that deck took 450 s and 36,967 Newton iterations for 1,081 time points, against 73 s with the operating point: the power-up leaves inner nodes of the sequencer's cells, between series devices that are both off, up to 0.26 V below ground and above VDD, and at 85 C their junctions conduct just enough for each step to take tens of iterations. So the power-up was taken back.

## The fix

The harness now sets ngspice's transient operating point as the only method (`optran 0 0 0 100n 10u 0` in a control section): no Newton, gmin or source stepping, but 10 us of transient in 100 ns steps with the sources at their start values, whose end state is the operating point. The failing inject deck at ss_cold reaches it in about 10 s, and the frame deck at ss_hot runs its first 100 ns in 9 s with it. Its end state differs from the source-stepped one only on nodes that no DC path fixes, such as inner nodes of the sequencer's cells, a node of A1 with its bias off and the ADC's floating plates (0.58 against 1.58 V on A1's node X, at ss_hot); the wake-up count drives each of them before the first frame.

## The first frames at ss_cold

Two figures at ss_cold depend on the state that the wake-up starts from. The pedestal is 0.084 % FS from the source-stepped operating point (run H), 0.055 % FS from the power-up and 0.069 % FS from the transient operating point (run J), and the linearity bench's nonlinearity 0.083 % FS from the source-stepped operating point and from the power-up, and 0.097 % FS from the transient operating point (run J). Both read the first frames after the wake-up count, and at ss_cold those frames still carry some of the wake-up. Read three frames later, the pedestal deck gives 0.052 % FS from the source-stepped operating point and 0.051 % FS from the power-up, and one frame later 0.056 % FS from the power-up (scratch copies of the pedestal deck with the frames moved, ss_cold). So after a wake-up at ss_cold the first read frames drift by up to about 0.03 % FS, which both rows absorb, and the figures at ss_cold carry that much uncertainty. Elsewhere the start moved the pedestal at tt by 0.001 % FS and the nonlinearity by 0.007 % FS at tt, 0.003 % FS at ff_cold and less at ss_hot (run H against run J).
