# Benches: ADC switch too weak at mid-rail

Superseded. The harness now models the ADC's input as bottom-plate sampling on 2 pF per side, with the bottom-plate switch opening before the top-plate switches (Design review, R16). The note is kept for its cause.

A transmission gate of 2 um regular devices hardly conducts near VDD/2 at 1.62 V and -40 C, where both thresholds are close to 0.8 V. At ss_cold the 2 pF was still about 120 mV short when HOLD fell, and the held value moved by up to 6.5 mV during HOLD (scratch frame transient of the integrator, all corners, schematic). The bench's ADC switch is now made of low-threshold devices 8 um wide, which leaves 0.15 mV or less at every corner.
