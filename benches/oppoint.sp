siskin-cds operating points through a 50 ke- frame
* The analog path and the sequencer are placed at the top under short names, because ngspice's
* show command cuts device names at 21 characters. Snapshots are taken in frame 1, which takes
* 50 ke-, and in frame 2, which holds that result for the ADC.

.param packet=50000
.param tpacket={tfirst + 8.2*tclk}
.param treturn={tfirst + tframe + 1.5*tclk}
ven en_src 0 pwl(0 0 1.5n 0 2.5n {vdd})
vdet src 0 pwl(0 0 {tpacket} 0 {tpacket + 2n} {-packet*electron/cref} {treturn} {-packet*electron/cref} {treturn + 2n} 0)
vrst vrst_src 0 0.45

xs clk en rst hold clr phir phis xfer vdd 0 sequencer
xa in vref vrst en rst clr phir phis outp outn vdd 0 channel_analog
chold hold 0 5f
.include benches/harness.inc

.csparam at_rst_rise={tfirst + 0.5*tclk + 2n}
.csparam at_clear={tfirst + 3.2*tclk}
.csparam at_rst_fall={tfirst + 3.5*tclk + 2n}
.csparam at_phir_end={tfirst + 7.9*tclk}
.csparam at_transfer={tfirst + 11.5*tclk}
.csparam at_phis_start={tfirst + 12*tclk + 2n}
.csparam at_phis_end={tfirst + 15.9*tclk}
.csparam at_hold_start={tfirst + tframe + 0.5*tclk + 2n}
.csparam at_hold_end={tfirst + tframe + 2.4*tclk}
.csparam tstop={tfirst + tframe + 2.5*tclk}

.control
set width=100000
stop when time = $&at_rst_rise
stop when time = $&at_clear
stop when time = $&at_rst_fall
stop when time = $&at_phir_end
stop when time = $&at_transfer
stop when time = $&at_phis_start
stop when time = $&at_phis_end
stop when time = $&at_hold_start
stop when time = $&at_hold_end
tran 1n $&tstop 0 1n
echo snapshot rst_rise
show m : vds vdsat
resume
echo snapshot clear
show m : vds vdsat
resume
echo snapshot rst_fall
show m : vds vdsat
resume
echo snapshot phir_end
show m : vds vdsat
resume
echo snapshot transfer
show m : vds vdsat
resume
echo snapshot phis_start
show m : vds vdsat
resume
echo snapshot phis_end
show m : vds vdsat
resume
echo snapshot hold_start
show m : vds vdsat
resume
echo snapshot hold_end
show m : vds vdsat
resume
.endc
.end
