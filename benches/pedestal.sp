siskin-cds pedestal: 25 ke- with VRST at VREF, then 20 mV above it
* Frames 0 and 1 carry 25 ke- each. VRST steps up by 20 mV just before the reset of frame 1,
* so PRE sits 20 mV higher in both windows of that frame.

.param packet=25000
.param vpacket={-packet*electron/cref}
vdet src 0 pwl(0 0
+ {tfirst + 8.2*tclk} 0 {tfirst + 8.2*tclk + 2n} {vpacket}
+ {tfirst + tframe + 1.5*tclk} {vpacket} {tfirst + tframe + 1.5*tclk + 2n} 0
+ {tfirst + tframe + 8.2*tclk} 0 {tfirst + tframe + 8.2*tclk + 2n} {vpacket}
+ {tfirst + 2*tframe + 1.5*tclk} {vpacket} {tfirst + 2*tframe + 1.5*tclk + 2n} 0)
ven en_src 0 pwl(0 0 1.5n 0 2.5n {vdd})
vrst vrst_src 0 pwl(0 0.45 {tfirst + tframe + 0.1*tclk} 0.45 {tfirst + tframe + 0.1*tclk + 1n} 0.47)

xch in vref vrst en clk outp outn hold xfer vdd 0 channel
.include benches/harness.inc

.save v(adcp) v(adcn) v(outp) v(outn)
.tran 1n {tfirst + 2*tframe + 3.6*tclk} 0 1n

.meas tran held_level find par('v(adcp)-v(adcn)') at={tfirst + tframe + 3.4*tclk}
.meas tran direct_level find par('v(outp)-v(outn)') at={tfirst + tframe + 2.45*tclk}
.meas tran held_pedestal find par('v(adcp)-v(adcn)') at={tfirst + 2*tframe + 3.4*tclk}
.meas tran direct_pedestal find par('v(outp)-v(outn)') at={tfirst + 2*tframe + 2.45*tclk}
.meas tran shift_pct param='100*abs(held_pedestal - held_level)/abs(2*held_level)'
.meas tran direct_shift_pct param='100*abs(direct_pedestal - direct_level)/abs(2*direct_level)'
.end
