S2D loop gain, DC transfer and output noise

.param vdd=1.8
.param vrefdc=0.45

* The feedback resistor sits inside the cell, so the loop cannot be cut at a port. We drive the
* summing node of one copy and the output of another through 1 F (open at DC, so both copies keep
* their closed-loop operating point). T = -A*B, with A = INV/SUM and B = SUM/INV.
* Every copy runs from its own bias cell and drives Rb of a parked integrator, with 1 TOhm across
* each Cint for its DC point. The bias outputs that no block here takes are tied to VDD.

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vrefdc}

* forward copy, summing node driven
xbias_a vdd vdd vdd bias_a iint_a vdd vss bias
vpre_a pre_a_src 0 {vrefdc}
rpre_a pre_a_src pre_a 100
xa pre_a vref inv_a bias_a vdd vss s2d
xint_a pre_a inv_a vref 0 0 0 outp_a outn_a iint_a vdd vss integrator
rip_a xint_a.sump outp_a 1T noisy=0
rin_a xint_a.sumn outn_a 1T noisy=0
cwinv_a inv_a 0 15f
vdrive_a drive_a 0 dc 0 ac 0
cdrive_a drive_a xa.sum 1

* return copy, output driven
xbias_b vdd vdd vdd bias_b iint_b vdd vss bias
vpre_b pre_b_src 0 {vrefdc}
rpre_b pre_b_src pre_b 100
xb pre_b vref inv_b bias_b vdd vss s2d
xint_b pre_b inv_b vref 0 0 0 outp_b outn_b iint_b vdd vss integrator
rip_b xint_b.sump outp_b 1T noisy=0
rin_b xint_b.sumn outn_b 1T noisy=0
cwinv_b inv_b 0 15f
vdrive_b drive_b 0 dc 0 ac 0
cdrive_b drive_b inv_b 1

* free copy for the transfer curve and noise
xbias_c vdd vdd vdd bias_c iint_c vdd vss bias
vpre_c pre_c_src 0 dc {vrefdc} ac 1
rpre_c pre_c_src pre_c 100
xc pre_c vref inv_c bias_c vdd vss s2d
xint_c pre_c inv_c vref 0 0 0 outp_c outn_c iint_c vdd vss integrator
rip_c xint_c.sump outp_c 1T noisy=0
rin_c xint_c.sumn outn_c 1T noisy=0
cwinv_c inv_c 0 15f

.control
save v(inv_a) v(inv_b) v(inv_c) v(pre_c) v(xa.sum) v(xb.sum)

* operating point
op
let inv_v = v(inv_c)
echo inv_v = $&inv_v
let op_ok = abs(v(inv_a)-0.45) lt 0.02 and abs(v(inv_b)-0.45) lt 0.02 and abs(v(inv_c)-0.45) lt 0.02

* loop gain
alter vdrive_a ac = 1
alter vdrive_b ac = 1
ac dec 40 1k 10g
let forward = v(inv_a)/v(xa.sum)
let return = v(xb.sum)/v(inv_b)
let loop = -forward*return
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
let t0_db = db(loop[0])
echo t0_db = $&t0_db
let fc = -1
let phase_c = 0
meas ac fc find frequency when loop_mag=1 fall=1
meas ac phase_c find loop_deg when loop_mag=1 fall=1
let pm_deg = 180 + phase_c
let fc_mhz = fc/1e6
if op1.op_ok = 0
  let pm_deg = -999
end
if fc lt 0
  let pm_deg = -999
end
if loop_mag[0] lt 10
  let pm_deg = -999
end
echo fc_mhz = $&fc_mhz
echo pm_deg = $&pm_deg

* transfer over the signal range, endpoint fit
alter vdrive_a ac = 0
alter vdrive_b ac = 0
dc vpre_c 0.45 0.65 0.005
let npts = length(v(pre_c))
let span_pre = v(pre_c)[npts-1] - v(pre_c)[0]
let span_inv = v(inv_c)[npts-1] - v(inv_c)[0]
let gain = span_inv/span_pre
let gain_error_pct = 100*(gain+1)
let fit = v(inv_c)[0] + gain*(v(pre_c) - v(pre_c)[0])
let inl_pct = 100*vecmax(abs(v(inv_c) - fit))/abs(span_inv)
echo gain = $&gain
echo gain_error_pct = $&gain_error_pct
echo inl_pct = $&inl_pct

* output noise at 1 MHz
save all
noise v(inv_c) vpre_c dec 10 100k 10meg
setplot noise1
let onoise_1meg = onoise_spectrum[10]*1e9
echo noise_nv = $&onoise_1meg
.endc

.end
