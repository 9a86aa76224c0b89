v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} 600 -250 0 1 {name=p2 lab=VRST}
C {devices/opin.sym} 1150 -200 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -640 775 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -600 -550 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -510 0 1 {name=p7 lab=VSS}
T {bias, on only in reset} -600 -650 0 0 0.4 0.4 {}
N -600 200 -520 200 {lab=IBIAS}
N -520 200 -520 230 {lab=IBIAS}
N -520 230 -520 270 {lab=IBIAS}
N -520 230 -440 230 {lab=IBIAS}
N -440 230 -440 300 {lab=IBIAS}
N -480 300 -440 300 {lab=IBIAS}
N -440 300 -320 300 {lab=IBIAS}
T {bias diode, 10 uA} -640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 1 {name=MB0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -520 300 -520 330 {lab=VSS}
C {devices/lab_pin.sym} -520 330 0 0 {name=l1 lab=VSS}
T {10 uA mirror} -260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 300 -280 330 {lab=VSS}
C {devices/lab_pin.sym} -280 330 0 1 {name=l2 lab=VSS}
N -280 180 -280 270 {lab=NB1}
C {devices/lab_wire.sym} -280 230 0 1 {name=l3 lab=NB1}
T {opens the bias outside reset} -260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 150 0 0 {name=l4 lab=RSTI}
C {devices/lab_pin.sym} -280 150 0 1 {name=l5 lab=VSS}
T {pmos bias diode} -260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -150 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 -180 -280 -150 {lab=VDD}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l6 lab=VDD}
N -280 -120 -280 -60 {lab=BPA}
N -280 -60 -280 0 {lab=BPA}
N -280 0 -280 120 {lab=BPA}
N -320 -150 -350 -150 {lab=BPA}
N -350 -150 -350 -60 {lab=BPA}
N -350 -60 -280 -60 {lab=BPA}
N -280 0 -200 0 {lab=BPA}
N -200 0 -130 0 {lab=BPA}
N -130 -120 -130 0 {lab=BPA}
C {devices/lab_wire.sym} -240 0 0 0 {name=l7 lab=BPA}
T {pulls the tail gate up outside reset} -110 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -150 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -170 -150 0 0 {name=l8 lab=RSTI}
N -130 -180 -130 -150 {lab=VDD}
C {devices/lab_pin.sym} -130 -180 0 1 {name=l9 lab=VDD}
T {degenerated input pair} 100 -650 0 0 0.4 0.4 {}
T {split tail, 20 uA} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=MTA W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l10 lab=BPA}
N 120 -480 120 -450 {lab=VDD}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l11 lab=VDD}
T {split tail, 20 uA} 440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -450 0 1 {name=MTB W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l12 lab=BPA}
N 480 -480 480 -450 {lab=VDD}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l13 lab=VDD}
N 120 -420 120 -400 {lab=SA}
N 120 -400 120 -280 {lab=SA}
N 120 -400 300 -400 {lab=SA}
N 300 -400 300 -380 {lab=SA}
C {devices/lab_wire.sym} 200 -400 0 0 {name=l14 lab=SA}
N 480 -420 480 -300 {lab=SB}
N 480 -300 480 -280 {lab=SB}
N 300 -320 300 -300 {lab=SB}
N 300 -300 480 -300 {lab=SB}
C {devices/lab_wire.sym} 400 -300 0 0 {name=l15 lab=SB}
T {10 k between the sources, gm near 100 uS} 320 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -350 0 0 {name=RD W=0.69 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l16 lab=VDD}
N 0 -250 80 -250 {lab=PRE}
T {senses PRE, wide for tail headroom} -110 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=MA W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l17 lab=VDD}
N 520 -250 600 -250 {lab=VRST}
T {senses VRST} 540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 1 {name=MB W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l18 lab=VDD}
N 120 -220 120 -120 {lab=DA}
N 120 -120 120 -80 {lab=DA}
N 120 -80 120 -30 {lab=DA}
N 120 -120 170 -120 {lab=DA}
N 170 -120 220 -120 {lab=DA}
N 80 0 60 0 {lab=DA}
N 60 0 60 -80 {lab=DA}
N 60 -80 120 -80 {lab=DA}
C {devices/lab_wire.sym} 120 -170 0 0 {name=l19 lab=DA}
N 480 -220 480 -120 {lab=DB}
N 480 -120 480 -80 {lab=DB}
N 480 -80 480 -30 {lab=DB}
N 430 -120 480 -120 {lab=DB}
N 380 -120 430 -120 {lab=DB}
N 520 0 540 0 {lab=DB}
N 540 0 540 -80 {lab=DB}
N 540 -80 480 -80 {lab=DB}
C {devices/lab_wire.sym} 480 -170 0 1 {name=l20 lab=DB}
T {load diode} -40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNA W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 0 120 30 {lab=VSS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l21 lab=VSS}
T {load diode} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 1 {name=MNB W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 480 0 480 30 {lab=VSS}
C {devices/lab_pin.sym} 480 30 0 0 {name=l22 lab=VSS}
T {holds MNO off} 240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -90 0 0 {name=MKA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l23 lab=RSTB}
N 220 -90 220 -60 {lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l24 lab=VSS}
T {holds MNC off} 290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -90 0 1 {name=MKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l25 lab=RSTB}
N 380 -90 380 -60 {lab=VSS}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l26 lab=VSS}
T {output mirrors} 700 -650 0 0 0.4 0.4 {}
T {mirror diode, regular Vt} 620 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 1 {name=MPC W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 780 -480 780 -450 {lab=VDD}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l27 lab=VDD}
T {output source, regular Vt for low leakage} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MPO W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -480 1020 -450 {lab=VDD}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l28 lab=VDD}
N 820 -450 900 -450 {lab=G3}
N 900 -450 980 -450 {lab=G3}
N 900 -450 900 -380 {lab=G3}
N 900 -380 850 -380 {lab=G3}
N 850 -380 780 -380 {lab=G3}
N 780 -420 780 -380 {lab=G3}
N 780 -380 780 -250 {lab=G3}
N 780 -250 780 -30 {lab=G3}
N 640 -250 780 -250 {lab=G3}
N 640 -270 640 -250 {lab=G3}
C {devices/lab_wire.sym} 780 -150 0 0 {name=l29 lab=G3}
T {holds MPO off} 560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=MKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l30 lab=RSTI}
N 640 -330 640 -300 {lab=VDD}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l31 lab=VDD}
N 1020 -420 1020 -200 {lab=IN}
N 1020 -200 1020 -30 {lab=IN}
N 1020 -200 1100 -200 {lab=IN}
N 1100 -200 1150 -200 {lab=IN}
T {drives the pmos mirror} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MNC W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 0 0 0 {name=l32 lab=DB}
N 780 0 780 30 {lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l33 lab=VSS}
T {output sink, long for low leakage} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 1 {name=MNO W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l34 lab=DA}
N 1020 0 1020 30 {lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 lab=VSS}
T {reset buffer} -640 600 0 0 0.4 0.4 {}
N -640 775 -560 775 {lab=RST}
N -560 700 -560 775 {lab=RST}
N -560 775 -560 850 {lab=RST}
N -560 700 -520 700 {lab=RST}
N -560 850 -520 850 {lab=RST}
T {RSTB} -460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 700 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -480 670 -480 700 {lab=VDD}
C {devices/lab_pin.sym} -480 670 0 1 {name=l36 lab=VDD}
T {RSTB} -460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 850 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -480 850 -480 880 {lab=VSS}
C {devices/lab_pin.sym} -480 880 0 1 {name=l37 lab=VSS}
N -480 730 -480 775 {lab=RSTB}
N -480 775 -480 820 {lab=RSTB}
N -480 775 -360 775 {lab=RSTB}
N -360 700 -360 775 {lab=RSTB}
N -360 775 -360 850 {lab=RSTB}
N -360 700 -320 700 {lab=RSTB}
N -360 850 -320 850 {lab=RSTB}
C {devices/lab_wire.sym} -420 775 0 0 {name=l38 lab=RSTB}
T {RSTI} -260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 670 -280 700 {lab=VDD}
C {devices/lab_pin.sym} -280 670 0 1 {name=l39 lab=VDD}
T {RSTI} -260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 850 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 850 -280 880 {lab=VSS}
C {devices/lab_pin.sym} -280 880 0 1 {name=l40 lab=VSS}
N -280 730 -280 775 {lab=RSTI}
N -280 775 -280 820 {lab=RSTI}
N -280 775 -180 775 {lab=RSTI}
C {devices/lab_pin.sym} -180 775 0 1 {name=l41 lab=RSTI}
T {wire loads} 700 300 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 -190 0 0 {name=CP0 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 170 -110 0 0 {name=CP1 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 430 -110 0 0 {name=CP2 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 850 -370 0 0 {name=CP3 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} -200 10 0 0 {name=CP4 gnd=VSS value=2f m=1}
