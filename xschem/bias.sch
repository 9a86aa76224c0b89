v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -720 -225 0 0 {name=p1 lab=EN}
C {devices/opin.sym} 520 -200 1 0 {name=p2 lab=IPRE}
C {devices/opin.sym} 670 -200 1 0 {name=p3 lab=IRST}
C {devices/opin.sym} 820 -200 1 0 {name=p4 lab=IS2D}
C {devices/opin.sym} 970 -200 1 0 {name=p5 lab=IINT}
C {devices/iopin.sym} -720 -450 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -720 -410 0 1 {name=p7 lab=VSS}
T {enable} -700 -540 0 0 0.4 0.4 {}
N -720 -225 -660 -225 {lab=EN}
N -660 -300 -660 -225 {lab=EN}
N -660 -225 -660 -150 {lab=EN}
N -660 -300 -620 -300 {lab=EN}
N -660 -150 -620 -150 {lab=EN}
T {EN inverter} -575 -345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -580 -330 -580 -300 {lab=VDD}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l1 lab=VDD}
T {EN inverter} -575 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -150 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -580 -150 -580 -120 {lab=VSS}
C {devices/lab_pin.sym} -580 -120 0 1 {name=l2 lab=VSS}
N -580 -270 -580 -225 {lab=ENB}
N -580 -225 -580 -180 {lab=ENB}
N -580 -225 -500 -225 {lab=ENB}
C {devices/lab_pin.sym} -500 -225 0 1 {name=l3 lab=ENB}
N -500 -225 -420 -225 {lab=ENB}
N -420 -225 -420 -300 {lab=ENB}
N -420 -300 -370 -300 {lab=ENB}
T {start-up} -400 -540 0 0 0.4 0.4 {}
T {weak pull-up, under 1 uA} -325 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -350 -300 0 0 {name=MSU2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -330 -330 -330 -300 {lab=VDD}
C {devices/lab_pin.sym} -330 -330 0 1 {name=l5 lab=VDD}
N -330 -270 -330 -200 {lab=SU}
N -330 -200 -330 -130 {lab=SU}
N -330 -200 -260 -200 {lab=SU}
N -260 -200 -180 -200 {lab=SU}
N -180 -200 -180 -130 {lab=SU}
C {devices/lab_wire.sym} -220 -200 0 0 {name=l6 lab=SU}
T {copies MN1, holds SU low once running} -360 -50 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -100 0 0 {name=MSU3 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -370 -100 0 0 {name=l7 lab=VN}
N -330 -100 -330 -70 {lab=VSS}
C {devices/lab_pin.sym} -330 -70 0 1 {name=l8 lab=VSS}
T {EN low, start-up off} -175 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MSU4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l9 lab=ENB}
N -180 -100 -180 -70 {lab=VSS}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l10 lab=VSS}
T {kicks VP down from the zero state,
weak to limit overshoot} 365 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -150 0 0 {name=MSU1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l11 lab=SU}
N 360 -150 360 -120 {lab=VSS}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l12 lab=VSS}
T {beta multiplier} -40 -540 0 0 0.4 0.4 {}
T {EN low, PMOS gates to VDD} 125 -495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=MOFFP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l13 lab=EN}
N 120 -480 120 -450 {lab=VDD}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l14 lab=VDD}
N 120 -420 120 -300 {lab=VP}
T {long L for supply rejection} -25 -350 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=MP1 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 -330 -20 -300 {lab=VDD}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l15 lab=VDD}
T {PMOS diode, 10 uA} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP2 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -330 220 -300 {lab=VDD}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l16 lab=VDD}
N 20 -300 100 -300 {lab=VP}
N 100 -300 120 -300 {lab=VP}
N 120 -300 180 -300 {lab=VP}
N 100 -300 100 -240 {lab=VP}
N 100 -240 220 -240 {lab=VP}
N 220 -270 220 -240 {lab=VP}
N 220 -240 220 -130 {lab=VP}
N 220 -240 300 -240 {lab=VP}
N 300 -240 360 -240 {lab=VP}
N 360 -240 360 -180 {lab=VP}
N 360 -240 420 -240 {lab=VP}
N 420 -240 420 -360 {lab=VP}
N 420 -360 910 -360 {lab=VP}
C {devices/lab_wire.sym} 160 -240 0 0 {name=l17 lab=VP}
N -20 -270 -20 -200 {lab=VN}
N -20 -200 -20 -130 {lab=VN}
N -20 -200 60 -200 {lab=VN}
N 60 -200 100 -200 {lab=VN}
N 100 -200 100 -100 {lab=VN}
N 20 -100 100 -100 {lab=VN}
N 100 -100 120 -100 {lab=VN}
N 120 -100 180 -100 {lab=VN}
N 120 -100 120 20 {lab=VN}
C {devices/lab_wire.sym} 20 -200 0 0 {name=l18 lab=VN}
T {unit device} -25 -50 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 1 {name=MN1 W=16 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 -100 -20 -70 {lab=VSS}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l19 lab=VSS}
T {K = 4} 225 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2 W=16 L=4 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l20 lab=VSS}
N 220 -70 220 -40 {lab=RS}
N 220 -40 220 -10 {lab=RS}
N 220 -40 280 -40 {lab=RS}
C {devices/lab_wire.sym} 250 -40 0 0 {name=l21 lab=RS}
T {6.9 kOhm, sets 10 uA} 240 65 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 20 0 0 {name=RS W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 20 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 220 50 0 1 {name=l23 lab=VSS}
T {EN low, NMOS gates to VSS} 95 90 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MOFFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 50 0 0 {name=l24 lab=ENB}
N 120 50 120 80 {lab=VSS}
C {devices/lab_pin.sym} 120 80 0 1 {name=l25 lab=VSS}
T {outputs} 480 -540 0 0 0.4 0.4 {}
T {10 uA to preamp} 480 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MO1 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 460 -360 460 -300 {lab=VP}
N 460 -300 480 -300 {lab=VP}
N 520 -330 520 -300 {lab=VDD}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l27 lab=VDD}
N 520 -270 520 -200 {lab=IPRE}
T {10 uA to reset amp} 630 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -300 0 0 {name=MO2 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 610 -360 610 -300 {lab=VP}
N 610 -300 630 -300 {lab=VP}
N 670 -330 670 -300 {lab=VDD}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l29 lab=VDD}
N 670 -270 670 -200 {lab=IRST}
T {10 uA to S2D} 780 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MO3 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 760 -360 760 -300 {lab=VP}
N 760 -300 780 -300 {lab=VP}
N 820 -330 820 -300 {lab=VDD}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l31 lab=VDD}
N 820 -270 820 -200 {lab=IS2D}
T {10 uA to integrator} 930 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -300 0 0 {name=MO4 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 910 -360 910 -300 {lab=VP}
N 910 -300 930 -300 {lab=VP}
N 970 -330 970 -300 {lab=VDD}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l33 lab=VDD}
N 970 -270 970 -200 {lab=IINT}
T {wire loads} 480 0 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 300 -230 0 0 {name=C1 gnd=VSS value=10f m=1}
C {devices/parax_cap.sym} 60 -190 0 0 {name=C2 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} -260 -190 0 0 {name=C3 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 280 -30 0 0 {name=C4 gnd=VSS value=2f m=1}
