siskin-cds frame: 0 and 50 ke- through the whole channel
* Frame 0 carries no charge and frame 1 carries 50 ke-. Each result is read from the ADC's
* capacitors in the next frame, after HOLD falls.

.param packet=50000
.param tpacket={tfirst + tframe + 8.2*tclk}
.param treturn={tfirst + 2*tframe + 1.5*tclk}
vdet src 0 pwl(0 0 {tpacket} 0 {tpacket + 2n} {-packet*electron/cref} {treturn} {-packet*electron/cref} {treturn + 2n} 0)
ven en_src 0 pwl(0 0 1.5n 0 2.5n {vdd})
vrst vrst_src 0 0.45

xch in vref vrst en clk outp outn hold xfer vdd 0 channel
.include benches/harness.inc

.save v(adcp) v(adcn) i(vdd) v(xch.xana.pre) v(outp) v(outn) v(hold) v(xch.rst)
.tran 1n {tfirst + 2*tframe + 3.6*tclk} 0 1n

.meas tran held_0 find par('v(adcp)-v(adcn)') at={tfirst + tframe + 3.4*tclk}
.meas tran direct_0 find par('v(outp)-v(outn)') at={tfirst + tframe + 2.45*tclk}
.meas tran held_50000 find par('v(adcp)-v(adcn)') at={tfirst + 2*tframe + 3.4*tclk}
.meas tran direct_50000 find par('v(outp)-v(outn)') at={tfirst + 2*tframe + 2.45*tclk}
.meas tran idd_avg avg i(vdd) from={tfirst + tframe} to={tfirst + 2*tframe}
.meas tran idd_ma param='-idd_avg*1e3'
.meas tran pre_reset_v find v(xch.xana.pre) at={tfirst + tframe + 3.4*tclk}
.meas tran out_cm_v find par('(v(outp)+v(outn))/2') at={tfirst + tframe + 3.9*tclk}
.end
