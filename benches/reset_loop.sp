* reset loop gain, reset amplifier and preamp in reset, cut at the reset amplifier output

.param vdd=1.8
.param cdet=1p

vdd vdd 0 {vdd}
vref vref 0 0.45
vrst rst 0 {vdd}

* The bias cell feeds every block. A1 drives the S2D and the integrator, which is parked as in
* the first cycles of reset, with 1 TOhm across each Cint for its DC point.
xbias vdd ipre irst is2d iint vdd 0 bias
rdet in det 50
cdet det 0 {cdet}
xpre in pre vref rst ipre vdd 0 preamp
xreset pre vref aout rst irst vdd 0 reset_amp
xs2d pre vref inv is2d vdd 0 s2d
xint pre inv vref 0 0 0 outp outn iint vdd 0 integrator
rip xint.sump outp 1T noisy=0
rin xint.sumn outn 1T noisy=0
cwin in 0 10f
cwpre pre 0 15f
cwinv inv 0 15f

* Tian's method: aout drives, in feeds back through the preamp
vi aout in dc 0 ac 0
ii 0 in dc 0 ac 0

.control
op
let in_v = v(in)
let pre_v = v(pre)
print in_v pre_v
alter vi ac = 1
ac dec 40 1k 3G
alter vi ac = 0
alter ii ac = 1
ac dec 40 1k 3G

let tv = -ac1.v(aout)/ac1.v(in)
let ti = -ac2.i(vi)/(1 + ac2.i(vi))
let loop = (tv*ti - 1)/(tv + ti + 2)
let mag = abs(loop)
let phase = 180/pi*cph(loop)

* Cf and Cr have no DC path besides this loop, so it integrates below the crossover
let loop_gain_1k_db = db(mag[0])
print loop_gain_1k_db

let fc = -1
let phase_at_fc = -999
meas ac fc when mag=1 fall=1
meas ac phase_at_fc find phase at=fc
let op_ok = 1
if abs(op1.v(in) - 0.45) > 0.03
  let op_ok = 0
end
if abs(op1.v(pre) - 0.45) > 0.03
  let op_ok = 0
end
let fc_mhz = fc/1e6
let pm_deg = 180 + phase_at_fc
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
if fc <= 0 | op_ok = 0
  let pm_deg = -999
end
print fc_mhz pm_deg
.endc

.end
