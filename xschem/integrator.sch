v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/draw_integrator.py from its device table; edit the table, not this file} -1600 -850 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1600 -700 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} -1600 -660 0 0 {name=p2 lab=INV}
C {devices/ipin.sym} -1600 -620 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -1600 -580 0 0 {name=p4 lab=PHIR}
C {devices/ipin.sym} -1600 -540 0 0 {name=p5 lab=PHIS}
C {devices/ipin.sym} -1600 -500 0 0 {name=p6 lab=CLR}
C {devices/opin.sym} 2400 -460 0 1 {name=p7 lab=OUTP}
C {devices/opin.sym} 2400 -420 0 1 {name=p8 lab=OUTN}
C {devices/ipin.sym} -1600 -380 0 0 {name=p9 lab=IBIAS}
C {devices/iopin.sym} -1600 -340 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -1600 -300 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -300 0 0 {name=MD1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 -270 0 1 {name=l1 lab=PHIRB}
C {devices/lab_pin.sym} -1320 -300 0 0 {name=l2 lab=PHIR}
C {devices/lab_pin.sym} -1280 -330 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -1280 -300 0 1 {name=l4 lab=VDD}
T {window driver, matched} -1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -200 0 0 {name=MD1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 -230 0 1 {name=l5 lab=PHIRB}
C {devices/lab_pin.sym} -1320 -200 0 0 {name=l6 lab=PHIR}
C {devices/lab_pin.sym} -1280 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -1280 -200 0 1 {name=l8 lab=VSS}
T {min inverter} -1260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -300 0 0 {name=MD2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 -270 0 1 {name=l9 lab=PHIRD}
C {devices/lab_pin.sym} -1120 -300 0 0 {name=l10 lab=PHIRB}
C {devices/lab_pin.sym} -1080 -330 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -1080 -300 0 1 {name=l12 lab=VDD}
T {window driver, matched} -1060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=MD2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 -230 0 1 {name=l13 lab=PHIRD}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l14 lab=PHIRB}
C {devices/lab_pin.sym} -1080 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -1080 -200 0 1 {name=l16 lab=VSS}
T {min inverter} -1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -80 0 0 {name=MD3P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 -50 0 1 {name=l17 lab=PHISB}
C {devices/lab_pin.sym} -1320 -80 0 0 {name=l18 lab=PHIS}
C {devices/lab_pin.sym} -1280 -110 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -1280 -80 0 1 {name=l20 lab=VDD}
T {window driver, matched} -1260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 20 0 0 {name=MD3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 -10 0 1 {name=l21 lab=PHISB}
C {devices/lab_pin.sym} -1320 20 0 0 {name=l22 lab=PHIS}
C {devices/lab_pin.sym} -1280 50 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -1280 20 0 1 {name=l24 lab=VSS}
T {min inverter} -1260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -80 0 0 {name=MD4P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 -50 0 1 {name=l25 lab=PHISD}
C {devices/lab_pin.sym} -1120 -80 0 0 {name=l26 lab=PHISB}
C {devices/lab_pin.sym} -1080 -110 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -1080 -80 0 1 {name=l28 lab=VDD}
T {window driver, matched} -1060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 20 0 0 {name=MD4N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 -10 0 1 {name=l29 lab=PHISD}
C {devices/lab_pin.sym} -1120 20 0 0 {name=l30 lab=PHISB}
C {devices/lab_pin.sym} -1080 50 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -1080 20 0 1 {name=l32 lab=VSS}
T {min inverter} -1060 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 140 0 0 {name=MD5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 170 0 1 {name=l33 lab=CLRB}
C {devices/lab_pin.sym} -1320 140 0 0 {name=l34 lab=CLR}
C {devices/lab_pin.sym} -1280 110 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -1280 140 0 1 {name=l36 lab=VDD}
T {clear driver} -1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 240 0 0 {name=MD5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 210 0 1 {name=l37 lab=CLRB}
C {devices/lab_pin.sym} -1320 240 0 0 {name=l38 lab=CLR}
C {devices/lab_pin.sym} -1280 270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -1280 240 0 1 {name=l40 lab=VSS}
T {min inverter} -1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 140 0 0 {name=MD6P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 170 0 1 {name=l41 lab=CLRD}
C {devices/lab_pin.sym} -1120 140 0 0 {name=l42 lab=CLRB}
C {devices/lab_pin.sym} -1080 110 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} -1080 140 0 1 {name=l44 lab=VDD}
T {clear driver} -1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 240 0 0 {name=MD6N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1080 210 0 1 {name=l45 lab=CLRD}
C {devices/lab_pin.sym} -1120 240 0 0 {name=l46 lab=CLRB}
C {devices/lab_pin.sym} -1080 270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -1080 240 0 1 {name=l48 lab=VSS}
T {min inverter} -1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -700 -500 0 0 {name=RA W=1 L=113.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -530 0 1 {name=l49 lab=PRE}
C {devices/lab_pin.sym} -700 -470 0 1 {name=l50 lab=RA}
C {devices/lab_pin.sym} -720 -500 0 0 {name=l51 lab=VSS}
T {Ra, 40k with switch and OTA 1/gm} -680 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -700 -250 0 0 {name=RB W=1 L=113.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -280 0 1 {name=l52 lab=INV}
C {devices/lab_pin.sym} -700 -220 0 1 {name=l53 lab=RB}
C {devices/lab_pin.sym} -720 -250 0 0 {name=l54 lab=VSS}
T {Rb, 40k with switch and OTA 1/gm} -680 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -560 0 0 {name=MSAP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -590 0 1 {name=l55 lab=RA}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l56 lab=PHIRD}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l57 lab=SUMP}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l58 lab=VSS}
T {steer, about 0.4k} -460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -440 0 0 {name=MSAN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l59 lab=RA}
C {devices/lab_pin.sym} -520 -440 0 0 {name=l60 lab=PHISD}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l61 lab=SUMN}
C {devices/lab_pin.sym} -480 -440 0 1 {name=l62 lab=VSS}
T {steer, crossed} -460 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -320 0 0 {name=MSBN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l63 lab=RB}
C {devices/lab_pin.sym} -520 -320 0 0 {name=l64 lab=PHIRD}
C {devices/lab_pin.sym} -480 -290 0 1 {name=l65 lab=SUMN}
C {devices/lab_pin.sym} -480 -320 0 1 {name=l66 lab=VSS}
T {steer} -460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MSBP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l67 lab=RB}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l68 lab=PHISD}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l69 lab=SUMP}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l70 lab=VSS}
T {steer, crossed} -460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 0 0 {name=MPA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l71 lab=RA}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l72 lab=PHIRB}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l73 lab=PA}
C {devices/lab_pin.sym} -280 -560 0 1 {name=l74 lab=VSS}
T {park} -260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -440 0 0 {name=MPA2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l75 lab=PA}
C {devices/lab_pin.sym} -320 -440 0 0 {name=l76 lab=PHISB}
C {devices/lab_pin.sym} -280 -410 0 1 {name=l77 lab=VREF}
C {devices/lab_pin.sym} -280 -440 0 1 {name=l78 lab=VSS}
T {park} -260 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -320 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l79 lab=RB}
C {devices/lab_pin.sym} -320 -320 0 0 {name=l80 lab=PHIRB}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l81 lab=PB}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l82 lab=VSS}
T {park} -260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l83 lab=PB}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l84 lab=PHISB}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l85 lab=VREF}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l86 lab=VSS}
T {park} -260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MCP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l87 lab=SUMP}
C {devices/lab_pin.sym} -520 0 0 0 {name=l88 lab=CLRD}
C {devices/lab_pin.sym} -480 30 0 1 {name=l89 lab=VREF}
C {devices/lab_pin.sym} -480 0 0 1 {name=l90 lab=VSS}
T {clear, about 0.15k} -460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MCN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l91 lab=SUMN}
C {devices/lab_pin.sym} -320 0 0 0 {name=l92 lab=CLRD}
C {devices/lab_pin.sym} -280 30 0 1 {name=l93 lab=VREF}
C {devices/lab_pin.sym} -280 0 0 1 {name=l94 lab=VSS}
T {clear} -260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -560 0 0 {name=MCON W=20 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l95 lab=OUTP}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l96 lab=CLRD}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l98 lab=VSS}
T {output short, lvt for mid-rail} 1940 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -420 0 0 {name=MCOP W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l100 lab=CLRB}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l101 lab=OUTP}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l102 lab=VDD}
T {output short, lvt for mid-rail} 1940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -560 0 0 {name=CIP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -590 0 1 {name=l103 lab=SUMP}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l104 lab=OUTP}
T {Cint 1 pF} 1720 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -420 0 0 {name=CIN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -450 0 1 {name=l105 lab=SUMN}
C {devices/lab_pin.sym} 1700 -390 0 1 {name=l106 lab=OUTN}
T {Cint 1 pF} 1720 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -420 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l107 lab=OUTP}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l108 lab=OUTN}
T {loop compensation, 0.3 pF} 2120 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MTAIL W=2.5 L=2 nf=1 mult=80 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l109 lab=TAIL}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l110 lab=VBP}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l112 lab=VDD}
T {tail, 200 uA} 340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -450 0 0 {name=MIP W=100 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l113 lab=FP}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l114 lab=SUMP}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l115 lab=TAIL}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l116 lab=TAIL}
T {input pair, 100 uA, 0.94 mS} 240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MIN W=100 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l117 lab=FN}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l118 lab=SUMN}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l119 lab=TAIL}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l120 lab=TAIL}
T {input pair} 440 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=MSP W=48 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l121 lab=PXP}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l122 lab=VBPS}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l124 lab=VDD}
T {top source, 84 uA with sense} 840 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=MSN W=48 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l125 lab=PXN}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l126 lab=VBPS}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l128 lab=VDD}
T {top source, 84 uA with sense} 1040 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MCPP W=32 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l129 lab=OUTP}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l130 lab=VBPC}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l131 lab=PXP}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l132 lab=VDD}
T {p cascode, 50 uA} 840 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MCPN W=32 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l133 lab=OUTN}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l134 lab=VBPC}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l135 lab=PXN}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l136 lab=VDD}
T {p cascode, 50 uA} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=MCNP W=16 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l137 lab=OUTP}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l138 lab=VBNC}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l139 lab=FP}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l140 lab=VSS}
T {n cascode, 50 uA} 840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MCNN W=16 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l141 lab=OUTN}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l142 lab=VBNC}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l143 lab=FN}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l144 lab=VSS}
T {n cascode, 50 uA} 1040 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MKP W=48 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l145 lab=FP}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l146 lab=VBNS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l148 lab=VSS}
T {folding sink, 190 uA} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MKN W=48 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l149 lab=FN}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l150 lab=VBNS}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l152 lab=VSS}
T {folding sink, 190 uA} 1040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -650 0 0 {name=RGP W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -680 0 1 {name=l153 lab=OUTP}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l154 lab=CMP}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l155 lab=VSS}
T {gate stopper, loop-break point} 1320 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -650 0 0 {name=RGN W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -680 0 1 {name=l156 lab=OUTN}
C {devices/lab_pin.sym} 1500 -620 0 1 {name=l157 lab=CMN}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l158 lab=VSS}
T {gate stopper, loop-break point} 1520 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -450 0 0 {name=MNSP1 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l159 lab=PXP}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l160 lab=CMP}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l161 lab=SNP}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l162 lab=VSS}
T {cm sense, half to each side} 1340 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -330 0 0 {name=MNSP2 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l163 lab=PXN}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l164 lab=CMP}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l165 lab=SNP}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l166 lab=VSS}
T {cm sense} 1340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -450 0 0 {name=MNSN1 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l167 lab=PXP}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l168 lab=CMN}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l169 lab=SNN}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l170 lab=VSS}
T {cm sense} 1540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -330 0 0 {name=MNSN2 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l171 lab=PXN}
C {devices/lab_pin.sym} 1480 -330 0 0 {name=l172 lab=CMN}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l173 lab=SNN}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l174 lab=VSS}
T {cm sense} 1540 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=RSNP W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l175 lab=SNP}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l177 lab=VSS}
T {7k, linear over the swing} 1320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RSNN W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l178 lab=SNN}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l180 lab=VSS}
T {7k, linear over the swing} 1520 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RSPP W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l182 lab=SPP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l183 lab=VSS}
T {7k, linear over the swing} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RSPN W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l185 lab=SPN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l186 lab=VSS}
T {7k, linear over the swing} 1520 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 150 0 0 {name=MPSP1 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l187 lab=FP}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l188 lab=CMP}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l189 lab=SPP}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l190 lab=SPP}
T {cm sense for low outputs} 1340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 270 0 0 {name=MPSP2 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l191 lab=FN}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l192 lab=CMP}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l193 lab=SPP}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l194 lab=SPP}
T {cm sense} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=MPSN1 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l195 lab=FP}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l196 lab=CMN}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l197 lab=SPN}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l198 lab=SPN}
T {cm sense} 1540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 270 0 0 {name=MPSN2 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l199 lab=FN}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l200 lab=CMN}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l201 lab=SPN}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l202 lab=SPN}
T {cm sense} 1540 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 700 0 0 {name=MB0 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 670 0 1 {name=l203 lab=IBIAS}
C {devices/lab_pin.sym} -120 700 0 0 {name=l204 lab=IBIAS}
C {devices/lab_pin.sym} -80 730 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} -80 700 0 1 {name=l206 lab=VSS}
T {input diode, 10 uA} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MB1 W=2 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 670 0 1 {name=l207 lab=VBP}
C {devices/lab_pin.sym} 80 700 0 0 {name=l208 lab=IBIAS}
C {devices/lab_pin.sym} 120 730 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 120 700 0 1 {name=l210 lab=VSS}
T {25 uA} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MB2 W=2 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 670 0 1 {name=l211 lab=VBPS}
C {devices/lab_pin.sym} 280 700 0 0 {name=l212 lab=IBIAS}
C {devices/lab_pin.sym} 320 730 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 320 700 0 1 {name=l214 lab=VSS}
T {12.5 uA, a quarter of I_out} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MB3 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 670 0 1 {name=l215 lab=VBPC}
C {devices/lab_pin.sym} 480 700 0 0 {name=l216 lab=IBIAS}
C {devices/lab_pin.sym} 520 730 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 520 700 0 1 {name=l218 lab=VSS}
T {10 uA} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MB4 W=2.5 L=2 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 530 0 1 {name=l219 lab=VBP}
C {devices/lab_pin.sym} 80 500 0 0 {name=l220 lab=VBP}
C {devices/lab_pin.sym} 120 470 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 120 500 0 1 {name=l222 lab=VDD}
T {tail diode} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MB5 W=2.5 L=2 nf=1 mult=15 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 530 0 1 {name=l223 lab=VBNS}
C {devices/lab_pin.sym} 280 500 0 0 {name=l224 lab=VBP}
C {devices/lab_pin.sym} 320 470 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 320 500 0 1 {name=l226 lab=VDD}
T {sink feed, 37.5 uA} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MB6 W=2.5 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 530 0 1 {name=l227 lab=VBNC}
C {devices/lab_pin.sym} 480 500 0 0 {name=l228 lab=VBP}
C {devices/lab_pin.sym} 520 470 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 520 500 0 1 {name=l230 lab=VDD}
T {10 uA} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=MB7 W=16 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 820 0 1 {name=l231 lab=VBNS}
C {devices/lab_pin.sym} 680 850 0 0 {name=l232 lab=VBNC}
C {devices/lab_pin.sym} 720 880 0 1 {name=l233 lab=FR}
C {devices/lab_pin.sym} 720 850 0 1 {name=l234 lab=VSS}
T {cascode replica} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MB8 W=48 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 970 0 1 {name=l235 lab=FR}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l236 lab=VBNS}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l238 lab=VSS}
T {sink replica, 1/4} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MB9 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 820 0 1 {name=l239 lab=VBNC}
C {devices/lab_pin.sym} 880 850 0 0 {name=l240 lab=VBNC}
C {devices/lab_pin.sym} 920 880 0 1 {name=l241 lab=NCB}
C {devices/lab_pin.sym} 920 850 0 1 {name=l242 lab=VSS}
T {sets folding node} 940 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=RB9 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 970 0 1 {name=l243 lab=NCB}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l245 lab=VSS}
T {folding node near 0.23 V} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 350 0 0 {name=MB10 W=48 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 380 0 1 {name=l246 lab=PR}
C {devices/lab_pin.sym} 680 350 0 0 {name=l247 lab=VBPS}
C {devices/lab_pin.sym} 720 320 0 1 {name=l248 lab=VDD}
C {devices/lab_pin.sym} 720 350 0 1 {name=l249 lab=VDD}
T {source replica, 1/4} 740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MB11 W=32 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 530 0 1 {name=l250 lab=VBPS}
C {devices/lab_pin.sym} 680 500 0 0 {name=l251 lab=VBPC}
C {devices/lab_pin.sym} 720 470 0 1 {name=l252 lab=PR}
C {devices/lab_pin.sym} 720 500 0 1 {name=l253 lab=VDD}
T {cascode replica} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 350 0 0 {name=RB12 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 320 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 900 380 0 1 {name=l255 lab=PCB}
C {devices/lab_pin.sym} 880 350 0 0 {name=l256 lab=VSS}
T {source drains 0.2 V below VDD} 920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MB12 W=32 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 530 0 1 {name=l257 lab=VBPC}
C {devices/lab_pin.sym} 880 500 0 0 {name=l258 lab=VBPC}
C {devices/lab_pin.sym} 920 470 0 1 {name=l259 lab=PCB}
C {devices/lab_pin.sym} 920 500 0 1 {name=l260 lab=VDD}
T {sets source drain voltage} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 350 0 0 {name=RD1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l262 lab=VCM}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l263 lab=VSS}
T {VDD/2} 1120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 550 0 0 {name=RD2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l264 lab=VCM}
C {devices/lab_pin.sym} 1100 580 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l266 lab=VSS}
T {VDD/2} 1120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 350 0 0 {name=MB13 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l267 lab=VBPS}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l268 lab=VCM}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l269 lab=RNR}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l270 lab=VSS}
T {sense replica, 1/4} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=RB13 W=0.35 L=26.904 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l271 lab=RNR}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l272 lab=VSS}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l273 lab=VSS}
T {4x degeneration} 1720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 700 0 0 {name=RB14 W=0.35 L=26.904 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l275 lab=RPR}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l276 lab=VSS}
T {4x degeneration} 1720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 850 0 0 {name=MB14 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l277 lab=VBNS}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l278 lab=VCM}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l279 lab=RPR}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l280 lab=RPR}
T {sense replica, 1/4} 1740 800 0 0 0.2 0.2 {}
