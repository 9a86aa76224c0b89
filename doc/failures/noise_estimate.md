# Noise estimate: the integrator counted as if it integrated its own noise

The first estimate referred the whole output noise to the detector source and weighted it by the windows. The integrator then gave 67 e- of the 138 e- at ss_hot, 77 % of it above 30 MHz (a scratch per-device breakdown of the noise bench at ss_hot, schematic). Referring the OTA's direct output noise back through an integrator raises it as f squared, and the window weighting then counts it four times over, while in the circuit the summing-node voltage reaches the held output only once, at the hold, because the clear forces it to zero.

The bench now writes two spectra: the integrated part (output less the summing-node difference, weighted by the windows) and the summing-node difference (counted once, over the whole sweep). The clear's kT/C on both Cint is added by hand, because .noise cannot see a switch opening. The integrator's share fell to 23 e- integrated and 26 e- sampled at ss_hot.

Across Cint the bench first used 4 MOhm, which put the integrator's DC gain at 100 and railed the outputs at ss_hot, where PRE - INV has a 13 mV offset. 1 MOhm (DC gain 25, pole at 160 kHz) holds the outputs at every corner and reads 1 % higher than 4 MOhm at tt.
