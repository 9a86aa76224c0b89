siskin-cds wake-up: EN rises with the clock running, 50 ke- in every frame
* EN stays low for the first 595 ns while the clock runs, which gives the disabled current.
* It then rises 5 ns before a clock edge, so that frame 0 after the wake-up count starts at t0.
* The first held result (frame 0's, held in frame 1) is compared with frame 2's, held in frame 3.

.param ton={twarm + 20*tclk - 5n}
.param t0={twarm + (21 + wake)*tclk}
.param vpacket={-50000*electron/cref}
ven en_src 0 pwl(0 0 {ton} 0 {ton + 1n} {vdd})
vdet src 0 pulse(0 {vpacket} {t0 + 8.2*tclk} 2n 2n {9.3*tclk - 2n} {tframe})
vrst vrst_src 0 0.45

xch in vref vrst en clk outp outn hold xfer vdd 0 channel
.include benches/harness.inc

.save v(adcp) v(adcn) v(hold) i(vdd)
.tran 1n {t0 + 3*tframe + 3.6*tclk} 0 1n

.meas tran idd_off avg i(vdd) from=200n to={ton}
.meas tran idd_off_ua param='-idd_off*1e6'
.meas tran hold_fall when v(hold)={vdd/2} fall=1
.meas tran wake_us param='(hold_fall - ton)*1e6'
.meas tran held_first find par('v(adcp)-v(adcn)') at={t0 + tframe + 3.4*tclk}
.meas tran held_second find par('v(adcp)-v(adcn)') at={t0 + 2*tframe + 3.4*tclk}
.meas tran held_settled find par('v(adcp)-v(adcn)') at={t0 + 3*tframe + 3.4*tclk}
.meas tran wake_error_pct param='100*abs(held_first - held_settled)/abs(held_settled)'
.end
