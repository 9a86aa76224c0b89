siskin-cds noise: .noise of the signal path frozen in its integrating state
* The controls are held as in PHIR with RST low, so A2 is off and Ra feeds SUMP, Rb feeds SUMN.
* Noiseless bench resistors across Cf and each Cint give A1 and the integrator a DC operating
* point. The post script weights the integrated part by the dual-slope windows and adds the
* summing-node noise as two samples.

.param vdd=1.8 cdet=1p

vdd vdd 0 {vdd}
vref vref_src 0 0.45
rref vref_src vref 50 noisy=0
cref vref 0 100p
vrst vrst 0 0.45
ven en 0 {vdd}
vrstc rst 0 0
vclr clr 0 0
vphir phir 0 {vdd}
vphis phis 0 0

vdet src 0 dc 0 ac 1
rdet src det 50
cdetector det in {cdet}

xch in vref vrst en rst clr phir phis outp outn vdd 0 channel_analog
.include spice/channel.spice

* Open ADC switches and wiring on the outputs
coutp outp 0 20f
coutn outn 0 20f

* The integrated part of the output: the output less the summing-node difference
eout dout 0 outp outn 1
esum integrated dout xch.xint.sump xch.xint.sumn -1

* DC paths across Cf and each Cint. Across Cf 1 GOhm rather than 1 TOhm, because the disabled A2
* leaks about a picoampere into IN. Across each 0.5 pF Cint 1 MOhm puts the pole at 320 kHz,
* below the windows' band, and a DC gain of 13 keeps the offset of PRE - INV (13 mV at ss_hot)
* within the outputs' range.
rcf xch.pre in 1g noisy=0
rcintp xch.xint.sump outp 1meg noisy=0
rcintn xch.xint.sumn outn 1meg noisy=0

.control
save v(outp) v(outn) v(xch.pre) v(xch.inv) v(in) v(vdd)
op
let pre_v = v(xch.pre)
let inv_v = v(xch.inv)
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_v = v(outp) - v(outn)
echo pre_v = $&pre_v
echo inv_v = $&inv_v
echo out_cm_v = $&out_cm_v
echo out_diff_v = $&out_diff_v
let settled = abs(pre_v - 0.45) lt 0.05 and abs(out_diff_v) lt 0.4 and abs(out_cm_v - 0.5*v(vdd)) lt 0.1

save all
ac dec 50 1k 1g
let transfer = mag(v(integrated))
noise v(integrated) vdet dec 50 1k 1g
setplot noise1
let integrated_density = inoise_spectrum
noise v(xch.xint.sump,xch.xint.sumn) vdet dec 50 1k 1g
setplot noise3
let summing_density = onoise_spectrum
set wr_singlescale
if op1.settled
  wrdata noise_spectrum.txt noise1.integrated_density ac1.transfer noise3.summing_density
else
  echo "error: the operating point is off, so no spectrum was written"
end
.endc
.end
