# Benches: the ADC model's read bent the held value at ff_cold

The linearity bench at ff_cold read 0.318 % of full scale of nonlinearity on the sampled value against 0.018 % on the output difference just before HOLD fell (CI run of 6cc12e3, extracted integrator). Two faults of the bench's ADC model added up.

The model read the sample from the floating bottom plates after it tied the top plates to VDD/2. The bottom plates then swung with the signal, by up to 0.6 V at ff_cold's full scale, and carried the 24 um switches' junctions with them, whose capacitance follows the voltage. A read across each capacitor halved the miss (0.184 %) but did not remove it.

The rest came from the switch timing. The harness gave the top-plate switches one kit delay cell after the bottom-plate switches, on the belief that this was about 1 ns. A run of the ADC network alone with ideal outputs and controls showed 0.4 ns at tt, while the bottom-plate switches, driven through a NOR gate, took 0.8 ns to open. The two switches opened together, so the top switches' channel charge, which follows the signal, reached the bottom plates before they floated. A held 0.4, 0.8 and 1.2 V read 3.2, 3.7 and 3.3 mV high, which is not even monotonic (scratch deck of the harness alone, tt).

The harness now gives the top-plate switches three delay cells and starts the read two cells after that. The read works as a flip-around stage: a behavioural transconductor that belongs to the ADC drives each top plate until its bottom plate is back at VDD/2, so the junctions sit at the same voltage at the sample and at the read, and the top plate carries the sample. In the same scratch deck a held 0.4, 0.8 and 1.2 V then read 0.02, 0.07 and 0.11 mV low. Both plates still return to VDD/2 during XFER. In the clean-clone CI run of commit 4de43ba (run H) the linearity bench at ff_cold reads 0.012 % FS on the sampled value and 0.022 % on the output difference, with 24.49 uV/e- on both.

A first version of that amplifier was a 1e4 gain clipped by a tanh and followed by a 16 us RC. It slewed at 47 mV/us and held nothing within the frame (frame bench, tt). The transconductor into 1.6 pF has no such limit.
