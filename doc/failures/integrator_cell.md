# Integrator cell: failures met while sizing

Superseded. These notes belong to the first integrator (37 kOhm, 1 pF Cint, a compensation capacitor across the outputs and degenerated sense pairs). Its revision is described in the integrator revision note. All figures here are from the schematic.

## DC gain short of 70 dB

The first cut (input pair 40/0.5, sinks and top sources at L = 1) gave only about 60 dB of differential DC gain at tt in a scratch open-loop DC sweep. The sinks sit at 0.22 V, close to their saturation edge, so their output conductance dominates the folding node. We lengthened the input pair to 100/1, the sinks and top sources to L = 2 and the cascodes to L = 1, which brought the gain to 69 dB at tt.

The stronger common-mode sense added later puts its current through the sinks and top sources, and the gain fell back to 66.7 dB at tt, 71.3 dB at ss_cold, 65.6 dB at ff_cold and 67.1 dB at ss_hot (centre of the swing). At the swing ends it drops to 64.6 dB (tt) and 57 dB (ff_cold, 0.35 V to 1.63 V). This is not fixed. The transient with 0, 80 and 160 mV shows a mid-point error of 0.01 % FS at every corner, so the effect on INL is small. Gain boosting of the n cascodes is the next step if the linearity bench asks for it.

## Gain 4 % low at tt

With 39.6 kOhm of poly the scratch frame transient at tt gave 3.95 % less than T/(R Cint). The OTA needs I/gm at its input to deliver the ramp current, so 1/gm (about 1.5 kOhm with the output load) sits in series with each resistor. We shortened Ra and Rb to 113.45 um (37.2 kOhm of poly), which leaves -0.03 % at tt. The 1/gm share moves with corner, by about 1 %.

## Slow clear at ss_cold

With a 4 um clear switch at each summing node and 8 um devices in the output short, the scratch frame transient at ss_cold left 0.27 mV after the 12.5 ns clear. The tail had a 1.75 ns time constant, set by the output short near mid-rail at 1.62 V. With 8 um and 20 um the residual is below 1 uV at every corner.

## Differential loop phase margin 48 deg

Without compensation the integrator_loop bench gave 48 deg at 183 MHz at tt, because the folding node pole sits near 300 MHz. A 0.29 pF MIM capacitor between OUTP and OUTN moves the crossover to 88 MHz and gives 70 deg at tt and at least 69.7 deg at the other corners.

## Held value during HOLD

In the scratch frame transient the held difference moves by 1.6 mV (tt), 6.5 mV (ss_cold), 3.9 mV (ss_hot) and 0.9 mV (ff_cold) within HOLD, against 0.1 mV. The ADC's transmission gate (nfet_01v8 and pfet_01v8, 2 um) is the cause. Near VDD/2 neither device is well on, so the 2 pF capacitor is still 6 to 12 mV short at tt and about 120 mV short at ss_cold when HOLD falls, and the OTA output stays off by the current that still flows. With an lvt gate of 8 um the drift is at most 0.15 mV at every corner. This is open and belongs to the sampling switch rather than to the cell.
