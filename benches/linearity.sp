siskin-cds linearity: 11 steps from 0 to 50 ke- through the whole channel
* Frame k from 0 to 10 carries 5000*k electrons, returned in the next reset, and its result is
* read from the ADC's capacitors after HOLD falls in frame k+1.

vdet src 0 pwl(0 0
+ {tfirst + 1*tframe + 8.2*tclk} 0 {tfirst + 1*tframe + 8.2*tclk + 2n} {-5000*electron/cref}
+ {tfirst + 2*tframe + 1.5*tclk} {-5000*electron/cref} {tfirst + 2*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 2*tframe + 8.2*tclk} 0 {tfirst + 2*tframe + 8.2*tclk + 2n} {-10000*electron/cref}
+ {tfirst + 3*tframe + 1.5*tclk} {-10000*electron/cref} {tfirst + 3*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 3*tframe + 8.2*tclk} 0 {tfirst + 3*tframe + 8.2*tclk + 2n} {-15000*electron/cref}
+ {tfirst + 4*tframe + 1.5*tclk} {-15000*electron/cref} {tfirst + 4*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 4*tframe + 8.2*tclk} 0 {tfirst + 4*tframe + 8.2*tclk + 2n} {-20000*electron/cref}
+ {tfirst + 5*tframe + 1.5*tclk} {-20000*electron/cref} {tfirst + 5*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 5*tframe + 8.2*tclk} 0 {tfirst + 5*tframe + 8.2*tclk + 2n} {-25000*electron/cref}
+ {tfirst + 6*tframe + 1.5*tclk} {-25000*electron/cref} {tfirst + 6*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 6*tframe + 8.2*tclk} 0 {tfirst + 6*tframe + 8.2*tclk + 2n} {-30000*electron/cref}
+ {tfirst + 7*tframe + 1.5*tclk} {-30000*electron/cref} {tfirst + 7*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 7*tframe + 8.2*tclk} 0 {tfirst + 7*tframe + 8.2*tclk + 2n} {-35000*electron/cref}
+ {tfirst + 8*tframe + 1.5*tclk} {-35000*electron/cref} {tfirst + 8*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 8*tframe + 8.2*tclk} 0 {tfirst + 8*tframe + 8.2*tclk + 2n} {-40000*electron/cref}
+ {tfirst + 9*tframe + 1.5*tclk} {-40000*electron/cref} {tfirst + 9*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 9*tframe + 8.2*tclk} 0 {tfirst + 9*tframe + 8.2*tclk + 2n} {-45000*electron/cref}
+ {tfirst + 10*tframe + 1.5*tclk} {-45000*electron/cref} {tfirst + 10*tframe + 1.5*tclk + 2n} 0
+ {tfirst + 10*tframe + 8.2*tclk} 0 {tfirst + 10*tframe + 8.2*tclk + 2n} {-50000*electron/cref}
+ {tfirst + 11*tframe + 1.5*tclk} {-50000*electron/cref} {tfirst + 11*tframe + 1.5*tclk + 2n} 0
+ )
ven en_src 0 pwl(0 0 1.5n 0 2.5n {vdd})
vrst vrst_src 0 0.45

xch in vref vrst en clk outp outn hold xfer vdd 0 channel
.include benches/harness.inc

.save v(adcp) v(adcn) v(outp) v(outn)
.tran 1n {tfirst + 11*tframe + 3.6*tclk} 0 1n

.meas tran held_0 find par('v(adcp)-v(adcn)') at={tfirst + 1*tframe + 3.4*tclk}
.meas tran direct_0 find par('v(outp)-v(outn)') at={tfirst + 1*tframe + 2.45*tclk}
.meas tran held_5000 find par('v(adcp)-v(adcn)') at={tfirst + 2*tframe + 3.4*tclk}
.meas tran direct_5000 find par('v(outp)-v(outn)') at={tfirst + 2*tframe + 2.45*tclk}
.meas tran held_10000 find par('v(adcp)-v(adcn)') at={tfirst + 3*tframe + 3.4*tclk}
.meas tran direct_10000 find par('v(outp)-v(outn)') at={tfirst + 3*tframe + 2.45*tclk}
.meas tran held_15000 find par('v(adcp)-v(adcn)') at={tfirst + 4*tframe + 3.4*tclk}
.meas tran direct_15000 find par('v(outp)-v(outn)') at={tfirst + 4*tframe + 2.45*tclk}
.meas tran held_20000 find par('v(adcp)-v(adcn)') at={tfirst + 5*tframe + 3.4*tclk}
.meas tran direct_20000 find par('v(outp)-v(outn)') at={tfirst + 5*tframe + 2.45*tclk}
.meas tran held_25000 find par('v(adcp)-v(adcn)') at={tfirst + 6*tframe + 3.4*tclk}
.meas tran direct_25000 find par('v(outp)-v(outn)') at={tfirst + 6*tframe + 2.45*tclk}
.meas tran held_30000 find par('v(adcp)-v(adcn)') at={tfirst + 7*tframe + 3.4*tclk}
.meas tran direct_30000 find par('v(outp)-v(outn)') at={tfirst + 7*tframe + 2.45*tclk}
.meas tran held_35000 find par('v(adcp)-v(adcn)') at={tfirst + 8*tframe + 3.4*tclk}
.meas tran direct_35000 find par('v(outp)-v(outn)') at={tfirst + 8*tframe + 2.45*tclk}
.meas tran held_40000 find par('v(adcp)-v(adcn)') at={tfirst + 9*tframe + 3.4*tclk}
.meas tran direct_40000 find par('v(outp)-v(outn)') at={tfirst + 9*tframe + 2.45*tclk}
.meas tran held_45000 find par('v(adcp)-v(adcn)') at={tfirst + 10*tframe + 3.4*tclk}
.meas tran direct_45000 find par('v(outp)-v(outn)') at={tfirst + 10*tframe + 2.45*tclk}
.meas tran held_50000 find par('v(adcp)-v(adcn)') at={tfirst + 11*tframe + 3.4*tclk}
.meas tran direct_50000 find par('v(outp)-v(outn)') at={tfirst + 11*tframe + 2.45*tclk}
.end
