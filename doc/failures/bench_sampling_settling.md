# Benches: ADC sampling network slow at 1.62 V and 85 C

With bottom-plate sampling, each 2 pF capacitor charges through a top-plate and a bottom-plate switch in series. With 8 um switches the capacitors were still up to 2.9 mV from the outputs when HOLD fell at ss_hot, and the pedestal row read 0.47 % of full scale on the sampled value against 0.019 % on the output difference just before HOLD fell (pedestal bench, ss_hot, extracted integrator). With 24 um switches the gap was 0.1 mV in an ordinary frame but still 0.9 mV in the first frame that HOLD samples, and the sampled shift at ss_hot was 0.125 % against 0.023 % directly (same bench and corner).

The cause was the bench's ADC model, not the switches. After each sample the bottom plates were left floating until the next HOLD, so they carried the last sample, or before the first HOLD whatever the operating point gave them. When HOLD rose, that charge kicked the outputs' common mode: by 0.42 V in frame 0 and 0.12 V in frame 1 of the pedestal bench at ss_hot, and by 0.02 V in later frames. The common mode was then still falling by about 1.2 mV/ns when HOLD fell in frame 1. The top-plate switches on the high and the low output have different on-resistance at 1.62 V, so the two capacitors lagged their outputs by 1.33 and 0.43 mV, and 0.9 mV of that common-mode motion became a differential error (scratch copies of the pedestal bench printing each plate and output, ss_hot, extracted integrator).

The model now returns the bottom plates to VDD/2 during XFER, while the top plates are already there, so every sample starts from empty capacitors, as an ADC that resets its sampling capacitors during conversion would have them. The pedestal row at ss_hot then reads 0.051 % of full scale on the sampled value and 0.050 % directly. The frame bench at tt reads 15.04 uV/e- on the sampled value and 15.14 directly, and frame 0's held value now equals the output difference to 0.01 mV (pedestal and frame benches, extracted integrator).
