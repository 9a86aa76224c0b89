siskin-cds model fit: integrator held output against PRE - INV
* Frame k holds both inputs at the reset level (VREF) through PHIR, steps them apart by
* 2*k*dstep in the gap before PHIS, and returns them in the next frame's reset. A DC input
* over both windows would give nothing, because the crossed steering cancels it. The controls
* follow the sequencer's frame: CLR 75 to 87.5 ns, PHIR 100 to 200 ns, PHIS 300 to 400 ns.
* The held difference is read where the frame bench reads its direct value.

.param vdd=1.8
.param tclk=25n tframe=400n dstep=0.044
.param plus1={0.45 + 1*dstep} plus2={0.45 + 2*dstep} plus3={0.45 + 3*dstep} plus4={0.45 + 4*dstep} plus5={0.45 + 5*dstep}
.param minus1={0.45 - 1*dstep} minus2={0.45 - 2*dstep} minus3={0.45 - 3*dstep} minus4={0.45 - 4*dstep} minus5={0.45 - 5*dstep}

vdd vdd 0 {vdd}
vref vref 0 0.45

* Bias cell, with the outputs that no block here takes in nfet diodes
xbias vdd ipre irst is2d iint vdd 0 bias
xdpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrst irst irst 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2d is2d is2d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Frame controls, 0.4 ns edges
vclr clr 0 pulse(0 {vdd} {3*tclk} 0.4n 0.4n {0.5*tclk - 0.4n} {tframe})
vphir phir 0 pulse(0 {vdd} {4*tclk} 0.4n 0.4n {4*tclk - 0.4n} {tframe})
vphis phis 0 pulse(0 {vdd} {12*tclk} 0.4n 0.4n {4*tclk - 0.4n} {tframe})

* Inputs behind 100 Ohm, the output impedance of A1 and the S2D at most
vpre pre_src 0 pwl(0 0.45
+ {1*tframe + 10*tclk} 0.45 {1*tframe + 10*tclk + 2n} {plus1} {2*tframe + 2*tclk} {plus1} {2*tframe + 2*tclk + 2n} 0.45
+ {2*tframe + 10*tclk} 0.45 {2*tframe + 10*tclk + 2n} {plus2} {3*tframe + 2*tclk} {plus2} {3*tframe + 2*tclk + 2n} 0.45
+ {3*tframe + 10*tclk} 0.45 {3*tframe + 10*tclk + 2n} {plus3} {4*tframe + 2*tclk} {plus3} {4*tframe + 2*tclk + 2n} 0.45
+ {4*tframe + 10*tclk} 0.45 {4*tframe + 10*tclk + 2n} {plus4} {5*tframe + 2*tclk} {plus4} {5*tframe + 2*tclk + 2n} 0.45
+ {5*tframe + 10*tclk} 0.45 {5*tframe + 10*tclk + 2n} {plus5} {6*tframe + 2*tclk} {plus5} {6*tframe + 2*tclk + 2n} 0.45
+ )
vinv inv_src 0 pwl(0 0.45
+ {1*tframe + 10*tclk} 0.45 {1*tframe + 10*tclk + 2n} {minus1} {2*tframe + 2*tclk} {minus1} {2*tframe + 2*tclk + 2n} 0.45
+ {2*tframe + 10*tclk} 0.45 {2*tframe + 10*tclk + 2n} {minus2} {3*tframe + 2*tclk} {minus2} {3*tframe + 2*tclk + 2n} 0.45
+ {3*tframe + 10*tclk} 0.45 {3*tframe + 10*tclk + 2n} {minus3} {4*tframe + 2*tclk} {minus3} {4*tframe + 2*tclk + 2n} 0.45
+ {4*tframe + 10*tclk} 0.45 {4*tframe + 10*tclk + 2n} {minus4} {5*tframe + 2*tclk} {minus4} {5*tframe + 2*tclk + 2n} 0.45
+ {5*tframe + 10*tclk} 0.45 {5*tframe + 10*tclk + 2n} {minus5} {6*tframe + 2*tclk} {minus5} {6*tframe + 2*tclk + 2n} 0.45
+ )
rpre pre_src pre 100
rinv inv_src inv 100
cwpre pre 0 15f
cwinv inv 0 15f

xint pre inv vref phir phis clr outp outn iint vdd 0 integrator

* Wiring and the open ADC switches
coutp outp 0 20f
coutn outn 0 20f

* DC point across Cint before the first clear
rip xint.sump outp 1T noisy=0
rin xint.sumn outn 1T noisy=0

.save v(outp) v(outn) v(pre) v(inv)
.tran 0.5n {6*tframe + 3*tclk} 0 1n

.meas tran int_step param='2*dstep'
.meas tran int_out_0 find par('v(outp)-v(outn)') at={1*tframe + 2.45*tclk}
.meas tran int_out_1 find par('v(outp)-v(outn)') at={2*tframe + 2.45*tclk}
.meas tran int_out_2 find par('v(outp)-v(outn)') at={3*tframe + 2.45*tclk}
.meas tran int_out_3 find par('v(outp)-v(outn)') at={4*tframe + 2.45*tclk}
.meas tran int_out_4 find par('v(outp)-v(outn)') at={5*tframe + 2.45*tclk}
.meas tran int_out_5 find par('v(outp)-v(outn)') at={6*tframe + 2.45*tclk}
.end
