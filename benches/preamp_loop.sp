* preamp loop gain, RST low and RST high, with the detector and the channel load on PRE

.param vdd=1.8
.param cdet=1p

vdd vdd 0 {vdd}
vref vref 0 0.45
vhigh high 0 {vdd}

* Cf is bridged by 1 GOhm for the operating point. The disabled reset amplifier leaks about
* 1 pA into IN, which 1 TOhm would turn into a volt on PRE.

* Each copy runs from its own bias cell and drives the reset amplifier, the S2D and the
* integrator, which takes PRE through Ra and the S2D's output through Rb. The integrator is
* parked, so Ra and Rb end at VREF as they end at the virtual ground of a window, and 1 TOhm
* across each Cint gives it a DC point. In a window A1's offset would rail it through 1 TOhm.

* RST low: Cf alone
xbias1 vdd ipre1 irst1 is2d1 iint1 vdd 0 bias
rdet1 in1 det1 50
cdet1 det1 0 {cdet}
xlow in1 pre1 vref 0 ipre1 vdd 0 preamp
xrlow pre1 vref in1 0 irst1 vdd 0 reset_amp
xslow pre1 vref inv1 is2d1 vdd 0 s2d
xilow pre1 inv1 vref 0 0 0 outp1 outn1 iint1 vdd 0 integrator
rcf1 pre1 in1 1G noisy=0
rip1 xilow.sump outp1 1T noisy=0
rin1 xilow.sumn outn1 1T noisy=0
cwin1 in1 0 10f
cwpre1 pre1 0 15f
cwinv1 inv1 0 15f
iinj1 0 in1 dc 0 ac 0

* RST high: Cf with Cr and the extra Miller capacitor, reset amplifier off
xbias2 vdd ipre2 irst2 is2d2 iint2 vdd 0 bias
rdet2 in2 det2 50
cdet2 det2 0 {cdet}
xhigh in2 pre2 vref high ipre2 vdd 0 preamp
xrhigh pre2 vref in2 0 irst2 vdd 0 reset_amp
xshigh pre2 vref inv2 is2d2 vdd 0 s2d
xihigh pre2 inv2 vref 0 0 0 outp2 outn2 iint2 vdd 0 integrator
rcf2 pre2 in2 1G noisy=0
rip2 xihigh.sump outp2 1T noisy=0
rin2 xihigh.sumn outn2 1T noisy=0
cwin2 in2 0 10f
cwpre2 pre2 0 15f
cwinv2 inv2 0 15f
iinj2 0 in2 dc 0 ac 0

.control
op
let in_low_v = v(in1)
let pre_low_v = v(pre1)
let in_high_v = v(in2)
let pre_high_v = v(pre2)
print in_low_v pre_low_v in_high_v pre_high_v

alter iinj1 ac = 1
alter iinj2 ac = 1
ac dec 40 10 3G

* The whole loop sits inside the cell, so it can't be cut from here. We take the return
* ratio from the closed loop instead: with a test current i into IN and the feedback
* admittance Y, T = -v(pre) Y / (i + v(pre) Y). Cf and Cf + Cr come from the transimpedance
* at 10 kHz, corrected once for the finite T there, and the Cr branch carries its switch
* resistance through the voltage on its switched plate. Against a copy of the cell cut at the
* PRE side of Cf, this reads the same with RST low and up to 3 degrees low with RST high.
let w = 2*pi*frequency
let unit = sqrt(-1)
let k = 120
let cf_low = -imag(1/v(pre1)[k])/w[k]
let cf_high = -imag(1/v(pre2)[k])/w[k]
let y_low = unit*w[k]*cf_low + 1e-9
let y_high = unit*w[k]*cf_high + 1e-9
let cf_low = -cf_low/real(1/(v(pre1)[k]*y_low))
let cf_high = -cf_high/real(1/(v(pre2)[k]*y_high))
let cr_high = cf_high - cf_low
let y_low = unit*w*cf_low + 1e-9
let y_high = unit*w*cf_low + unit*w*cr_high*(v(pre2) - v(xhigh.crb))/(v(pre2) - v(in2)) + 1e-9
let t_low = -v(pre1)*y_low/(1 + v(pre1)*y_low)
let t_high = -v(pre2)*y_high/(1 + v(pre2)*y_high)
let mag_low = abs(t_low)
let mag_high = abs(t_high)
let phase_low = 180/pi*cph(t_low)
let phase_high = 180/pi*cph(t_high)
let cf_ff = cf_low*1e15
let cr_ff = cr_high*1e15
print cf_ff cr_ff

* loop gain at 10 kHz, the 1 GOhm resistor takes over below a few kilohertz
let loop_gain_10k_low_db = db(mag_low[k])
let loop_gain_10k_high_db = db(mag_high[k])
print loop_gain_10k_low_db loop_gain_10k_high_db

let fc_low = -1
let fc_high = -1
let phase_at_fc_low = -999
let phase_at_fc_high = -999
meas ac fc_low when mag_low=1 fall=1
meas ac fc_high when mag_high=1 fall=1
meas ac phase_at_fc_low find phase_low at=fc_low
meas ac phase_at_fc_high find phase_high at=fc_high

let fc_low_mhz = fc_low/1e6
let fc_high_mhz = fc_high/1e6
let pm_rst_low_deg = 180 + phase_at_fc_low
let pm_rst_high_deg = 180 + phase_at_fc_high
let pm_rst_low_deg = pm_rst_low_deg - 360*floor((pm_rst_low_deg + 180)/360)
let pm_rst_high_deg = pm_rst_high_deg - 360*floor((pm_rst_high_deg + 180)/360)
let op_ok = 1
if abs(op1.v(in1) - 0.45) > 0.03
  let op_ok = 0
end
if abs(op1.v(pre1) - 0.45) > 0.05
  let op_ok = 0
end
if abs(op1.v(in2) - 0.45) > 0.03
  let op_ok = 0
end
if abs(op1.v(pre2) - 0.45) > 0.05
  let op_ok = 0
end
if fc_low <= 0 | op_ok = 0
  let pm_rst_low_deg = -999
end
if fc_high <= 0 | op_ok = 0
  let pm_rst_high_deg = -999
end
let pm_deg = pm_rst_low_deg
if pm_rst_high_deg < pm_rst_low_deg
  let pm_deg = pm_rst_high_deg
end
print fc_low_mhz fc_high_mhz
print pm_rst_low_deg pm_rst_high_deg pm_deg
.endc

.end
