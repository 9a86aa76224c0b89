# Benches: the ADC model's read amplifier pulled the channel's outputs above VDD

With the flip-around read in the harness, the first held results after EN rose were up to 0.1 % of full scale away from later ones (wakeup bench: 0.10 % at tt and 0.12 % at ss_cold, extracted integrator), and the linearity bench at ss_hot read 0.227 % FS of nonlinearity (a clean-clone CI run of commit 877bdf2, stopped before its end), against 0.039 % before the read changed (CI run of 6cc12e3). Its residuals fell frame by frame from -1.2 mV at the second step to zero at the last, which is a settling drift and not a bend of the transfer.

A scratch copy of the wakeup deck that saved the outputs, PRE and the bias lines for seven frames (tt, extracted integrator) showed the bias settled by the first frame, but the integrator's output common mode at 1.43 V through the wake-up clear and 0.84, 0.89 and 0.90 V at the end of PHIS in the first three frames. With EN low the outputs sat at 2.13 V, above VDD.

The outputs were not floating up by themselves. At the operating point the read amplifier's loop is open, because the sampling capacitors block DC, and its DC gain of 1e5 turned a 10 mV leakage offset on the bottom plate into an output pinned at 2.15 V by the read switches' junctions. That pulled the top plates up, and the top-plate switches, off but with their drains above VDD, pulled the channel's outputs up with them (scratch deck of the frame bench's first 300 ns, tt: outputs at 2.13 V with the amplifier and at 0.08 V with the earlier harness). The amplifier's 1.6 pF then kept the error for microseconds.

The amplifier is now held at VDD/2 until 50 ns into the run, and the outputs start at 0.08 V as before. Releasing the integrator's clear halfway through the wake-up count was tried first, on the belief that the common-mode loop was stuck, and made the first result worse (0.18 %, wakeup bench, tt); that change was not kept.
