siskin-cds integrator differential loop gain, reset window (PHIR high)
* The bias cell feeds IBIAS. A1 and the S2D are replaced by their levels at VREF behind 100 Ohm,
* which is at least their own output impedance up to 10 MHz (2 to 160 Ohm at tt), because their
* few millivolts of offset would rail the outputs through the 1 TOhm resistors.

.param vdd=1.8

* The loop through Cint lies wholly inside the cell, so it is opened at Cint itself. Each Cint
* unit is cancelled by a replica MIM driven from its own terminal voltages, and equal units are
* put back behind the probe. Keep w and l equal to CIP1, CIP2, CIN1 and CIN2 in the schematic.
.param wint=10.62 lint=10.62

.subckt cint_cancel a b
ea ra 0 a 0 1
eb rb 0 b 0 1
va ra ra2 0
vb rb rb2 0
xrep ra2 rb2 sky130_fd_pr__cap_mim_m3_1 w={wint} l={lint}
fa 0 a va 1
fb 0 b vb 1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.45
ven en 0 {vdd}
vphir phir 0 {vdd}
vphis phis 0 0
vclr clr 0 0

* bias cell, with its other outputs in nfet diodes as in the channel's cells
xbias en ipre irst is2d ibias vdd vss bias
xdpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrst irst irst vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2d is2d is2d vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vpre pres 0 0.45
vinv invs 0 0.45
rpre pres pre 100
rinv invs inv 100

x1 pre inv vref phir phis clr outp outn ibias vdd vss integrator

* Open ADC switches and wiring on the outputs
coutp outp 0 20f
coutn outn 0 20f

* DC feedback across each Cint
rdcp x1.sump outp 1T
rdcn x1.sumn outn 1T

* loop opened at Cint, driven differentially
xcutp1 x1.sump outp cint_cancel
xcutp2 x1.sump outp cint_cancel
xcutn1 x1.sumn outn cint_cancel
xcutn2 x1.sumn outn cint_cancel
xcip1 x1.sump fbp sky130_fd_pr__cap_mim_m3_1 w={wint} l={lint}
xcip2 x1.sump fbp sky130_fd_pr__cap_mim_m3_1 w={wint} l={lint}
xcin1 x1.sumn fbn sky130_fd_pr__cap_mim_m3_1 w={wint} l={lint}
xcin2 x1.sumn fbn sky130_fd_pr__cap_mim_m3_1 w={wint} l={lint}
vip outp fbp dc 0 ac 0
vin outn fbn dc 0 ac 0 180
iip 0 fbp dc 0 ac 0
iin 0 fbn dc 0 ac 0 180

.control
save vdd outp outn fbp fbn vip#branch x1.sump x1.sumn
op
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
let vsum = (v(x1.sump) + v(x1.sumn))/2
let vsd = v(x1.sump) - v(x1.sumn)
print vocm vod vsum vsd
let opbad = abs(vocm - v(vdd)/2) gt 0.1 or abs(vod) gt 0.05 or abs(vsum - 0.45) gt 0.05 or abs(vsd) gt 1e-3

alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 40 1k 10g
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 1k 10g

* Tian's method on the differential half circuit
let tv = -ac1.v(outp)/ac1.v(fbp)
let ti = -ac2.i(vip)/(1 + ac2.i(vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_hz when tl_db=0 fall=1
meas ac ph_deg find tl_deg at=fc_hz
* Only the 1 TOhm resistors close this loop at DC, so the gain at 1 kHz (dc_db) is low by
* design and peak_db gives the mid-band value.
let dc_db = tl_db[0]
let peak_db = vecmax(tl_db)
let pm_deg = 180 + ph_deg
let fc_mhz = fc_hz/1e6
if op1.opbad
  let pm_deg = -999
end
print dc_db peak_db fc_mhz pm_deg
.endc
.end
