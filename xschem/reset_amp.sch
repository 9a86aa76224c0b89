v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} 680 -250 0 1 {name=p2 lab=VRST}
C {devices/opin.sym} 1150 -200 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} 60 325 0 0 {name=p4 lab=RST}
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
T {10 uA mirror} -255 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 300 -280 330 {lab=VSS}
C {devices/lab_pin.sym} -280 330 0 1 {name=l2 lab=VSS}
N -280 180 -280 270 {lab=NB1}
C {devices/lab_wire.sym} -280 230 0 1 {name=l3 lab=NB1}
T {opens the bias outside reset} -255 95 0 0 0.2 0.2 {}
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
N -350 -150 -350 -520 {lab=BPA}
N -350 -520 640 -520 {lab=BPA}
N 40 -520 40 -450 {lab=BPA}
N 40 -450 80 -450 {lab=BPA}
N 640 -520 640 -450 {lab=BPA}
N 640 -450 600 -450 {lab=BPA}
N -130 -120 -130 0 {lab=BPA}
C {devices/lab_wire.sym} -240 0 0 0 {name=l7 lab=BPA}
T {pulls the tail gate
up outside reset} -110 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -150 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -170 -150 0 0 {name=l8 lab=RSTI}
N -130 -180 -130 -150 {lab=VDD}
C {devices/lab_pin.sym} -130 -180 0 1 {name=l9 lab=VDD}
T {degenerated input pair} 100 -650 0 0 0.4 0.4 {}
T {split tail, 10 uA, bounds the drive into IN} 125 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=MTA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 -480 120 -450 {lab=VDD}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l11 lab=VDD}
T {split tail, 10 uA} 555 -500 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -450 0 1 {name=MTB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 560 -480 560 -450 {lab=VDD}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l13 lab=VDD}
N 120 -420 120 -400 {lab=SA}
N 120 -400 120 -280 {lab=SA}
N 120 -400 340 -400 {lab=SA}
N 340 -400 340 -380 {lab=SA}
C {devices/lab_wire.sym} 230 -400 0 0 {name=l14 lab=SA}
N 560 -420 560 -300 {lab=SB}
N 560 -300 560 -280 {lab=SB}
N 340 -320 340 -300 {lab=SB}
N 340 -300 560 -300 {lab=SB}
C {devices/lab_wire.sym} 450 -300 0 0 {name=l15 lab=SB}
T {10 k between
the sources,
gm near 80 uS} 350 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -350 0 0 {name=RD W=0.69 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l16 lab=VDD}
N 0 -250 80 -250 {lab=PRE}
T {senses PRE,
wide for tail headroom} 75 -310 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=MA W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l17 lab=VDD}
N 600 -250 680 -250 {lab=VRST}
T {senses VRST} 620 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -250 0 1 {name=MB W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l18 lab=VDD}
N 120 -220 120 -120 {lab=DA}
N 120 -120 120 -80 {lab=DA}
N 120 -80 120 -30 {lab=DA}
N 120 -120 170 -120 {lab=DA}
N 170 -120 220 -120 {lab=DA}
N 80 0 60 0 {lab=DA}
N 60 0 60 -80 {lab=DA}
N 60 -80 120 -80 {lab=DA}
C {devices/lab_wire.sym} 120 -170 0 0 {name=l19 lab=DA}
N 560 -220 560 -120 {lab=DB}
N 560 -120 560 -80 {lab=DB}
N 560 -80 560 -30 {lab=DB}
N 510 -120 560 -120 {lab=DB}
N 460 -120 510 -120 {lab=DB}
N 600 0 620 0 {lab=DB}
N 620 0 620 -80 {lab=DB}
N 620 -80 560 -80 {lab=DB}
C {devices/lab_wire.sym} 560 -170 0 1 {name=l20 lab=DB}
T {load diode} -40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNA W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 0 120 30 {lab=VSS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l21 lab=VSS}
T {load diode} 635 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 1 {name=MNB W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 560 0 560 30 {lab=VSS}
C {devices/lab_pin.sym} 560 30 0 0 {name=l22 lab=VSS}
T {holds
MNO off} 230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -90 0 0 {name=MKA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l23 lab=RSTB}
N 220 -90 220 -60 {lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l24 lab=VSS}
T {holds
MNC off} 450 -160 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -90 0 1 {name=MKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l25 lab=RSTB}
N 460 -90 460 -60 {lab=VSS}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l26 lab=VSS}
T {output mirrors} 700 -650 0 0 0.4 0.4 {}
T {mirror diode,
regular Vt} 775 -520 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 1 {name=MPC W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 780 -480 780 -450 {lab=VDD}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l27 lab=VDD}
T {output source, regular Vt
for low leakage} 1025 -520 0 0 0.2 0.2 {}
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
N 880 -270 880 -250 {lab=G3}
N 880 -250 780 -250 {lab=G3}
C {devices/lab_wire.sym} 780 -150 0 0 {name=l29 lab=G3}
T {holds
MPO off} 890 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -300 0 0 {name=MKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l30 lab=RSTI}
N 880 -330 880 -300 {lab=VDD}
C {devices/lab_pin.sym} 880 -330 0 1 {name=l31 lab=VDD}
N 1020 -420 1020 -200 {lab=IN}
N 1020 -200 1020 -30 {lab=IN}
N 1020 -200 1100 -200 {lab=IN}
N 1100 -200 1150 -200 {lab=IN}
T {drives the pmos mirror} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MNC W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 0 740 0 {lab=DB}
N 780 0 780 30 {lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l33 lab=VSS}
T {output sink,
long for low leakage} 1065 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 1 {name=MNO W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 0 60 80 {lab=DA}
N 60 80 1100 80 {lab=DA}
N 1100 80 1100 0 {lab=DA}
N 1100 0 1060 0 {lab=DA}
N 1020 0 1020 30 {lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 lab=VSS}
T {reset buffer} 60 150 0 0 0.4 0.4 {}
N 60 325 140 325 {lab=RST}
N 140 250 140 325 {lab=RST}
N 140 325 140 400 {lab=RST}
N 140 250 180 250 {lab=RST}
N 140 400 180 400 {lab=RST}
T {RSTB} 230 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 220 220 250 {lab=VDD}
C {devices/lab_pin.sym} 220 220 0 1 {name=l36 lab=VDD}
T {RSTB} 230 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 400 220 430 {lab=VSS}
C {devices/lab_pin.sym} 220 430 0 1 {name=l37 lab=VSS}
N 220 280 220 325 {lab=RSTB}
N 220 325 220 370 {lab=RSTB}
N 220 325 340 325 {lab=RSTB}
N 340 250 340 325 {lab=RSTB}
N 340 325 340 400 {lab=RSTB}
N 340 250 380 250 {lab=RSTB}
N 340 400 380 400 {lab=RSTB}
C {devices/lab_wire.sym} 280 325 0 0 {name=l38 lab=RSTB}
T {RSTI} 430 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 220 420 250 {lab=VDD}
C {devices/lab_pin.sym} 420 220 0 1 {name=l39 lab=VDD}
T {RSTI} 430 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 400 420 430 {lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l40 lab=VSS}
N 420 280 420 325 {lab=RSTI}
N 420 325 420 370 {lab=RSTI}
N 420 325 520 325 {lab=RSTI}
C {devices/lab_pin.sym} 520 325 0 1 {name=l41 lab=RSTI}
T {wire loads} 700 300 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 -190 0 0 {name=CP0 gnd=VSS value=5f m=1}
N 120 -190 160 -190 {lab=DA}
C {devices/parax_cap.sym} 160 -180 0 0 {name=CP1 gnd=VSS value=2f m=1}
N 500 -190 560 -190 {lab=DB}
C {devices/parax_cap.sym} 500 -180 0 0 {name=CP2 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 850 -370 0 0 {name=CP3 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} -200 10 0 0 {name=CP4 gnd=VSS value=2f m=1}
