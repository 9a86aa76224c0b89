# Benches: ADC sampling network slow at 1.62 V and 85 C

With bottom-plate sampling, each 2 pF capacitor charges through a top-plate and a bottom-plate switch in series. With 8 um switches the capacitors were still up to 2.9 mV from the outputs when HOLD fell at ss_hot, and the pedestal row read 0.47 % of full scale on the sampled value against 0.019 % on the output difference just before HOLD fell (pedestal bench, ss_hot, extracted integrator). With 24 um switches the gap is 0.1 mV in an ordinary frame but still 0.9 mV in the frame where VRST steps, and the sampled shift at ss_hot is 0.125 % against 0.023 % directly (same bench and corner). The cause of that last gap is not found yet, and the row stands open at ss_hot.
