v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -150 -420 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 2850 -670 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} -150 -1620 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 2150 -340 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -150 200 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -150 -1700 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -150 -1660 0 1 {name=p7 lab=VSS}
T {feedback} 400 -1620 0 0 0.4 0.4 {}
N 0 -1500 400 -1500 {lab=IN}
N 400 -1500 970 -1500 {lab=IN}
N 970 -1500 1080 -1500 {lab=IN}
N 1080 -1500 1380 -1500 {lab=IN}
N 0 -1500 0 -420 {lab=IN}
N 400 -1500 400 -1470 {lab=IN}
T {Cf, 50 fF as four 100 um2 units in series} 650 -1350 0 0 0.2 0.2 {}
T {A large unit has less edge to spread with the process, so Cf follows
the 11.5 % area term more closely than one 5 um square would. RFA to
RFC stand for the leakage of the middle nodes' tie-down diodes: the
kit diode's picoohm series node on a free node stops the transients
from converging.} 650 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1440 0 0 {name=CF model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 400 -1410 400 -1390 {lab=CFA}
N 400 -1390 400 -1370 {lab=CFA}
N 400 -1390 560 -1390 {lab=CFA}
C {devices/lab_wire.sym} 510 -1390 0 0 {name=l91 lab=CFA}
C {devices/res.sym} 560 -1360 0 0 {name=RFA value=1T m=1}
C {devices/lab_pin.sym} 560 -1330 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1340 0 0 {name=CFB model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 400 -1310 400 -1290 {lab=CFB}
N 400 -1290 400 -1270 {lab=CFB}
N 400 -1290 560 -1290 {lab=CFB}
C {devices/lab_wire.sym} 510 -1290 0 0 {name=l93 lab=CFB}
C {devices/res.sym} 560 -1260 0 0 {name=RFB value=1T m=1}
C {devices/lab_pin.sym} 560 -1230 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1240 0 0 {name=CFC model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 400 -1210 400 -1190 {lab=CFC}
N 400 -1190 400 -1170 {lab=CFC}
N 400 -1190 560 -1190 {lab=CFC}
C {devices/lab_wire.sym} 510 -1190 0 0 {name=l95 lab=CFC}
C {devices/res.sym} 560 -1160 0 0 {name=RFC value=1T m=1}
C {devices/lab_pin.sym} 560 -1130 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1140 0 0 {name=CFD model=cap_mim_m3_1 W=9.93 L=9.93 MF=1 spiceprefix=X}
N 400 -1110 400 -1080 {lab=PRE}
N 400 -1080 1380 -1080 {lab=PRE}
N 1380 -1080 1580 -1080 {lab=PRE}
N 1580 -1080 2040 -1080 {lab=PRE}
N 2040 -1080 2040 -670 {lab=PRE}
T {dummy, takes back
the switch charge} 955 -1455 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -1430 0 0 {name=MDR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1080 -1500 1080 -1460 {lab=IN}
N 1080 -1400 1080 -1380 {lab=IN}
N 1080 -1380 970 -1380 {lab=IN}
N 970 -1380 970 -1500 {lab=IN}
C {devices/lab_pin.sym} 1040 -1430 0 0 {name=l100 lab=RSTD}
N 1080 -1430 1200 -1430 {lab=VSS}
C {devices/lab_pin.sym} 1200 -1430 0 1 {name=l101 lab=VSS}
T {joins Cr to IN in reset} 1520 -1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -1440 2 1 {name=MSR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1380 -1500 1380 -1470 {lab=IN}
C {devices/lab_pin.sym} 1340 -1440 0 0 {name=l98 lab=RSTI}
N 1380 -1440 1500 -1440 {lab=VSS}
C {devices/lab_pin.sym} 1500 -1440 0 1 {name=l99 lab=VSS}
N 1380 -1410 1380 -1390 {lab=CRB}
N 1380 -1390 1380 -1370 {lab=CRB}
N 1380 -1370 1380 -1330 {lab=CRB}
N 1380 -1390 1320 -1390 {lab=CRB}
N 1380 -1370 1640 -1370 {lab=CRB}
C {devices/lab_wire.sym} 1560 -1370 0 1 {name=l97 lab=CRB}
T {Cr, 0.45 pF, absorbs the injection} 1410 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -1300 0 0 {name=CR model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
N 1380 -1270 1380 -1080 {lab=PRE}
T {holds the free plate of Cr near VREF between resets (about 50 kOhm),
so that Cr joins IN already holding the charge for PRE's level} 1750 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -1340 0 1 {name=MTR W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 -1340 0 1 {name=l261 lab=RSTD}
N 1640 -1340 1520 -1340 {lab=VSS}
C {devices/lab_pin.sym} 1520 -1340 0 0 {name=l262 lab=VSS}
N 1640 -1310 1640 -1280 {lab=VREF}
C {devices/lab_pin.sym} 1640 -1280 0 1 {name=l263 lab=VREF}
T {folded-cascode input stage} 450 -1050 0 0 0.4 0.4 {}
N -150 -420 0 -420 {lab=IN}
N 0 -420 300 -420 {lab=IN}
N 300 -420 560 -420 {lab=IN}
T {mirror, wide for 0.15 to 0.3 V of vdsat} 370 -910 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -900 0 1 {name=MP1 W=30 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 500 -930 500 -900 {lab=VDD}
C {devices/lab_pin.sym} 500 -930 0 0 {name=l43 lab=VDD}
T {mirror} 1125 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -900 0 0 {name=MP2 W=30 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1000 -930 1000 -900 {lab=VDD}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l44 lab=VDD}
N 540 -900 620 -900 {lab=D1}
N 620 -900 960 -900 {lab=D1}
N 620 -900 620 -700 {lab=D1}
N 620 -700 500 -700 {lab=D1}
C {devices/lab_wire.sym} 590 -700 0 0 {name=l45 lab=D1}
N 500 -870 500 -810 {lab=P1}
C {devices/lab_wire.sym} 500 -840 0 0 {name=l46 lab=P1}
N 1000 -870 1000 -810 {lab=P2}
C {devices/lab_wire.sym} 1000 -840 0 1 {name=l47 lab=P2}
T {mirror cascode, wide so that it fits
under VSG of MP1} 370 -835 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -780 0 1 {name=MP3 W=180 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -780 0 1 {name=l48 lab=VCP}
N 500 -780 380 -780 {lab=VDD}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l49 lab=VDD}
T {mirror cascode} 1125 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -780 0 0 {name=MP4 W=180 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -780 0 0 {name=l50 lab=VCP}
N 1000 -780 1120 -780 {lab=VDD}
C {devices/lab_pin.sym} 1120 -780 0 1 {name=l51 lab=VDD}
N 500 -750 500 -700 {lab=D1}
N 500 -700 500 -650 {lab=D1}
N 1000 -750 1000 -700 {lab=X}
N 1000 -700 1000 -650 {lab=X}
N 1000 -700 1060 -700 {lab=X}
N 1060 -700 1320 -700 {lab=X}
N 1320 -700 1540 -700 {lab=X}
C {devices/lab_wire.sym} 1200 -700 0 0 {name=l78 lab=X}
T {cascode, 130 uA at tt, wide for gm} 370 -665 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -620 0 1 {name=MC1 W=80 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -620 0 1 {name=l52 lab=VCN}
N 500 -620 380 -620 {lab=VSS}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l53 lab=VSS}
T {cascode} 1125 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -620 0 0 {name=MC2 W=80 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -620 0 0 {name=l54 lab=VCN}
N 1000 -620 1120 -620 {lab=VSS}
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l55 lab=VSS}
T {tail, 820 uA,
82 bias units} 765 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 -540 0 0 {name=MT W=328 L=1 nf=82 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 710 -540 0 0 {name=l56 lab=BP}
N 750 -570 750 -540 {lab=VDD}
C {devices/lab_pin.sym} 750 -570 0 1 {name=l57 lab=VDD}
N 750 -510 750 -480 {lab=TAIL}
N 600 -480 750 -480 {lab=TAIL}
N 750 -480 800 -480 {lab=TAIL}
N 800 -480 900 -480 {lab=TAIL}
N 600 -480 600 -450 {lab=TAIL}
N 900 -480 900 -450 {lab=TAIL}
C {devices/lab_wire.sym} 700 -480 0 0 {name=l58 lab=TAIL}
T {input, 5.4 mS
at 410 uA, 0.4 pF} 615 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -420 0 0 {name=M1 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 600 -420 750 -420 {lab=VDD}
N 750 -420 900 -420 {lab=VDD}
C {devices/lab_wire.sym} 750 -420 0 0 {name=l60 lab=VDD}
T {input,
matched to M1} 885 -380 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -420 0 1 {name=M2 W=400 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -420 0 1 {name=l61 lab=VREF}
N 500 -590 500 -370 {lab=F1}
N 500 -370 500 -330 {lab=F1}
N 600 -390 600 -370 {lab=F1}
N 600 -370 560 -370 {lab=F1}
N 560 -370 500 -370 {lab=F1}
C {devices/lab_wire.sym} 500 -500 0 0 {name=l63 lab=F1}
N 1000 -590 1000 -400 {lab=F2}
N 1000 -400 1000 -370 {lab=F2}
N 1000 -370 1000 -330 {lab=F2}
N 900 -390 900 -370 {lab=F2}
N 900 -370 940 -370 {lab=F2}
N 940 -370 1000 -370 {lab=F2}
N 1000 -400 1780 -400 {lab=F2}
C {devices/lab_wire.sym} 1000 -500 0 1 {name=l64 lab=F2}
T {sink cascode, keeps F at high impedance} 370 -345 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 1 {name=MS1 W=288 L=0.5 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l65 lab=VSC}
N 500 -300 380 -300 {lab=VSS}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l66 lab=VSS}
T {sink cascode} 1125 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -300 0 0 {name=MS2 W=288 L=0.5 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l67 lab=VSC}
N 1000 -300 1120 -300 {lab=VSS}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l68 lab=VSS}
N 500 -270 500 -245 {lab=N1}
N 500 -245 500 -220 {lab=N1}
N 500 -245 560 -245 {lab=N1}
C {devices/lab_wire.sym} 500 -245 0 0 {name=l69 lab=N1}
N 1000 -270 1000 -245 {lab=N2}
N 1000 -245 1000 -220 {lab=N2}
N 940 -245 1000 -245 {lab=N2}
C {devices/lab_wire.sym} 1000 -245 0 1 {name=l70 lab=N2}
T {folding sink, 26 units, 520 uA} 370 -200 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -190 0 1 {name=RS1 W=1.41 L=58 model=res_high_po spiceprefix=X mult=26}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l71 lab=VSS}
N 500 -160 500 -140 {lab=VSS}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l72 lab=VSS}
T {folding sink} 1125 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -190 0 0 {name=RS2 W=1.41 L=58 model=res_high_po spiceprefix=X mult=26}
C {devices/lab_pin.sym} 980 -190 0 0 {name=l73 lab=VSS}
N 1000 -160 1000 -140 {lab=VSS}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l74 lab=VSS}
T {second stage and follower} 1640 -1060 0 0 0.4 0.4 {}
T {second stage load, 190 uA} 1610 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -850 0 0 {name=MP5 W=80 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -850 0 0 {name=l75 lab=BP}
N 1580 -880 1580 -850 {lab=VDD}
C {devices/lab_pin.sym} 1580 -880 0 1 {name=l76 lab=VDD}
N 1580 -820 1580 -775 {lab=O2}
N 1580 -775 1580 -730 {lab=O2}
N 1580 -775 1640 -775 {lab=O2}
N 1640 -775 1780 -775 {lab=O2}
N 1780 -775 1900 -775 {lab=O2}
C {devices/lab_wire.sym} 1625 -775 0 0 {name=l77 lab=O2}
T {second stage, long so
that X sits near 0.8 V} 1600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -700 0 0 {name=MN2 W=24 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1580 -700 1580 -670 {lab=VSS}
C {devices/lab_pin.sym} 1580 -670 0 1 {name=l79 lab=VSS}
T {Ahuja capacitor
into F2, 1.6 pF} 1795 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -700 0 0 {name=CC1 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
N 1780 -775 1780 -730 {lab=O2}
N 1780 -670 1780 -400 {lab=F2}
T {follower, 3 mS, body on PRE
in its own p-well} 2020 -870 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -775 0 0 {name=MF W=80 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 -805 0 1 {name=l80 lab=VDD}
N 1940 -775 1940 -745 {lab=PRE}
N 1940 -745 1940 -670 {lab=PRE}
N 1940 -670 1940 -590 {lab=PRE}
N 1940 -670 2040 -670 {lab=PRE}
N 2040 -670 2120 -670 {lab=PRE}
N 2120 -670 2300 -670 {lab=PRE}
N 2300 -670 2850 -670 {lab=PRE}
T {isolated p-well of MF, 14 x 13 um, its junction below} 2090 -960 0 0 0.2 0.2 {}
T {deep n-well under it, 19 x 18 um, to substrate:
58 fF, the kit ps2dn diode at 1.8 V} 2190 -880 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 -860 0 0 {name=CDNW m=1 value=58f}
C {devices/lab_pin.sym} 2120 -890 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l83 lab=VSS}
T {follower sink, 175 uA} 2060 -570 0 0 0.2 0.2 {}
T {p-well to deep n-well junction, 182 um2, 54 um: the kit diode gives 63 fF at 1.2 V
reverse and 60 to 66 fF over the swing of PRE. The diode itself, tied to PRE, stalls the
transients on its picoohm series node, and its copy through controlled sources slowed the
channel benches 2.5 times, so its capacitance stands in.} 2190 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 -700 0 0 {name=CPW m=1 value=63f}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -560 0 0 {name=MNF W=30 L=2 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l84 lab=IBIAS}
N 1940 -560 1940 -530 {lab=VSS}
C {devices/lab_pin.sym} 1940 -530 0 1 {name=l85 lab=VSS}
T {extra compensation in reset} 1000 -1060 0 0 0.4 0.4 {}
T {Miller capacitor
from PRE, 1.15 pF} 1200 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -760 2 1 {name=CC2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 1320 -700 1320 -730 {lab=X}
N 1320 -790 1320 -830 {lab=CCS}
N 1320 -830 1320 -870 {lab=CCS}
N 1320 -830 1370 -830 {lab=CCS}
C {devices/lab_wire.sym} 1320 -850 0 0 {name=l86 lab=CCS}
T {nulling resistor,
1.8 k} 1440 -935 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -900 2 1 {name=RZ W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -900 0 0 {name=l87 lab=VSS}
N 1320 -930 1320 -970 {lab=CCR}
N 1320 -970 1400 -970 {lab=CCR}
N 1400 -970 1580 -970 {lab=CCR}
C {devices/lab_wire.sym} 1370 -970 0 0 {name=l88 lab=CCR}
T {connects CC2 in reset} 1770 -1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1000 0 0 {name=MSC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l89 lab=RSTI}
N 1580 -1000 1700 -1000 {lab=VSS}
C {devices/lab_pin.sym} 1700 -1000 0 1 {name=l90 lab=VSS}
N 1580 -1030 1580 -1080 {lab=PRE}
T {bias} -150 -60 0 0 0.4 0.4 {}
N -150 200 -20 200 {lab=IBIAS}
N -20 200 -20 230 {lab=IBIAS}
N -20 230 -20 270 {lab=IBIAS}
N -20 230 60 230 {lab=IBIAS}
N 60 230 60 300 {lab=IBIAS}
N 20 300 60 300 {lab=IBIAS}
N 60 300 100 300 {lab=IBIAS}
N 100 300 180 300 {lab=IBIAS}
T {bias diode, 10 uA} -150 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 1 {name=MB0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 300 -20 330 {lab=VSS}
C {devices/lab_pin.sym} -20 330 0 0 {name=l1 lab=VSS}
T {0.8 pF on IBIAS} 260 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 420 0 0 {name=MD1 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 300 100 420 {lab=IBIAS}
N 140 390 140 420 {lab=VSS}
N 140 420 140 450 {lab=VSS}
C {devices/lab_pin.sym} 140 450 0 1 {name=l2 lab=VSS}
T {10 uA into the pmos diode} 240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 300 220 330 {lab=VSS}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 lab=VSS}
T {pmos bias diode} 250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 70 220 100 {lab=VDD}
C {devices/lab_pin.sym} 220 70 0 1 {name=l4 lab=VDD}
N 180 100 150 100 {lab=BPD}
N 150 100 150 160 {lab=BPD}
N 150 160 220 160 {lab=BPD}
N 220 130 220 160 {lab=BPD}
N 220 160 220 200 {lab=BPD}
N 220 200 220 270 {lab=BPD}
N 220 200 400 200 {lab=BPD}
N 400 200 620 200 {lab=BPD}
N 620 200 900 200 {lab=BPD}
C {devices/lab_wire.sym} 300 200 0 0 {name=l5 lab=BPD}
T {400 k, with MD3 a 40 kHz filter} 330 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 240 0 0 {name=RF1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 240 0 0 {name=l6 lab=VDD}
N 400 200 400 210 {lab=BPD}
N 400 270 400 300 {lab=BP}
N 400 300 500 300 {lab=BP}
N 500 300 620 300 {lab=BP}
N 620 300 900 300 {lab=BP}
N 900 300 1090 300 {lab=BP}
C {devices/lab_wire.sym} 460 300 0 0 {name=l9 lab=BP}
T {bypasses RF1 in reset,
so BP starts fast} 590 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 240 0 0 {name=MBY W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 240 0 0 {name=l7 lab=RSTB}
N 620 240 740 240 {lab=VDD}
C {devices/lab_pin.sym} 740 240 0 1 {name=l8 lab=VDD}
N 620 200 620 210 {lab=BPD}
N 620 270 620 300 {lab=BP}
T {nfet half, which conducts
at 1.62 V and -40 C} 870 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 240 0 0 {name=MBYN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 240 0 0 {name=l250 lab=RSTI}
N 900 240 1020 240 {lab=VSS}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l251 lab=VSS}
N 900 200 900 210 {lab=BPD}
N 900 270 900 300 {lab=BP}
T {10 pF on BP} 660 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MD3 W=60 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 500 300 500 400 {lab=BP}
N 540 370 540 400 {lab=VDD}
N 540 400 540 430 {lab=VDD}
C {devices/lab_pin.sym} 540 370 0 1 {name=l10 lab=VDD}
T {cascode bias replicas} 1090 -60 0 0 0.4 0.4 {}
N 1090 300 1090 100 {lab=BP}
N 1090 100 1140 100 {lab=BP}
N 1090 100 1090 20 {lab=BP}
N 1090 20 1540 20 {lab=BP}
N 1540 20 1540 100 {lab=BP}
N 1540 100 1560 100 {lab=BP}
T {10 uA into the cascode replica} 1300 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 100 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 70 1180 100 {lab=VDD}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l12 lab=VDD}
N 1180 130 1180 200 {lab=VCN}
N 1180 200 1180 260 {lab=VCN}
N 1180 260 1180 300 {lab=VCN}
N 1140 330 1120 330 {lab=VCN}
N 1120 330 1120 260 {lab=VCN}
N 1120 260 1180 260 {lab=VCN}
N 1180 200 1280 200 {lab=VCN}
C {devices/lab_wire.sym} 1240 200 0 0 {name=l13 lab=VCN}
T {cascode replica, regular Vt and
narrow, VGS 0.17 to 0.26 V above MC1} 1360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 330 0 0 {name=MB4 W=2.4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 330 1300 330 {lab=VSS}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l14 lab=VSS}
T {5 pF on VCN} 1440 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MD2 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1320 170 1320 200 {lab=VSS}
N 1320 200 1320 230 {lab=VSS}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l15 lab=VSS}
N 1180 360 1180 390 {lab=VFR}
C {devices/lab_wire.sym} 1180 375 0 0 {name=l16 lab=VFR}
T {cascode replica base, 2 units,
the drop of RS1} 1280 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 420 0 0 {name=RB1A W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l17 lab=VSS}
N 1180 450 1180 480 {lab=VR1}
C {devices/lab_wire.sym} 1180 465 0 0 {name=l18 lab=VR1}
T {replica unit} 1280 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 510 0 0 {name=RB1B W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 510 0 0 {name=l19 lab=VSS}
N 1180 540 1180 560 {lab=VSS}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l24 lab=VSS}
T {10 uA into the sink replica} 1720 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 100 0 0 {name=MB7 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1600 70 1600 100 {lab=VDD}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l34 lab=VDD}
N 1600 130 1600 200 {lab=VSC}
N 1600 200 1600 260 {lab=VSC}
N 1600 260 1600 300 {lab=VSC}
N 1560 330 1540 330 {lab=VSC}
N 1540 330 1540 260 {lab=VSC}
N 1540 260 1600 260 {lab=VSC}
N 1600 200 1650 200 {lab=VSC}
N 1650 200 1700 200 {lab=VSC}
C {devices/lab_wire.sym} 1600 160 0 1 {name=l35 lab=VSC}
T {sink replica, same current
density as MS1} 1780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 330 0 0 {name=MB8 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1600 330 1720 330 {lab=VSS}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l36 lab=VSS}
T {5 pF on VSC} 1860 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 200 0 0 {name=MD5 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 170 1740 200 {lab=VSS}
N 1740 200 1740 230 {lab=VSS}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l37 lab=VSS}
N 1600 360 1600 390 {lab=VS1}
C {devices/lab_wire.sym} 1600 375 0 0 {name=l38 lab=VS1}
T {2 units, N near 0.27 V and
0.25 V across MS1} 1700 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 420 0 0 {name=RB3A W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l39 lab=VSS}
N 1600 450 1600 480 {lab=VS2}
C {devices/lab_wire.sym} 1600 465 0 0 {name=l40 lab=VS2}
T {replica unit} 1700 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 510 0 0 {name=RB3B W=1.41 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 510 0 0 {name=l41 lab=VSS}
N 1600 540 1600 560 {lab=VSS}
C {devices/lab_pin.sym} 1600 560 0 1 {name=l42 lab=VSS}
T {36 k, keeps 0.29 to 0.43 V
across the mirror} 2150 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 100 0 0 {name=RB2 W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
N 2040 70 2040 40 {lab=VDD}
C {devices/lab_pin.sym} 2040 40 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l26 lab=VSS}
N 2040 130 2040 170 {lab=VPR}
C {devices/lab_wire.sym} 2040 150 0 0 {name=l27 lab=VPR}
T {pmos cascode replica,
density of MP3} 2220 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 200 0 0 {name=MB6 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2040 200 2160 200 {lab=VDD}
C {devices/lab_pin.sym} 2160 200 0 1 {name=l28 lab=VDD}
N 2000 200 1970 200 {lab=VCP}
N 1970 200 1970 260 {lab=VCP}
N 1970 260 2040 260 {lab=VCP}
N 2040 230 2040 260 {lab=VCP}
N 2040 260 2040 310 {lab=VCP}
N 2040 310 2040 350 {lab=VCP}
N 2040 310 2140 310 {lab=VCP}
C {devices/lab_wire.sym} 2100 310 0 0 {name=l29 lab=VCP}
T {0.8 pF on VCP} 2300 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 310 0 0 {name=MD4 W=10 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2180 280 2180 310 {lab=VDD}
N 2180 310 2180 340 {lab=VDD}
C {devices/lab_pin.sym} 2180 280 0 1 {name=l30 lab=VDD}
T {10 uA into the pmos
cascode replica} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 380 0 0 {name=MB5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2000 380 0 0 {name=l31 lab=IBIAS}
N 2040 380 2040 410 {lab=VSS}
C {devices/lab_pin.sym} 2040 410 0 1 {name=l32 lab=VSS}
T {switch drivers} 2150 -600 0 0 0.4 0.4 {}
N 2150 -340 2230 -340 {lab=RST}
N 2230 -420 2230 -340 {lab=RST}
N 2230 -340 2230 -260 {lab=RST}
N 2230 -420 2270 -420 {lab=RST}
N 2230 -260 2270 -260 {lab=RST}
T {weak pull-up, RSTI
falls about 4 ns late} 2320 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2290 -420 0 0 {name=MIP0 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2310 -450 2310 -420 {lab=VDD}
C {devices/lab_pin.sym} 2310 -450 0 1 {name=l102 lab=VDD}
T {fast pull-down,
Cr joins at once} 2290 -210 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2290 -260 0 0 {name=MIN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2310 -260 2310 -230 {lab=VSS}
C {devices/lab_pin.sym} 2310 -230 0 1 {name=l103 lab=VSS}
N 2310 -390 2310 -340 {lab=RSTB}
N 2310 -340 2310 -290 {lab=RSTB}
N 2310 -340 2440 -340 {lab=RSTB}
N 2440 -340 2520 -340 {lab=RSTB}
N 2440 -340 2440 -150 {lab=RSTB}
C {devices/lab_wire.sym} 2500 -340 0 0 {name=l104 lab=RSTB}
T {delay capacitor} 2590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -150 0 0 {name=MCD W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2480 -180 2480 -150 {lab=VSS}
N 2480 -150 2480 -120 {lab=VSS}
C {devices/lab_pin.sym} 2480 -120 0 1 {name=l105 lab=VSS}
N 2520 -420 2520 -340 {lab=RSTB}
N 2520 -340 2520 -260 {lab=RSTB}
N 2520 -420 2560 -420 {lab=RSTB}
N 2520 -260 2560 -260 {lab=RSTB}
T {RSTI driver} 2610 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -420 0 0 {name=MIP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2600 -450 2600 -420 {lab=VDD}
C {devices/lab_pin.sym} 2600 -450 0 1 {name=l106 lab=VDD}
T {RSTI driver} 2610 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -260 0 0 {name=MIN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2600 -260 2600 -230 {lab=VSS}
C {devices/lab_pin.sym} 2600 -230 0 1 {name=l107 lab=VSS}
N 2600 -390 2600 -340 {lab=RSTI}
N 2600 -340 2600 -290 {lab=RSTI}
N 2600 -340 2780 -340 {lab=RSTI}
N 2780 -420 2780 -340 {lab=RSTI}
N 2780 -340 2780 -260 {lab=RSTI}
N 2780 -420 2820 -420 {lab=RSTI}
N 2780 -260 2820 -260 {lab=RSTI}
C {devices/lab_wire.sym} 2740 -340 0 0 {name=l108 lab=RSTI}
T {RSTD, after
RSTI falls} 2870 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -420 0 0 {name=MIP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2860 -450 2860 -420 {lab=VDD}
C {devices/lab_pin.sym} 2860 -450 0 1 {name=l109 lab=VDD}
T {RSTD driver} 2870 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -260 0 0 {name=MIN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2860 -260 2860 -230 {lab=VSS}
C {devices/lab_pin.sym} 2860 -230 0 1 {name=l110 lab=VSS}
N 2860 -390 2860 -340 {lab=RSTD}
N 2860 -340 2860 -290 {lab=RSTD}
N 2860 -340 2940 -340 {lab=RSTD}
C {devices/lab_pin.sym} 2940 -340 0 1 {name=l111 lab=RSTD}
T {wire loads} 340 -410 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 300 -410 0 0 {name=CP0 gnd=VSS value=10f m=1}
C {devices/parax_cap.sym} 2300 -660 0 0 {name=CP1 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 560 -360 0 0 {name=CP2 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 940 -360 0 0 {name=CP3 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1060 -690 0 0 {name=CP4 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1640 -765 0 0 {name=CP5 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1320 -1380 0 0 {name=CP6 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1370 -820 0 0 {name=CP7 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} 1400 -960 0 0 {name=CP8 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 800 -470 0 0 {name=CP9 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 560 -235 0 0 {name=CP10 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 940 -235 0 0 {name=CP11 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1650 210 0 0 {name=CP12 gnd=VSS value=5f m=1}
