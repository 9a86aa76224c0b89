siskin-cds inject: 200 ke- arriving 25 ns into reset
* Two channels share the clock, the references and the sequencer. Both take 50 ke- in frame 0, which gives the
* full scale at PRE. In frame 1 channel a also takes 200 ke- 25 ns after RST rises, and PRE of
* both is compared just before RST falls.

.param tpacket={tfirst + 8.2*tclk}
.param tinject={tfirst + tframe + 1.5*tclk}
.param vpacket={-50000*electron/cref}
.param vinject={-200000*electron/cref}
ven en_src 0 pwl(0 0 1.5n 0 2.5n {vdd})
vdet src 0 pwl(0 0 {tpacket} 0 {tpacket + 2n} {vpacket} {tinject} {vpacket} {tinject + 2n} {vpacket + vinject})
vdetb srcb 0 pwl(0 0 {tpacket} 0 {tpacket + 2n} {vpacket})
vrst vrst_src 0 0.45

xch in vref vrst en clk outp outn hold xfer vdd 0 channel
.include benches/harness.inc

* Second channel's analog path, run by the first channel's sequencer to save its simulation time.
* Its outputs carry wire loads only.
rdetb srcb detb 50
cdetectorb detb inb {cdet}
xanab inb vref vrst en xch.rst xch.clr xch.phir xch.phis outpb outnb vdd 0 channel_analog
coutpb outpb 0 10f
coutnb outnb 0 10f

.save v(xch.xana.pre) v(xanab.pre)
.tran 1n {tfirst + tframe + 3.6*tclk} 0 1n

.meas tran pre_before find v(xanab.pre) at={tpacket - 0.1*tclk}
.meas tran pre_after find v(xanab.pre) at={tfirst + 11.9*tclk}
.meas tran pre_clean find v(xanab.pre) at={tfirst + tframe + 3.5*tclk - 0.5n}
.meas tran pre_injected find v(xch.xana.pre) at={tfirst + tframe + 3.5*tclk - 0.5n}
.meas tran pre_fs_v param='pre_after - pre_before'
.meas tran residual_pct param='100*abs(pre_injected - pre_clean)/abs(pre_fs_v)'
.end
