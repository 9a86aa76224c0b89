# Channel: the integrator's common mode after the wake-up

The wakeup bench gives the first held result 0.10 % of full scale away from the third at tt and 0.12 % at ss_cold (extracted integrator, tree of commit e8b2a0a). A scratch copy of the wakeup deck that saves the bias lines, the outputs and PRE for seven frames shows where it comes from (tt, extracted integrator). The bias lines are settled to 0.1 mV by the first frame, but the integrator's output common mode is not:

| Frame after the wake-up | 0 | 1 | 2 | 3 | 4 to 6 |
|---|---|---|---|---|---|
| Output common mode at the end of PHIS (V) | 0.844 | 0.894 | 0.903 | 0.904 | 0.905 |
| OUTP - OUTN at the end of PHIS, 50 ke- (mV) | 795.12 | 794.85 | 794.22 | 794.23 | 794.15 to 794.22 |

With EN low the integrator has no bias, and its outputs float up to 2.13 V, above VDD. Through the wake-up count the sequencer holds CLR high, and the outputs, shorted together, stay at 1.43 V, where the common-mode loop has run out of range. When CLR falls in frame 0 the common mode drops to 0.74 V after PHIR and recovers to VDD/2 over about three frames. While it does, the held difference is up to 0.09 % of full scale higher, so the first two results after the wake-up are off by that much.

Releasing CLR halfway through the wake-up count, so that the integrator idles with its resistors parked for the second half, made it worse: the first held result was 0.18 % from the third (wakeup bench, tt, extracted integrator, scratch change to the sequencer). The change was not kept.

The benches that compare the first frames are touched by this. The pedestal bench compares the results of frames 1 and 2, and the linearity bench takes its 0 ke- point from frame 1. A designer placing the channel should discard the first two held results after EN rises. The cause is in the integrator's common-mode loop, whose range ends where its sense pair takes the whole tail current, and a clamp of the outputs to VDD/2 while EN is low, or a common-mode range that reaches 1.4 V, is the mend still to try on the drawn cell.
