* Integrator common-mode loop gain in the integrate, clear and hold states, for cmfb_loop decks
* Each copy of the integrator has its own bias, which the including deck defines as probe_bias.
* A1 and the S2D are replaced by their levels at VREF behind 100 Ohm, as in the integrator_loop
* bench. The integrate and hold copies also run with 0.4 V and 0.65 V of differential output,
* and pm_deg is the lowest margin of all copies.

.param vdd=1.8

* The common-mode loop runs from each output through its averaging resistor and capacitor (RCP
* and CCP, RCN and CCN) to the sense gates, all inside the cell. Each of these parts is cancelled
* by a replica driven from its own terminal voltages, and equal parts are put back behind the
* probe. Keep w and l equal to the schematic.
.param wavg=0.35 lavg=1200 wbyp=9 lbyp=9

.subckt avg_cancel a b
ea ra 0 a 0 1
eb rb 0 b 0 1
va ra ra2 0
vb rb rb2 0
xres ra2 rb2 0 sky130_fd_pr__res_high_po w={wavg} l={lavg}
xcap rb2 ra2 sky130_fd_pr__cap_mim_m3_1 w={wbyp} l={lbyp}
fa 0 a va 1
fb 0 b vb 1
.ends

* One integrator with its bias and both sense paths opened and probed in common mode. The
* DC feedback across each Cint is rfb, and dv sets the input difference (integrate) or the
* summing-node difference through 1 GOhm (hold), which sets the differential output. A hold
* copy with a servo gain and a target od instead servoes that summing-node difference until the differential
* output is od, because a fixed difference gives an output that follows the OTA's own DC gain
* and fell short at the fast-hot crossings. The servo acts in differential mode only, so it does
* not enter the common-mode loop, and the 1 GOhm keep it far below the loop's band.
.subckt cm_probe phir phis clr outp outn vdd vss dv=0 rfb=1T rhold=1e15 od=0 servo=0
vref vref 0 0.45
xbias ibias vdd vss probe_bias
vpre pres 0 {0.45 + dv/2}
vinv invs 0 {0.45 - dv/2}
rpre pres pre 100
rinv invs inv 100
x1 pre inv vref phir phis clr outp outn ibias vdd vss integrator
coutp outp 0 20f
coutn outn 0 20f
rdcp x1.sump outp {rfb}
rdcn x1.sumn outn {rfb}
bhp vhp 0 v={0.45 + dv/2} + {servo}*(v(outp) - v(outn) - {od})/2
bhn vhn 0 v={0.45 - dv/2} - {servo}*(v(outp) - v(outn) - {od})/2
rhp x1.sump vhp {rhold}
rhn x1.sumn vhn {rhold}
xcutp outp x1.vcms avg_cancel
xcutn outn x1.vcms avg_cancel
xrp fbp x1.vcms 0 sky130_fd_pr__res_high_po w={wavg} l={lavg}
xcp x1.vcms fbp sky130_fd_pr__cap_mim_m3_1 w={wbyp} l={lbyp}
xrn fbn x1.vcms 0 sky130_fd_pr__res_high_po w={wavg} l={lavg}
xcn x1.vcms fbn sky130_fd_pr__cap_mim_m3_1 w={wbyp} l={lbyp}
vip outp fbp dc 0 ac 0
vin outn fbn dc 0 ac 0
iip 0 fbp dc 0 ac 0
iin 0 fbn dc 0 ac 0
.ends

* ADC sampling switches closed onto 2 pF per side, as in the channel benches
.subckt adc_load outp outn on off vdd vss
xsnp outp on adcp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspp outp off adcp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnn outn on adcn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspn outn off adcn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
cadcp adcp vss 2p
cadcn adcn vss 2p
.ends

vdd vdd 0 {vdd}
vss vss 0 0
von on 0 {vdd}
voff off 0 0

* Integrate copies have 1 MOhm across each Cint when they carry a differential output, so that
* the output is -(1 MOhm/Ra) times the input difference. Hold copies keep the summing nodes near
* VREF through 1 GOhm, which is far below the band of the loop, and their servo sets 0.4 V and
* 0.65 V of differential output.
xint0 on off off int0p int0n vdd vss cm_probe
xint1 on off off int1p int1n vdd vss cm_probe dv=-32.6m rfb=1meg
xint2 on off off int2p int2n vdd vss cm_probe dv=-53m rfb=1meg
xclr off off on clrp clrn vdd vss cm_probe
xhld0 off off off hld0p hld0n vdd vss cm_probe rhold=1g
xhld1 off off off hld1p hld1n vdd vss cm_probe rhold=1g od=0.4 servo=10
xhld2 off off off hld2p hld2n vdd vss cm_probe rhold=1g od=0.65 servo=10
xadc0 hld0p hld0n on off vdd vss adc_load
xadc1 hld1p hld1n on off vdd vss adc_load
xadc2 hld2p hld2n on off vdd vss adc_load

.control
save vdd int0p int0n int1p int1n int2p int2n clrp clrn hld0p hld0n hld1p hld1n hld2p hld2n
+ xint0.x1.sump xclr.x1.sump xhld0.x1.sump xint0.fbp xint1.fbp xint2.fbp xclr.fbp xhld0.fbp xhld1.fbp xhld2.fbp
+ v.xint0.vip#branch v.xint1.vip#branch v.xint2.vip#branch v.xclr.vip#branch v.xhld0.vip#branch v.xhld1.vip#branch v.xhld2.vip#branch
op
let cm_int0 = (v(int0p) + v(int0n))/2
let cm_int1 = (v(int1p) + v(int1n))/2
let cm_int2 = (v(int2p) + v(int2n))/2
let cm_clear = (v(clrp) + v(clrn))/2
let cm_hld0 = (v(hld0p) + v(hld0n))/2
let cm_hld1 = (v(hld1p) + v(hld1n))/2
let cm_hld2 = (v(hld2p) + v(hld2n))/2
let od_int1 = v(int1p) - v(int1n)
let od_int2 = v(int2p) - v(int2n)
let od_hld1 = v(hld1p) - v(hld1n)
let od_hld2 = v(hld2p) - v(hld2n)
print cm_int0 cm_int1 cm_int2 cm_clear cm_hld0 cm_hld1 cm_hld2
print od_int1 od_int2 od_hld1 od_hld2
let half = v(vdd)/2
let opbad = abs(cm_int0 - half) gt 0.1 or abs(cm_int1 - half) gt 0.1 or abs(cm_int2 - half) gt 0.1
let opbad = opbad or abs(cm_clear - half) gt 0.1 or abs(cm_hld0 - half) gt 0.1 or abs(cm_hld1 - half) gt 0.1 or abs(cm_hld2 - half) gt 0.1
let opbad = opbad or abs(od_int1) lt 0.3 or abs(od_int2) lt 0.5 or abs(od_hld1) lt 0.3 or abs(od_hld2) lt 0.5
let opbad = opbad or abs(v(xint0.x1.sump) - 0.45) gt 0.05 or abs(v(xclr.x1.sump) - 0.45) gt 0.05 or abs(v(xhld0.x1.sump) - 0.45) gt 0.05

alter @v.xint0.vip[acmag] = 1
alter @v.xint0.vin[acmag] = 1
alter @v.xint1.vip[acmag] = 1
alter @v.xint1.vin[acmag] = 1
alter @v.xint2.vip[acmag] = 1
alter @v.xint2.vin[acmag] = 1
alter @v.xclr.vip[acmag] = 1
alter @v.xclr.vin[acmag] = 1
alter @v.xhld0.vip[acmag] = 1
alter @v.xhld0.vin[acmag] = 1
alter @v.xhld1.vip[acmag] = 1
alter @v.xhld1.vin[acmag] = 1
alter @v.xhld2.vip[acmag] = 1
alter @v.xhld2.vin[acmag] = 1
ac dec 40 1k 10g
alter @v.xint0.vip[acmag] = 0
alter @v.xint0.vin[acmag] = 0
alter @i.xint0.iip[acmag] = 1
alter @i.xint0.iin[acmag] = 1
alter @v.xint1.vip[acmag] = 0
alter @v.xint1.vin[acmag] = 0
alter @i.xint1.iip[acmag] = 1
alter @i.xint1.iin[acmag] = 1
alter @v.xint2.vip[acmag] = 0
alter @v.xint2.vin[acmag] = 0
alter @i.xint2.iip[acmag] = 1
alter @i.xint2.iin[acmag] = 1
alter @v.xclr.vip[acmag] = 0
alter @v.xclr.vin[acmag] = 0
alter @i.xclr.iip[acmag] = 1
alter @i.xclr.iin[acmag] = 1
alter @v.xhld0.vip[acmag] = 0
alter @v.xhld0.vin[acmag] = 0
alter @i.xhld0.iip[acmag] = 1
alter @i.xhld0.iin[acmag] = 1
alter @v.xhld1.vip[acmag] = 0
alter @v.xhld1.vin[acmag] = 0
alter @i.xhld1.iip[acmag] = 1
alter @i.xhld1.iin[acmag] = 1
alter @v.xhld2.vip[acmag] = 0
alter @v.xhld2.vin[acmag] = 0
alter @i.xhld2.iip[acmag] = 1
alter @i.xhld2.iin[acmag] = 1
ac dec 40 1k 10g

* Tian's method on the common-mode half circuit of each copy
let tv = -ac1.v(int0p)/ac1.v(xint0.fbp)
let ti = -ac2.i(v.xint0.vip)/(1 + ac2.i(v.xint0.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_integrate when tl_db=0 fall=1
meas ac ph_integrate find tl_deg at=fc_integrate
let pm_integrate_deg = 180 + ph_integrate
let fc_integrate_mhz = fc_integrate/1e6
let dc_integrate_db = tl_db[0]

let tv = -ac1.v(int1p)/ac1.v(xint1.fbp)
let ti = -ac2.i(v.xint1.vip)/(1 + ac2.i(v.xint1.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_integrate_04 when tl_db=0 fall=1
meas ac ph_integrate_04 find tl_deg at=fc_integrate_04
let pm_integrate_04_deg = 180 + ph_integrate_04
let fc_integrate_04_mhz = fc_integrate_04/1e6
let dc_integrate_04_db = tl_db[0]

let tv = -ac1.v(int2p)/ac1.v(xint2.fbp)
let ti = -ac2.i(v.xint2.vip)/(1 + ac2.i(v.xint2.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_integrate_065 when tl_db=0 fall=1
meas ac ph_integrate_065 find tl_deg at=fc_integrate_065
let pm_integrate_065_deg = 180 + ph_integrate_065
let fc_integrate_065_mhz = fc_integrate_065/1e6
let dc_integrate_065_db = tl_db[0]

let tv = -ac1.v(clrp)/ac1.v(xclr.fbp)
let ti = -ac2.i(v.xclr.vip)/(1 + ac2.i(v.xclr.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_clear when tl_db=0 fall=1
meas ac ph_clear find tl_deg at=fc_clear
let pm_clear_deg = 180 + ph_clear
let fc_clear_mhz = fc_clear/1e6
let dc_clear_db = tl_db[0]

let tv = -ac1.v(hld0p)/ac1.v(xhld0.fbp)
let ti = -ac2.i(v.xhld0.vip)/(1 + ac2.i(v.xhld0.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_hold when tl_db=0 fall=1
meas ac ph_hold find tl_deg at=fc_hold
let pm_hold_deg = 180 + ph_hold
let fc_hold_mhz = fc_hold/1e6
let dc_hold_db = tl_db[0]

let tv = -ac1.v(hld1p)/ac1.v(xhld1.fbp)
let ti = -ac2.i(v.xhld1.vip)/(1 + ac2.i(v.xhld1.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_hold_04 when tl_db=0 fall=1
meas ac ph_hold_04 find tl_deg at=fc_hold_04
let pm_hold_04_deg = 180 + ph_hold_04
let fc_hold_04_mhz = fc_hold_04/1e6
let dc_hold_04_db = tl_db[0]

let tv = -ac1.v(hld2p)/ac1.v(xhld2.fbp)
let ti = -ac2.i(v.xhld2.vip)/(1 + ac2.i(v.xhld2.vip))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac fc_hold_065 when tl_db=0 fall=1
meas ac ph_hold_065 find tl_deg at=fc_hold_065
let pm_hold_065_deg = 180 + ph_hold_065
let fc_hold_065_mhz = fc_hold_065/1e6
let dc_hold_065_db = tl_db[0]

let pm_deg = pm_integrate_deg
foreach margin pm_integrate_04_deg pm_integrate_065_deg pm_clear_deg pm_hold_deg pm_hold_04_deg pm_hold_065_deg
  if $margin lt pm_deg
    let pm_deg = $margin
  end
end
if op1.opbad
  let pm_deg = -999
end
print dc_integrate_db dc_clear_db dc_hold_db
print fc_integrate_mhz fc_integrate_04_mhz fc_integrate_065_mhz fc_clear_mhz fc_hold_mhz fc_hold_04_mhz fc_hold_065_mhz
print pm_integrate_deg pm_integrate_04_deg pm_integrate_065_deg pm_clear_deg pm_hold_deg pm_hold_04_deg pm_hold_065_deg pm_deg
.endc
