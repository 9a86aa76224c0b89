siskin-cds model check: 0, 25 and 50 ke- through the whole channel
* Frames 1, 2 and 3 carry 0, 25 and 50 ke-, each returned in the next reset, and each result is
* read in the next frame: on the outputs just before HOLD falls, and from the ADC's capacitors
* after it.

.param vpacket2={-25000*electron/cref} vpacket3={-50000*electron/cref}
vdet src 0 pwl(0 0
+ {tfirst + 1*tframe + 8.2*tclk} 0 {tfirst + 1*tframe + 8.2*tclk + 2n} {vpacket2}
+ {tfirst + 2*tframe + 1.5*tclk} {vpacket2} {tfirst + 2*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 2*tframe + 8.2*tclk} 0 {tfirst + 2*tframe + 8.2*tclk + 2n} {vpacket3}
+ {tfirst + 3*tframe + 1.5*tclk} {vpacket3} {tfirst + 3*tframe + 1.5*tclk + 2n} 0
+ )
ven en_src 0 pwl(0 0 1.5n 0 2.5n {vdd})
vrst vrst_src 0 0.45

xch in vref vrst en clk outp outn hold xfer vdd 0 channel
.include benches/harness.inc

.save v(adcp) v(adcn) v(outp) v(outn)
.tran 1n {tfirst + 3*tframe + 3.6*tclk} 0 1n

.meas tran held_0 find par('v(adcp)-v(adcn)') at={tfirst + 1*tframe + 3.4*tclk}
.meas tran direct_0 find par('v(outp)-v(outn)') at={tfirst + 1*tframe + 2.45*tclk}
.meas tran held_25000 find par('v(adcp)-v(adcn)') at={tfirst + 2*tframe + 3.4*tclk}
.meas tran direct_25000 find par('v(outp)-v(outn)') at={tfirst + 2*tframe + 2.45*tclk}
.meas tran held_50000 find par('v(adcp)-v(adcn)') at={tfirst + 3*tframe + 3.4*tclk}
.meas tran direct_50000 find par('v(outp)-v(outn)') at={tfirst + 3*tframe + 2.45*tclk}
.end
