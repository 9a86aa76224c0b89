v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 3000 -820 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 3450 -400 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} -560 -200 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -560 1080 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -560 100 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -560 -300 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -560 -250 0 1 {name=p7 lab=VSS}
T {bias} -560 -500 0 0 0.4 0.4 {}
T {bias diode, 10 uA} -520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 1 {name=MB0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -560 100 -420 100 {lab=IBIAS}
N -420 100 -420 130 {lab=IBIAS}
N -420 130 -420 170 {lab=IBIAS}
N -420 130 -340 130 {lab=IBIAS}
N -340 130 -340 200 {lab=IBIAS}
N -380 200 -340 200 {lab=IBIAS}
N -340 200 -340 320 {lab=IBIAS}
N -340 200 -120 200 {lab=IBIAS}
N -420 200 -420 230 {lab=VSS}
C {devices/lab_pin.sym} -420 230 0 0 {name=l1 lab=VSS}
T {0.8 pF on IBIAS} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 320 0 0 {name=MD1 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -340 320 -260 320 {lab=IBIAS}
N -220 290 -220 320 {lab=VSS}
N -220 320 -220 350 {lab=VSS}
C {devices/lab_pin.sym} -220 350 0 1 {name=l2 lab=VSS}
T {10 uA into the pmos diode} -60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -80 200 -80 230 {lab=VSS}
C {devices/lab_pin.sym} -80 230 0 1 {name=l3 lab=VSS}
T {pmos bias diode} -60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -100 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -80 -130 -80 -100 {lab=VDD}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l4 lab=VDD}
N -120 -100 -150 -100 {lab=BPD}
N -150 -100 -150 -40 {lab=BPD}
N -150 -40 -80 -40 {lab=BPD}
N -80 -70 -80 -50 {lab=BPD}
N -80 -50 -80 -40 {lab=BPD}
N -80 -40 -80 170 {lab=BPD}
C {devices/lab_wire.sym} -80 60 0 0 {name=l5 lab=BPD}
N -80 -50 60 -50 {lab=BPD}
T {400 k, with MD3 a 40 kHz filter} 80 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 -20 0 0 {name=RF1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l6 lab=VDD}
N 60 -50 160 -50 {lab=BPD}
T {bypasses RF1 in reset, so BP starts fast} 180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -20 0 0 {name=MBY W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l7 lab=RSTB}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l8 lab=VDD}
N 160 -50 280 -50 {lab=BPD}
N 160 10 280 10 {lab=BP}
T {nfet half, which conducts at 1.62 V and -40 C} 300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -20 0 0 {name=MBYN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l250 lab=RSTI}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l251 lab=VSS}
N 60 10 160 10 {lab=BP}
N 60 10 60 100 {lab=BP}
N 60 100 180 100 {lab=BP}
C {devices/lab_wire.sym} 120 100 0 0 {name=l9 lab=BP}
T {10 pF on BP} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MD3 W=60 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 70 220 100 {lab=VDD}
N 220 100 220 130 {lab=VDD}
C {devices/lab_pin.sym} 220 70 0 1 {name=l10 lab=VDD}
T {10 uA into the cascode replica} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 lab=BP}
N 420 -130 420 -100 {lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l12 lab=VDD}
N 420 -70 420 -20 {lab=VCN}
N 420 -20 420 40 {lab=VCN}
N 420 40 420 70 {lab=VCN}
N 380 100 350 100 {lab=VCN}
N 350 100 350 40 {lab=VCN}
N 350 40 420 40 {lab=VCN}
N 420 -20 540 -20 {lab=VCN}
N 540 -20 540 100 {lab=VCN}
N 540 100 580 100 {lab=VCN}
C {devices/lab_wire.sym} 500 -20 0 0 {name=l13 lab=VCN}
T {cascode replica, same current density as MC1} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MB4 W=10 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 100 0 1 {name=l14 lab=VSS}
T {5 pF on VCN} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD2 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 70 620 100 {lab=VSS}
N 620 100 620 130 {lab=VSS}
C {devices/lab_pin.sym} 620 130 0 1 {name=l15 lab=VSS}
N 420 130 420 170 {lab=VFR}
C {devices/lab_wire.sym} 420 150 0 1 {name=l16 lab=VFR}
T {cascode replica base, 4 units, F near 0.52 V} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 200 0 0 {name=RB1A W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l17 lab=VSS}
N 420 230 420 270 {lab=VR1}
C {devices/lab_wire.sym} 420 250 0 1 {name=l18 lab=VR1}
T {replica unit} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RB1B W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 300 0 0 {name=l19 lab=VSS}
N 420 330 420 370 {lab=VR2}
C {devices/lab_wire.sym} 420 350 0 1 {name=l20 lab=VR2}
T {replica unit} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 400 0 0 {name=RB1C W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l21 lab=VSS}
N 420 430 420 470 {lab=VR3}
C {devices/lab_wire.sym} 420 450 0 1 {name=l22 lab=VR3}
T {replica unit} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 500 0 0 {name=RB1D W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 500 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 530 0 1 {name=l24 lab=VSS}
T {36 k, keeps 0.29 to 0.43 V across the mirror} 840 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -250 0 0 {name=RB2 W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l26 lab=VSS}
N 820 -220 820 -180 {lab=VPR}
C {devices/lab_wire.sym} 820 -200 0 1 {name=l27 lab=VPR}
T {pmos cascode replica, density of MP3} 840 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MB6 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 lab=VDD}
N 780 -150 760 -150 {lab=VCP}
N 760 -150 760 -90 {lab=VCP}
N 760 -90 820 -90 {lab=VCP}
N 820 -120 820 -90 {lab=VCP}
N 820 -90 820 -20 {lab=VCP}
N 820 -20 820 170 {lab=VCP}
N 820 -20 940 -20 {lab=VCP}
C {devices/lab_wire.sym} 820 80 0 1 {name=l29 lab=VCP}
T {0.8 pF on VCP} 1000 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -20 0 0 {name=MD4 W=10 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 980 -50 980 -20 {lab=VDD}
N 980 -20 980 10 {lab=VDD}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l30 lab=VDD}
T {10 uA into the pmos cascode replica} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l31 lab=IBIAS}
N 820 200 820 230 {lab=VSS}
C {devices/lab_pin.sym} 820 230 0 1 {name=l32 lab=VSS}
T {sink cascode bias} 1060 -500 0 0 0.4 0.4 {}
T {10 uA into the sink replica} 1140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MB7 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l33 lab=BP}
N 1120 -130 1120 -100 {lab=VDD}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l34 lab=VDD}
N 1120 -70 1120 -20 {lab=VSC}
N 1120 -20 1120 40 {lab=VSC}
N 1120 40 1120 70 {lab=VSC}
N 1080 100 1050 100 {lab=VSC}
N 1050 100 1050 40 {lab=VSC}
N 1050 40 1120 40 {lab=VSC}
N 1120 -20 1180 -20 {lab=VSC}
N 1180 -20 1240 -20 {lab=VSC}
N 1240 -20 1240 100 {lab=VSC}
N 1240 100 1280 100 {lab=VSC}
C {devices/lab_wire.sym} 1220 -20 0 0 {name=l35 lab=VSC}
T {sink replica, same current density as MS1} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=MB8 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l36 lab=VSS}
T {5 pF on VSC} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MD5 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1320 70 1320 100 {lab=VSS}
N 1320 100 1320 130 {lab=VSS}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l37 lab=VSS}
N 1120 130 1120 170 {lab=VS1}
C {devices/lab_wire.sym} 1120 150 0 1 {name=l38 lab=VS1}
T {2 units, N near 0.27 V and 0.25 V across MS1} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=RB3A W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l39 lab=VSS}
N 1120 230 1120 270 {lab=VS2}
C {devices/lab_wire.sym} 1120 250 0 1 {name=l40 lab=VS2}
T {replica unit} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 300 0 0 {name=RB3B W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l42 lab=VSS}
T {folded-cascode input stage} 1640 -1060 0 0 0.4 0.4 {}
T {mirror, wide for 0.15 to 0.3 V of vdsat} 1440 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -900 0 1 {name=MP1 W=30 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1720 -930 1720 -900 {lab=VDD}
C {devices/lab_pin.sym} 1720 -930 0 0 {name=l43 lab=VDD}
T {mirror} 2120 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -900 0 0 {name=MP2 W=30 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2080 -930 2080 -900 {lab=VDD}
C {devices/lab_pin.sym} 2080 -930 0 1 {name=l44 lab=VDD}
N 1760 -900 1900 -900 {lab=D1}
N 1900 -900 2040 -900 {lab=D1}
N 1900 -900 1900 -740 {lab=D1}
N 1900 -740 1720 -740 {lab=D1}
C {devices/lab_wire.sym} 1840 -740 0 0 {name=l45 lab=D1}
N 1720 -870 1720 -830 {lab=P1}
C {devices/lab_wire.sym} 1720 -850 0 0 {name=l46 lab=P1}
N 2080 -870 2080 -830 {lab=P2}
C {devices/lab_wire.sym} 2080 -850 0 1 {name=l47 lab=P2}
T {mirror cascode, wide so that it fits under VSG of MP1} 1280 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -800 0 1 {name=MP3 W=180 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -800 0 1 {name=l48 lab=VCP}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l49 lab=VDD}
T {mirror cascode} 2120 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -800 0 0 {name=MP4 W=180 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 -800 0 0 {name=l50 lab=VCP}
C {devices/lab_pin.sym} 2080 -800 0 1 {name=l51 lab=VDD}
N 1720 -770 1720 -740 {lab=D1}
N 1720 -740 1720 -630 {lab=D1}
N 2080 -770 2080 -680 {lab=X}
N 2080 -680 2080 -630 {lab=X}
T {cascode, 130 uA at tt, wide for gm} 1440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -600 0 1 {name=MC1 W=80 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -600 0 1 {name=l52 lab=VCN}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l53 lab=VSS}
T {cascode} 2120 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 -600 0 0 {name=MC2 W=80 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 -600 0 0 {name=l54 lab=VCN}
C {devices/lab_pin.sym} 2080 -600 0 1 {name=l55 lab=VSS}
T {tail, 820 uA, 82 bias units} 1920 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -560 0 0 {name=MT W=328 L=1 nf=82 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -560 0 0 {name=l56 lab=BP}
N 1900 -590 1900 -560 {lab=VDD}
C {devices/lab_pin.sym} 1900 -590 0 1 {name=l57 lab=VDD}
N 1900 -530 1900 -470 {lab=TAIL}
N 1800 -470 1900 -470 {lab=TAIL}
N 1900 -470 1950 -470 {lab=TAIL}
N 1950 -470 2000 -470 {lab=TAIL}
N 1800 -470 1800 -450 {lab=TAIL}
N 2000 -470 2000 -450 {lab=TAIL}
C {devices/lab_wire.sym} 1860 -470 0 0 {name=l58 lab=TAIL}
T {input, 5.4 mS at 410 uA, 0.4 pF} 1560 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -420 0 1 {name=M1 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -420 0 1 {name=l59 lab=IN}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l60 lab=VDD}
T {input, matched to M1} 2030 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -420 0 0 {name=M2 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1960 -420 0 0 {name=l61 lab=VREF}
C {devices/lab_pin.sym} 2000 -420 0 1 {name=l62 lab=VDD}
N 1720 -570 1720 -370 {lab=F1}
N 1720 -370 1720 -330 {lab=F1}
N 1800 -390 1800 -370 {lab=F1}
N 1800 -370 1720 -370 {lab=F1}
N 1660 -370 1720 -370 {lab=F1}
C {devices/lab_wire.sym} 1720 -460 0 0 {name=l63 lab=F1}
N 2080 -570 2080 -370 {lab=F2}
N 2080 -370 2080 -330 {lab=F2}
N 2000 -390 2000 -370 {lab=F2}
N 2000 -370 2080 -370 {lab=F2}
N 2080 -370 2140 -370 {lab=F2}
N 2140 -370 2240 -370 {lab=F2}
C {devices/lab_wire.sym} 2080 -460 0 1 {name=l64 lab=F2}
T {sink cascode, keeps F at high impedance} 1380 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -300 0 1 {name=MS1 W=288 L=0.5 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l65 lab=VSC}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l66 lab=VSS}
T {sink cascode} 2120 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 -300 0 0 {name=MS2 W=288 L=0.5 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l67 lab=VSC}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l68 lab=VSS}
N 1720 -270 1720 -250 {lab=N1}
N 1720 -250 1720 -230 {lab=N1}
N 1660 -250 1720 -250 {lab=N1}
C {devices/lab_wire.sym} 1690 -250 0 0 {name=l69 lab=N1}
N 2080 -270 2080 -250 {lab=N2}
N 2080 -250 2080 -230 {lab=N2}
N 2080 -250 2140 -250 {lab=N2}
C {devices/lab_wire.sym} 2110 -250 0 1 {name=l70 lab=N2}
T {folding sink, 26 units, 520 uA} 1420 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 -200 0 0 {name=RS1 W=1.41 L=58 model=res_high_po spiceprefix=X mult=26}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l72 lab=VSS}
T {folding sink} 2120 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 -200 0 1 {name=RS2 W=1.41 L=58 model=res_high_po spiceprefix=X mult=26}
C {devices/lab_pin.sym} 2100 -200 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2080 -170 0 1 {name=l74 lab=VSS}
T {second stage and follower} 2360 -1060 0 0 0.4 0.4 {}
T {second stage load, 190 uA} 2440 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -700 0 0 {name=MP5 W=80 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l75 lab=BP}
N 2420 -730 2420 -700 {lab=VDD}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l76 lab=VDD}
N 2420 -670 2420 -600 {lab=O2}
N 2420 -600 2420 -500 {lab=O2}
N 2420 -500 2420 -330 {lab=O2}
N 2420 -600 2680 -600 {lab=O2}
N 2420 -500 2480 -500 {lab=O2}
C {devices/lab_wire.sym} 2560 -600 0 0 {name=l77 lab=O2}
N 2080 -680 2160 -680 {lab=X}
N 2160 -680 2300 -680 {lab=X}
N 2300 -680 2300 -300 {lab=X}
N 2300 -300 2380 -300 {lab=X}
N 2300 -300 2300 -220 {lab=X}
N 2300 -220 2560 -220 {lab=X}
N 2560 -220 2560 -190 {lab=X}
C {devices/lab_wire.sym} 2230 -680 0 0 {name=l78 lab=X}
T {Ahuja capacitor into F2, 1.6 pF} 2140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -420 0 0 {name=CC1 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
N 2240 -450 2240 -500 {lab=O2}
N 2240 -500 2420 -500 {lab=O2}
N 2240 -370 2240 -390 {lab=F2}
T {second stage, long so that X sits near 0.8 V} 2440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MN2 W=24 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2420 -300 2420 -270 {lab=VSS}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l79 lab=VSS}
T {follower, 3 mS, body on PRE in its own p-well} 2740 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -600 0 0 {name=MF W=80 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l80 lab=VDD}
N 2720 -600 2720 -570 {lab=PRE}
N 2720 -570 2720 -400 {lab=PRE}
N 2720 -400 2720 -330 {lab=PRE}
N 2720 -400 2800 -400 {lab=PRE}
N 2800 -400 2900 -400 {lab=PRE}
N 2900 -400 3100 -400 {lab=PRE}
N 3100 -400 3250 -400 {lab=PRE}
N 3250 -400 3350 -400 {lab=PRE}
N 3350 -400 3450 -400 {lab=PRE}
T {isolated p-well of MF, 14 x 13 um, its junction below} 2820 -490 0 0 0.2 0.2 {}
T {deep n-well under it, 19 x 18 um, to substrate: 58 fF, the kit ps2dn diode at 1.8 V} 2920 -640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -620 0 0 {name=CDNW m=1 value=58f}
C {devices/lab_pin.sym} 2900 -650 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2900 -590 0 1 {name=l83 lab=VSS}
T {follower sink, 175 uA} 2740 -260 0 0 0.2 0.2 {}
T {p-well to deep n-well junction, 182 um2, 54 um: the kit diode gives 63 fF at 1.2 V
reverse and 60 to 66 fF over the swing of PRE. The diode itself, tied to PRE, stalls the
transients on its picoohm series node, and its copy through controlled sources slowed the
channel benches 2.5 times, so its capacitance stands in.} 3120 -340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 -230 0 0 {name=CPW m=1 value=63f}
C {devices/lab_pin.sym} 3150 -260 0 0 {name=l252 lab=VDD}
C {devices/lab_pin.sym} 3150 -200 0 0 {name=l253 lab=PRE}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MNF W=30 L=2 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l84 lab=IBIAS}
N 2720 -300 2720 -270 {lab=VSS}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l85 lab=VSS}
T {extra compensation in reset} 2360 -100 0 0 0.4 0.4 {}
T {Miller capacitor from PRE, 1.15 pF} 2600 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -160 0 0 {name=CC2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 2560 -130 2560 -110 {lab=CCS}
N 2560 -110 2560 -90 {lab=CCS}
N 2560 -110 2620 -110 {lab=CCS}
C {devices/lab_wire.sym} 2590 -110 0 0 {name=l86 lab=CCS}
T {nulling resistor, 1.8 k} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 -60 0 0 {name=RZ W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2540 -60 0 0 {name=l87 lab=VSS}
N 2560 -30 2560 60 {lab=CCR}
N 2560 60 2640 60 {lab=CCR}
N 2640 60 2720 60 {lab=CCR}
N 2720 60 2720 30 {lab=CCR}
C {devices/lab_wire.sym} 2600 60 0 0 {name=l88 lab=CCR}
T {connects CC2 in reset} 2740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MSC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l89 lab=RSTI}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l90 lab=VSS}
N 2900 -400 2900 -60 {lab=PRE}
N 2900 -60 2720 -60 {lab=PRE}
N 2720 -60 2720 -30 {lab=PRE}
T {feedback} 3000 -1060 0 0 0.4 0.4 {}
N 3000 -820 3050 -820 {lab=IN}
N 3050 -820 3100 -820 {lab=IN}
N 3100 -820 3100 -790 {lab=IN}
N 3100 -820 3250 -820 {lab=IN}
N 3250 -820 3250 -790 {lab=IN}
T {Cf, 50 fF as four 100 um2 units in series} 2860 -980 0 0 0.2 0.2 {}
T {A large unit has less edge to spread with the process, so Cf follows the 11.5 % area
term more closely than one 5 um square would. RFA to RFC stand for the leakage of the
middle nodes' tie-down diodes: the kit diode's picoohm series node on a free node stops
the transients from converging.} 2860 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -760 0 0 {name=CF model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 3100 -730 3100 -710 {lab=CFA}
N 3100 -710 3100 -690 {lab=CFA}
N 3100 -710 3000 -710 {lab=CFA}
N 3000 -710 3000 -690 {lab=CFA}
C {devices/lab_wire.sym} 3050 -710 0 0 {name=l91 lab=CFA}
C {devices/res.sym} 3000 -660 0 0 {name=RFA value=1T m=1}
C {devices/lab_pin.sym} 3000 -630 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -660 0 0 {name=CFB model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 3100 -630 3100 -610 {lab=CFB}
N 3100 -610 3100 -590 {lab=CFB}
N 3100 -610 3000 -610 {lab=CFB}
N 3000 -610 3000 -590 {lab=CFB}
C {devices/lab_wire.sym} 3050 -610 0 0 {name=l93 lab=CFB}
C {devices/res.sym} 3000 -560 0 0 {name=RFB value=1T m=1}
C {devices/lab_pin.sym} 3000 -530 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -560 0 0 {name=CFC model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 3100 -530 3100 -510 {lab=CFC}
N 3100 -510 3100 -490 {lab=CFC}
N 3100 -510 3000 -510 {lab=CFC}
N 3000 -510 3000 -490 {lab=CFC}
C {devices/lab_wire.sym} 3050 -510 0 0 {name=l95 lab=CFC}
C {devices/res.sym} 3000 -460 0 0 {name=RFC value=1T m=1}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -460 0 0 {name=CFD model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 3100 -430 3100 -400 {lab=PRE}
N 3250 -820 3420 -820 {lab=IN}
T {joins Cr to IN in reset} 3070 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3270 -760 2 0 {name=MSR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3290 -760 0 1 {name=l98 lab=RSTI}
C {devices/lab_pin.sym} 3250 -760 0 0 {name=l99 lab=VSS}
N 3250 -730 3250 -710 {lab=CRB}
N 3250 -710 3250 -690 {lab=CRB}
N 3250 -710 3320 -710 {lab=CRB}
N 3320 -710 3420 -710 {lab=CRB}
C {devices/lab_wire.sym} 3290 -710 0 0 {name=l97 lab=CRB}
T {Cr, 0.45 pF, absorbs the injection} 3270 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 -660 0 0 {name=CR model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
N 3250 -630 3250 -400 {lab=PRE}
T {dummy, takes back the switch charge} 3480 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -790 0 1 {name=MDR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3460 -790 0 1 {name=l100 lab=RSTD}
C {devices/lab_pin.sym} 3420 -790 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 3420 -760 0 0 {name=l260 lab=IN}
T {holds the free plate of Cr near VREF between resets (about 50 kOhm),
so that Cr joins IN already holding the charge for PRE's level} 3480 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -680 0 1 {name=MTR W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3460 -680 0 1 {name=l261 lab=RSTD}
C {devices/lab_pin.sym} 3420 -680 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 3420 -650 0 0 {name=l263 lab=VREF}
T {switch drivers} -560 880 0 0 0.4 0.4 {}
N -560 1080 -460 1080 {lab=RST}
N -460 1000 -460 1080 {lab=RST}
N -460 1080 -460 1150 {lab=RST}
N -460 1000 -420 1000 {lab=RST}
N -460 1150 -420 1150 {lab=RST}
T {weak pull-up, RSTI falls about 4 ns late} -360 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1000 0 0 {name=MIP0 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -380 970 -380 1000 {lab=VDD}
C {devices/lab_pin.sym} -380 970 0 1 {name=l102 lab=VDD}
T {fast pull-down, Cr joins at once} -360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1150 0 0 {name=MIN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -380 1150 -380 1180 {lab=VSS}
C {devices/lab_pin.sym} -380 1180 0 1 {name=l103 lab=VSS}
N -380 1030 -380 1080 {lab=RSTB}
N -380 1080 -380 1120 {lab=RSTB}
N -380 1080 -300 1080 {lab=RSTB}
N -300 1080 -60 1080 {lab=RSTB}
N -300 1080 -300 1250 {lab=RSTB}
N -300 1250 -220 1250 {lab=RSTB}
C {devices/lab_wire.sym} -180 1080 0 0 {name=l104 lab=RSTB}
T {delay capacitor} -160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1250 0 0 {name=MCD W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -180 1220 -180 1250 {lab=VSS}
N -180 1250 -180 1280 {lab=VSS}
C {devices/lab_pin.sym} -180 1280 0 1 {name=l105 lab=VSS}
N -60 1000 -60 1080 {lab=RSTB}
N -60 1080 -60 1150 {lab=RSTB}
N -60 1000 -20 1000 {lab=RSTB}
N -60 1150 -20 1150 {lab=RSTB}
T {RSTI driver} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 970 20 1000 {lab=VDD}
C {devices/lab_pin.sym} 20 970 0 1 {name=l106 lab=VDD}
T {RSTI driver} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MIN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 1150 20 1180 {lab=VSS}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l107 lab=VSS}
N 20 1030 20 1080 {lab=RSTI}
N 20 1080 20 1120 {lab=RSTI}
N 20 1080 240 1080 {lab=RSTI}
N 240 1000 240 1080 {lab=RSTI}
N 240 1080 240 1150 {lab=RSTI}
N 240 1000 280 1000 {lab=RSTI}
N 240 1150 280 1150 {lab=RSTI}
C {devices/lab_wire.sym} 140 1080 0 0 {name=l108 lab=RSTI}
T {RSTD, after RSTI falls} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MIP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 970 320 1000 {lab=VDD}
C {devices/lab_pin.sym} 320 970 0 1 {name=l109 lab=VDD}
T {RSTD driver} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=MIN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 1150 320 1180 {lab=VSS}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l110 lab=VSS}
N 320 1030 320 1080 {lab=RSTD}
N 320 1080 320 1120 {lab=RSTD}
N 320 1080 420 1080 {lab=RSTD}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l111 lab=RSTD}
T {wire loads} 1500 -1060 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3050 -810 0 0 {name=CP0 gnd=VSS value=10f m=1}
C {devices/parax_cap.sym} 3350 -390 0 0 {name=CP1 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1660 -360 0 0 {name=CP2 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2140 -360 0 0 {name=CP3 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2160 -670 0 0 {name=CP4 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2480 -490 0 0 {name=CP5 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 3320 -700 0 0 {name=CP6 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2620 -100 0 0 {name=CP7 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} 2640 70 0 0 {name=CP8 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1950 -460 0 0 {name=CP9 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1660 -240 0 0 {name=CP10 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2140 -240 0 0 {name=CP11 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1180 -10 0 0 {name=CP12 gnd=VSS value=5f m=1}
