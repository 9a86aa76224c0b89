v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -100 -900 0 0 0.4 0.4 {}
T {bias diode, 10 uA} -40 290 0 0 0.2 0.2 {}
T {0.8 pF on IBIAS} -40 590 0 0 0.2 0.2 {}
T {10 uA into the pmos diode} 260 290 0 0 0.2 0.2 {}
T {pmos bias diode} 260 -610 0 0 0.2 0.2 {}
T {400 k, with MD3 a 40 kHz filter} 260 -360 0 0 0.2 0.2 {}
T {10 pF on BP} 260 -110 0 0 0.2 0.2 {}
T {10 uA into the cascode replica} 560 -610 0 0 0.2 0.2 {}
T {cascode replica, same current density} 560 -110 0 0 0.2 0.2 {}
T {5 pF on VCN} 560 140 0 0 0.2 0.2 {}
T {cascode replica base, 4 units, F near 0.55 V} 560 390 0 0 0.2 0.2 {}
T {replica unit} 560 540 0 0 0.2 0.2 {}
T {replica unit} 560 690 0 0 0.2 0.2 {}
T {replica unit} 560 840 0 0 0.2 0.2 {}
T {10 uA into the pmos cascode replica} 860 290 0 0 0.2 0.2 {}
T {40 k, keeps 0.25 to 0.45 V across the mirror} 860 -610 0 0 0.2 0.2 {}
T {pmos cascode replica, density of MP3} 860 -360 0 0 0.2 0.2 {}
T {0.8 pF on VCP} 860 -110 0 0 0.2 0.2 {}
T {folded-cascode input stage} 1200 -900 0 0 0.4 0.4 {}
T {tail, 820 uA, 82 bias units} 1410 -660 0 0 0.2 0.2 {}
T {input, 5.4 mS at 410 uA, 0.4 pF} 1260 -410 0 0 0.2 0.2 {}
T {input, matched to M1} 1610 -410 0 0 0.2 0.2 {}
T {cascode, 80 uA, wide for gm} 1260 -10 0 0 0.2 0.2 {}
T {cascode} 1610 -10 0 0 0.2 0.2 {}
T {sink cascode, keeps F at high impedance} 1260 290 0 0 0.2 0.2 {}
T {sink cascode} 1610 290 0 0 0.2 0.2 {}
T {folding sink, 26 units, 500 uA} 1260 440 0 0 0.2 0.2 {}
T {folding sink} 1610 440 0 0 0.2 0.2 {}
T {mirror, wide for 0.15 to 0.3 V of vdsat} 2060 -660 0 0 0.2 0.2 {}
T {mirror} 2410 -660 0 0 0.2 0.2 {}
T {mirror cascode, wide so that it fits under VSG of MP1} 2060 -410 0 0 0.2 0.2 {}
T {mirror cascode} 2410 -410 0 0 0.2 0.2 {}
T {second stage and follower} 2800 -900 0 0 0.4 0.4 {}
T {second stage load, 200 uA} 2910 -660 0 0 0.2 0.2 {}
T {second stage, long so that X sits near 0.85 V} 2910 -10 0 0 0.2 0.2 {}
T {follower, 3 mS, body on PRE in its own p-well} 3310 -410 0 0 0.2 0.2 {}
T {follower sink, 150 uA} 3310 -10 0 0 0.2 0.2 {}
T {Ahuja capacitor into F2, 1.6 pF} 2440 -10 0 0 0.2 0.2 {}
T {extra compensation in reset} 2000 350 0 0 0.4 0.4 {}
T {Miller capacitor from PRE, 1.15 pF} 2090 540 0 0 0.2 0.2 {}
T {nulling resistor, 1.8 k} 2090 790 0 0 0.2 0.2 {}
T {connects CC2 in reset} 2090 1040 0 0 0.2 0.2 {}
T {feedback} 3900 -900 0 0 0.4 0.4 {}
T {Cf, 50 fF} 3990 -610 0 0 0.2 0.2 {}
T {Cr, 0.45 pF, absorbs the injection} 3990 -310 0 0 0.2 0.2 {}
T {connects Cr in reset} 3990 -10 0 0 0.2 0.2 {}
T {dummy, takes back the switch charge} 3990 290 0 0 0.2 0.2 {}
T {switch drivers} -100 900 0 0 0.4 0.4 {}
T {weak pull-up, RSTI falls about 4 ns late} -40 1090 0 0 0.2 0.2 {}
T {fast pull-down, Cr joins at once} -40 1340 0 0 0.2 0.2 {}
T {delay capacitor} -40 1590 0 0 0.2 0.2 {}
T {RSTI driver} 460 1090 0 0 0.2 0.2 {}
T {RSTI driver} 460 1340 0 0 0.2 0.2 {}
T {RSTD, after RSTI falls} 960 1090 0 0 0.2 0.2 {}
T {RSTD driver} 960 1340 0 0 0.2 0.2 {}
T {wire loads} 2800 900 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 3700 -500 0 1 {name=p2 lab=PRE}
C {devices/ipin.sym} -700 -150 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -700 -100 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -700 -50 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -700 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 50 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=MB0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 270 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -120 300 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -80 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -80 300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=MD1 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 570 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -120 600 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} -80 630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -80 600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 1 {name=l9 lab=BPD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 220 330 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l13 lab=BPD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l14 lab=BPD}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 220 -350 0 0 {name=RF1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l17 lab=BPD}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l18 lab=BP}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MD3 W=60 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l21 lab=BP}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l24 lab=VCN}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l25 lab=BP}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MB4 W=10 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l28 lab=VCN}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l29 lab=VCN}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l30 lab=VFR}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MD2 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 120 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l33 lab=VCN}
C {devices/lab_pin.sym} 520 180 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 520 150 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=RB1A W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l36 lab=VFR}
C {devices/lab_pin.sym} 520 430 0 1 {name=l37 lab=VR1}
C {devices/lab_pin.sym} 500 400 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 550 0 0 {name=RB1B W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 520 0 1 {name=l39 lab=VR1}
C {devices/lab_pin.sym} 520 580 0 1 {name=l40 lab=VR2}
C {devices/lab_pin.sym} 500 550 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 700 0 0 {name=RB1C W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 670 0 1 {name=l42 lab=VR2}
C {devices/lab_pin.sym} 520 730 0 1 {name=l43 lab=VR3}
C {devices/lab_pin.sym} 500 700 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 850 0 0 {name=RB1D W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 820 0 1 {name=l45 lab=VR3}
C {devices/lab_pin.sym} 520 880 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 500 850 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MB5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l48 lab=VCP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 lab=IBIAS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -600 0 0 {name=RB2 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l53 lab=VPR}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -350 0 0 {name=MB6 W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l55 lab=VCP}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l56 lab=VCP}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l57 lab=VPR}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MD4 W=10 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l60 lab=VCP}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -650 0 0 {name=MT W=328 L=1 nf=82 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 -620 0 1 {name=l63 lab=TAIL}
C {devices/lab_pin.sym} 1330 -650 0 0 {name=l64 lab=BP}
C {devices/lab_pin.sym} 1370 -680 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1370 -650 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M1 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l67 lab=F1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l68 lab=IN}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -400 0 0 {name=M2 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 -370 0 1 {name=l71 lab=F2}
C {devices/lab_pin.sym} 1530 -400 0 0 {name=l72 lab=VREF}
C {devices/lab_pin.sym} 1570 -430 0 1 {name=l73 lab=TAIL}
C {devices/lab_pin.sym} 1570 -400 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MC1 W=80 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l75 lab=D1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l76 lab=VCN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l77 lab=F1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 0 0 0 {name=MC2 W=80 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l80 lab=VCN}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l81 lab=F2}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MS1 W=288 L=0.5 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l83 lab=F1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l904 lab=VSC}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l905 lab=N1}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l906 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 450 0 0 {name=RS1 W=1.41 L=58 model=res_high_po spiceprefix=X mult=26}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l907 lab=N1}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 300 0 0 {name=MS2 W=288 L=0.5 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 270 0 1 {name=l86 lab=F2}
C {devices/lab_pin.sym} 1530 300 0 0 {name=l908 lab=VSC}
C {devices/lab_pin.sym} 1570 330 0 1 {name=l909 lab=N2}
C {devices/lab_pin.sym} 1570 300 0 1 {name=l910 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1570 450 0 0 {name=RS2 W=1.41 L=58 model=res_high_po spiceprefix=X mult=26}
C {devices/lab_pin.sym} 1570 420 0 1 {name=l911 lab=N2}
C {devices/lab_pin.sym} 1570 480 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1550 450 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -650 0 0 {name=MP1 W=30 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l89 lab=P1}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l90 lab=D1}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -650 0 0 {name=MP2 W=30 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2370 -620 0 1 {name=l93 lab=P2}
C {devices/lab_pin.sym} 2330 -650 0 0 {name=l94 lab=D1}
C {devices/lab_pin.sym} 2370 -680 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2370 -650 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MP3 W=90 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l97 lab=D1}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l98 lab=VCP}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l99 lab=P1}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -400 0 0 {name=MP4 W=90 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2370 -370 0 1 {name=l101 lab=X}
C {devices/lab_pin.sym} 2330 -400 0 0 {name=l102 lab=VCP}
C {devices/lab_pin.sym} 2370 -430 0 1 {name=l103 lab=P2}
C {devices/lab_pin.sym} 2370 -400 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 -650 0 0 {name=MP5 W=80 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2870 -620 0 1 {name=l105 lab=O2}
C {devices/lab_pin.sym} 2830 -650 0 0 {name=l106 lab=BP}
C {devices/lab_pin.sym} 2870 -680 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2870 -650 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2850 0 0 0 {name=MN2 W=24 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2870 -30 0 1 {name=l109 lab=O2}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l110 lab=X}
C {devices/lab_pin.sym} 2870 30 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2870 0 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3250 -400 0 0 {name=MF W=80 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3270 -430 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3230 -400 0 0 {name=l114 lab=O2}
C {devices/lab_pin.sym} 3270 -370 0 1 {name=l115 lab=PRE}
C {devices/lab_pin.sym} 3270 -400 0 1 {name=l116 lab=PRE}
C {sky130_fd_pr/nfet_01v8.sym} 3250 0 0 0 {name=MNF W=30 L=2 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3270 -30 0 1 {name=l117 lab=PRE}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l118 lab=IBIAS}
C {devices/lab_pin.sym} 3270 30 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3270 0 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CC1 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l121 lab=O2}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l122 lab=F2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 550 0 0 {name=CC2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 520 0 1 {name=l123 lab=X}
C {devices/lab_pin.sym} 2050 580 0 1 {name=l124 lab=CCS}
C {sky130_fd_pr/res_high_po.sym} 2050 800 0 0 {name=RZ W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2050 770 0 1 {name=l125 lab=CCS}
C {devices/lab_pin.sym} 2050 830 0 1 {name=l126 lab=CCR}
C {devices/lab_pin.sym} 2030 800 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2030 1050 0 0 {name=MSC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2050 1020 0 1 {name=l128 lab=PRE}
C {devices/lab_pin.sym} 2010 1050 0 0 {name=l129 lab=RSTI}
C {devices/lab_pin.sym} 2050 1080 0 1 {name=l130 lab=CCR}
C {devices/lab_pin.sym} 2050 1050 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 -600 0 0 {name=CF model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3950 -630 0 1 {name=l132 lab=IN}
C {devices/lab_pin.sym} 3950 -570 0 1 {name=l133 lab=PRE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 -300 0 0 {name=CR model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3950 -330 0 1 {name=l134 lab=IN}
C {devices/lab_pin.sym} 3950 -270 0 1 {name=l135 lab=CRT}
C {sky130_fd_pr/nfet_01v8.sym} 3930 0 0 0 {name=MSR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3950 -30 0 1 {name=l136 lab=PRE}
C {devices/lab_pin.sym} 3910 0 0 0 {name=l137 lab=RSTI}
C {devices/lab_pin.sym} 3950 30 0 1 {name=l138 lab=CRT}
C {devices/lab_pin.sym} 3950 0 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3930 300 0 0 {name=MDR W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3950 270 0 1 {name=l140 lab=CRT}
C {devices/lab_pin.sym} 3910 300 0 0 {name=l141 lab=RSTD}
C {devices/lab_pin.sym} 3950 330 0 1 {name=l142 lab=CRT}
C {devices/lab_pin.sym} 3950 300 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1100 0 0 {name=MIP0 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1130 0 1 {name=l144 lab=RSTB}
C {devices/lab_pin.sym} -120 1100 0 0 {name=l145 lab=RST}
C {devices/lab_pin.sym} -80 1070 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} -80 1100 0 1 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 1350 0 0 {name=MIN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1320 0 1 {name=l148 lab=RSTB}
C {devices/lab_pin.sym} -120 1350 0 0 {name=l149 lab=RST}
C {devices/lab_pin.sym} -80 1380 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} -80 1350 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1600 0 0 {name=MCD W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1570 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} -120 1600 0 0 {name=l153 lab=RSTB}
C {devices/lab_pin.sym} -80 1630 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} -80 1600 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MIP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l156 lab=RSTI}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l157 lab=RSTB}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=MIN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l160 lab=RSTI}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l161 lab=RSTB}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MIP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l164 lab=RSTD}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l165 lab=RSTI}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l167 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=MIN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l168 lab=RSTD}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l169 lab=RSTI}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l171 lab=VSS}
C {devices/parax_cap.sym} 2850 1100 0 0 {name=CP0 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 2850 1090 0 1 {name=l172 lab=IN}
C {devices/parax_cap.sym} 3050 1100 0 0 {name=CP1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3050 1090 0 1 {name=l173 lab=PRE}
C {devices/parax_cap.sym} 3250 1100 0 0 {name=CP2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3250 1090 0 1 {name=l174 lab=F1}
C {devices/parax_cap.sym} 3450 1100 0 0 {name=CP3 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3450 1090 0 1 {name=l175 lab=F2}
C {devices/parax_cap.sym} 3650 1100 0 0 {name=CP4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3650 1090 0 1 {name=l176 lab=X}
C {devices/parax_cap.sym} 2850 1350 0 0 {name=CP5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 2850 1340 0 1 {name=l177 lab=O2}
C {devices/parax_cap.sym} 3050 1350 0 0 {name=CP6 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3050 1340 0 1 {name=l178 lab=CRT}
C {devices/parax_cap.sym} 3250 1350 0 0 {name=CP7 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 3250 1340 0 1 {name=l179 lab=CCS}
C {devices/parax_cap.sym} 3450 1350 0 0 {name=CP8 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 3450 1340 0 1 {name=l180 lab=CCR}
C {devices/parax_cap.sym} 3650 1350 0 0 {name=CP9 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3650 1340 0 1 {name=l181 lab=TAIL}
T {bypasses RF1 in reset, so BP starts fast} -360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -350 0 0 {name=MBY W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -380 0 1 {name=l900 lab=BPD}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l901 lab=BP}
C {devices/lab_pin.sym} -320 -350 0 0 {name=l902 lab=RSTB}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l903 lab=VDD}
T {sink cascode bias} 1400 900 0 0 0.4 0.4 {}
T {10 uA into the sink replica} 1560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=MB7 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l912 lab=VSC}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l913 lab=BP}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l914 lab=VDD}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l915 lab=VDD}
T {sink replica, same current density as MS1} 1560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1350 0 0 {name=MB8 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l916 lab=VSC}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l917 lab=VSC}
C {devices/lab_pin.sym} 1520 1380 0 1 {name=l918 lab=VS1}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=l919 lab=VSS}
T {2 units, N near 0.27 V and 0.25 V across MS1} 1560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1600 0 0 {name=RB3A W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l920 lab=VS1}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l921 lab=VS2}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l922 lab=VSS}
T {replica unit} 1560 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1750 0 0 {name=RB3B W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 1720 0 1 {name=l923 lab=VS2}
C {devices/lab_pin.sym} 1520 1780 0 1 {name=l924 lab=VSS}
C {devices/lab_pin.sym} 1500 1750 0 0 {name=l925 lab=VSS}
T {5 pF on VSC} 2360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1350 0 0 {name=MD5 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1320 0 1 {name=l929 lab=VSS}
C {devices/lab_pin.sym} 2280 1350 0 0 {name=l930 lab=VSC}
C {devices/lab_pin.sym} 2320 1380 0 1 {name=l931 lab=VSS}
C {devices/lab_pin.sym} 2320 1350 0 1 {name=l932 lab=VSS}
C {devices/parax_cap.sym} 2850 1600 0 0 {name=CP10 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 2850 1590 0 1 {name=l933 lab=N1}
C {devices/parax_cap.sym} 3050 1600 0 0 {name=CP11 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3050 1590 0 1 {name=l934 lab=N2}
C {devices/parax_cap.sym} 3250 1600 0 0 {name=CP12 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 3250 1590 0 1 {name=l935 lab=VSC}
T {isolated p-well of MF, 14 x 13 um} 3360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 3300 -250 0 0 {name=DPW model=model__parasitic__diode_pw2dn area=182 perim=54 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -220 0 1 {name=l936 lab=PRE}
C {devices/lab_pin.sym} 3300 -280 0 1 {name=l937 lab=VDD}
T {deep n-well under it, 19 x 18 um} 3360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 3300 -100 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=342 perim=74 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -70 0 1 {name=l938 lab=VSS}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l939 lab=VDD}
