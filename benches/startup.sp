Bias start-up on a 10 us supply ramp

.param vdd=1.8

* EN is tied to the supply, so it ramps with it. No initial conditions: the cell starts from zero.
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
* VREF ramps with the supply. With VREF at 0.45 V from the start, A1 wakes near VDD = 0.9 V far
* from balance and PRE overshoots VDD, into the diode of the follower's p-well (ff_cold).
vref vref 0 pwl(0 0 10u 0.45)
x1 vdd ipre irst is2d iint vdd vss bias

* The blocks take their currents as in the channel, held in reset and clear as the sequencer
* holds them until the clock runs.
cdet in 0 1p
xpre in pre vref vdd ipre vdd vss preamp
xrst pre vref in vdd irst vdd vss reset_amp
xs2d pre vref inv is2d vdd vss s2d
xint pre inv vref 0 0 vdd outp outn iint vdd vss integrator

.control
* Currents are read from the device models. A current through a 0 V sense source picks up
* integration error from the large gate capacitance here and wanders by a few percent.
save i(vdd) v(ipre) @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id] @m.x1.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmo3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmo4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 11u

* all read 1 us after the ramp ends
meas tran iref find @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id] at=11u
meas tran i_pre find @m.x1.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] at=11u
meas tran i_rst find @m.x1.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] at=11u
meas tran i_s2d find @m.x1.xmo3.msky130_fd_pr__pfet_01v8_lvt[id] at=11u
meas tran i_int find @m.x1.xmo4.msky130_fd_pr__pfet_01v8_lvt[id] at=11u
meas tran i_vdd find i(vdd) at=11u
meas tran v_pre find v(ipre) at=11u
let ibias_ua = iref*1e6
let ipre_ua = abs(i_pre)*1e6
let irst_ua = abs(i_rst)*1e6
let is2d_ua = abs(i_s2d)*1e6
let iint_ua = abs(i_int)*1e6
let idd_ma = -i_vdd*1e3
echo ibias_ua = $&ibias_ua
echo ipre_ua = $&ipre_ua
echo irst_ua = $&irst_ua
echo is2d_ua = $&is2d_ua
echo iint_ua = $&iint_ua
echo idd_ma = $&idd_ma
echo diode_v = $&v_pre
.endc

.end
