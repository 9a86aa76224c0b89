* Channel started at the end of its wake-up count
* EN is high from the start, so the operating point is that of the enabled channel with its bias
* settled, and the sequencer's registers start as they stand before the last edge of the wake-up
* count (wake 1, count 15, RST and CLR high, HOLD low). Frame 0 then starts on the first clock
* edge, and the wake-up itself is left to the wakeup bench. The nodes set are the registers'
* holding latches in the kit's cells: the slave of each rising-edge register (the clock is low
* at the start), and the master of RST's register, which takes the inverted clock, and of the
* two falling-edge registers.

.param tfirst={twarm + tframe}
ven en_src 0 {vdd}

* running, one wake-up cycle left
.ic v(xch.xseq.xreg_en_sync_0.a_1108_47#)={vdd} v(xch.xseq.xreg_en_sync_0.a_1283_21#)=0
.ic v(xch.xseq.xreg_en_sync_1.a_1108_47#)={vdd} v(xch.xseq.xreg_en_sync_1.a_1283_21#)=0
.ic v(xch.xseq.xreg_wake_0.a_1108_47#)={vdd} v(xch.xseq.xreg_wake_0.a_1283_21#)=0
.ic v(xch.xseq.xreg_wake_1.a_1108_47#)=0 v(xch.xseq.xreg_wake_1.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_wake_2.a_1108_47#)=0 v(xch.xseq.xreg_wake_2.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_wake_3.a_1108_47#)=0 v(xch.xseq.xreg_wake_3.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_wake_4.a_1108_47#)=0 v(xch.xseq.xreg_wake_4.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_wake_5.a_1108_47#)=0 v(xch.xseq.xreg_wake_5.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_wake_6.a_1108_47#)=0 v(xch.xseq.xreg_wake_6.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_wake_7.a_1032_413#)=0 v(xch.xseq.xreg_wake_7.a_1182_261#)={vdd}

* frame counter at 15, not yet primed
.ic v(xch.xseq.xreg_count_0.a_1032_413#)={vdd} v(xch.xseq.xreg_count_0.a_1182_261#)=0
.ic v(xch.xseq.xreg_count_1.a_1032_413#)={vdd} v(xch.xseq.xreg_count_1.a_1182_261#)=0
.ic v(xch.xseq.xreg_count_2.a_1032_413#)={vdd} v(xch.xseq.xreg_count_2.a_1182_261#)=0
.ic v(xch.xseq.xreg_count_3.a_1032_413#)={vdd} v(xch.xseq.xreg_count_3.a_1182_261#)=0
.ic v(xch.xseq.xreg_primed.a_1108_47#)=0 v(xch.xseq.xreg_primed.a_1283_21#)={vdd}

* rising-edge controls low
.ic v(xch.xseq.xreg_phir.a_1108_47#)=0 v(xch.xseq.xreg_phir.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_phis.a_1108_47#)=0 v(xch.xseq.xreg_phis.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_xfer.a_1108_47#)=0 v(xch.xseq.xreg_xfer.a_1283_21#)={vdd}
.ic v(xch.xseq.xreg_clr_rise.a_1108_47#)=0 v(xch.xseq.xreg_clr_rise.a_1283_21#)={vdd}

* falling-edge controls: RST high, HOLD and CLR's falling half low
.ic v(xch.xseq.xreg_rst.a_476_47#)=0 v(xch.xseq.xreg_rst.a_652_21#)={vdd}
.ic v(xch.xseq.xreg_hold.a_543_47#)={vdd} v(xch.xseq.xreg_hold.a_761_289#)=0
.ic v(xch.xseq.xreg_clr_fall.a_543_47#)={vdd} v(xch.xseq.xreg_clr_fall.a_761_289#)=0

* Start check
* ngspice ignores an initial condition on a missing node with a warning only, so the run is
* voided unless RST first falls and PHIS first rises where frame 0 puts them
.save v(xch.rst) v(xch.phis)
.meas tran start_rst_fall when v(xch.rst)={vdd/2} fall=1 from={twarm + 2*tclk} to={twarm + 4*tclk}
.meas tran start_phis_rise when v(xch.phis)={vdd/2} rise=1 from={twarm + 11*tclk} to={twarm + 13*tclk}
.meas tran start_check_ns param='(start_phis_rise - start_rst_fall)*1e9'
