* Channel bench harness: supply, references, clock, detector and the ADC's sampling network
* A deck defines vdet (the detector source, node src), vrst (node vrst_src) and ven (node
* en_src), places the channel between in, outp, outn, hold and xfer, and includes this.
* Where EN rises at once, the sequencer holds the preamp in reset and the integrator cleared for its wake-up count of 128 cycles from the clock's start, frame 0
* begins on the 130th clock edge, and frame 1 holds frame 0's result. The decks count their
* frames from tfirst, the start of frame 1.

.param vdd=1.8 cdet=1p
.param tclk=25n tframe=400n twarm=100n wake=128 tfirst={twarm + (1 + wake)*tclk + tframe}
.param electron=1.602176634e-19 cref=1p
.options klu

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vmid vmid 0 {vdd/2}

* The operating point, with EN low, comes from ngspice's transient operating point alone: 10 us
* in 100 ns steps with the sources at their start values. Newton, gmin stepping and source
* stepping were slow there and at ss_cold failed in the inject deck, and a transient from all
* nodes at 0 V (uic) left cell nodes of the sequencer outside the rails, where at ss_hot they
* held the transient to tiny steps.
.control
optran 0 0 0 100n 10u 0
.endc

* References from a decoupled source
vref vref_src 0 0.45
rref vref_src vref 50
cref vref 0 100p
rrst vrst_src vrst 50
crst vrst 0 100p

* 40 MHz clock with 0.4 ns edges, first rising edge at twarm
vclk clk_src 0 pulse(0 {vdd} {twarm - 0.2n} 0.4n 0.4n 12.1n 25n)
rclk clk_src clk 50
ren en_src en 50

* Detector: 50 Ohm and the detector capacitance into IN
rdet src det 50
cdetector det in {cdet}

* ADC input: bottom-plate sampling on 2 pF per side. While HOLD is high each capacitor sits
* between OUT and VDD/2 through two 24 um switches, because two 8 um switches in series left
* the capacitors up to 2.9 mV from OUT when HOLD fell at 1.62 V and 85 C. The bottom-plate
* switch to VDD/2 opens first, so the charge that it freezes on the bottom plate does not
* depend on the signal, and the top-plate switch opens about 1 ns later through three kit delay
* cells. One delay cell gave only 0.4 ns at tt, while the bottom switch took 0.8 ns to open.
* The ADC then reads that charge the way a flip-around stage does: its amplifier drives the top
* plate until the bottom plate is back at VDD/2, and the top plate carries the sample,
* held = v(adcp) - v(adcn). Reading the floating bottom plates against top plates tied to VDD/2
* instead swung the switches' junctions with the signal, which bent the read at ff_cold.
* During XFER both plates return to VDD/2, which empties the capacitors before the next sample.
xbotb hold xfer 0 0 vdda vdda bot_off sky130_fd_sc_hd__nor2_2
xboton bot_off 0 0 vdda vdda bot_on sky130_fd_sc_hd__inv_2
xtopd1 hold 0 0 vdda vdda top_d1 sky130_fd_sc_hd__dlygate4sd3_1
xtopd2 top_d1 0 0 vdda vdda top_d2 sky130_fd_sc_hd__dlygate4sd3_1
xtopd3 top_d2 0 0 vdda vdda top_late sky130_fd_sc_hd__dlygate4sd3_1
xtopb top_late 0 0 vdda vdda top_off sky130_fd_sc_hd__inv_2
xtopon top_off 0 0 vdda vdda top_on sky130_fd_sc_hd__inv_2
xreadd1 top_late 0 0 vdda vdda read_d1 sky130_fd_sc_hd__dlygate4sd3_1
xreadd2 read_d1 0 0 vdda vdda read_late sky130_fd_sc_hd__dlygate4sd3_1
xreadon hold read_late xfer 0 0 vdda vdda read_on sky130_fd_sc_hd__nor3_1
xreadb read_on 0 0 vdda vdda read_off sky130_fd_sc_hd__inv_2
xclearb xfer 0 0 vdda vdda clear_off sky130_fd_sc_hd__inv_2
xclearon clear_off 0 0 vdda vdda clear_on sky130_fd_sc_hd__inv_2

* top-plate switches
xsnp outp top_on adcp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xspp outp top_off adcp vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsnn outn top_on adcn 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xspn outn top_off adcn vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58

* sampling capacitors, 2 pF each
xcsp adcp adcbp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn adcn adcbn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* bottom-plate switches to VDD/2
xbnp adcbp bot_on vmid 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpp adcbp bot_off vmid vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbnn adcbn bot_on vmid 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpn adcbn bot_off vmid vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58

* flip-around read: a 1 mS transconductor on 1.6 pF, 100 MHz of gain-bandwidth, whose output
* current clips at 0.75 mA (behavioural, it belongs to the ADC). It is held at VDD/2 until
* 50 ns, because at the operating point its loop is open through the capacitors and its DC
* gain drove the top plates, and through the off switches the channel's outputs, above VDD.
vampen ampen 0 pwl(0 0 50n 0 51n 1)
bampp vmid ampp i=v(ampen)*0.75m*tanh((v(vmid)-v(adcbp))/0.75) - (1-v(ampen))*1m*(v(ampp)-v(vmid))
campp ampp vmid 1.6p
rampp ampp vmid 100meg
bampn vmid ampn i=v(ampen)*0.75m*tanh((v(vmid)-v(adcbn))/0.75) - (1-v(ampen))*1m*(v(ampn)-v(vmid))
campn ampn vmid 1.6p
rampn ampn vmid 100meg
xrnp ampp read_on adcp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpp ampp read_off adcp vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnn ampn read_on adcn 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpn ampn read_off adcn vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top plates to VDD/2 during XFER
xcnp vmid clear_on adcp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpp vmid clear_off adcp vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnn vmid clear_on adcn 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpn vmid clear_off adcn vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include spice/channel.spice
.include build/sequencer/sequencer.spice
