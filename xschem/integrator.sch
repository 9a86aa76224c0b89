v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1500 -1000 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} 1500 -1000 0 1 {name=p2 lab=INV}
C {devices/ipin.sym} -1700 -400 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -1700 -360 0 0 {name=p4 lab=PHIR}
C {devices/ipin.sym} -1700 -320 0 0 {name=p5 lab=PHIS}
C {devices/ipin.sym} -1700 -280 0 0 {name=p6 lab=CLR}
C {devices/opin.sym} -800 -800 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} 800 -800 0 1 {name=p8 lab=OUTN}
C {devices/ipin.sym} -1700 -240 0 0 {name=p9 lab=IBIAS}
C {devices/iopin.sym} -1700 -200 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -1700 -160 0 0 {name=p11 lab=VSS}
T {Folded-cascode core} -520 -1100 0 0 0.3 0.3 {}
N -520 -1000 0 -1000 {lab=VDD}
N 0 -1000 520 -1000 {lab=VDD}
C {devices/lab_pin.sym} -520 -1000 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -20 -920 0 0 {name=MTAIL W=208 L=2 nf=26 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 -950 0 -1000 {lab=VDD}
C {devices/lab_pin.sym} -40 -920 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 0 -920 0 1 {name=l3 lab=VDD}
T {tail, 520 uA; L = 2 so that its
drain voltage barely moves the ratio} 60 -960 0 0 0.2 0.2 {}
N 0 -890 0 -860 {lab=TAIL}
N -300 -860 0 -860 {lab=TAIL}
N 0 -860 300 -860 {lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -800 0 0 {name=MIP W=480 L=0.35 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -300 -860 -300 -830 {lab=TAIL}
C {devices/lab_pin.sym} -300 -800 0 1 {name=l4 lab=TAIL}
C {devices/lab_pin.sym} -340 -800 0 0 {name=l5 lab=SUMP}
N -300 -770 -300 -620 {lab=FP}
N -520 -620 -300 -620 {lab=FP}
T {input pair, about 3.4 mS at 260 uA; short,
because its gate capacitance over Cint adds noise} -280 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -800 0 1 {name=MIN W=480 L=0.35 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 -860 300 -830 {lab=TAIL}
C {devices/lab_pin.sym} 300 -800 0 0 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 340 -800 0 1 {name=l7 lab=SUMN}
N 300 -770 300 -620 {lab=FN}
N 300 -620 520 -620 {lab=FN}
T {input pair} 100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 -920 0 0 {name=MSP W=450 L=0.5 nf=45 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -520 -950 -520 -1000 {lab=VDD}
C {devices/lab_pin.sym} -560 -920 0 0 {name=l8 lab=VBPS}
C {devices/lab_pin.sym} -520 -920 0 1 {name=l9 lab=VDD}
T {top source, 75 uA; wide for a
low vdsat, as are the cascodes} -760 -980 0 0 0.2 0.2 {}
N -520 -890 -520 -860 {lab=PXP}
N -520 -860 -520 -830 {lab=PXP}
C {sky130_fd_pr/pfet_01v8.sym} -540 -800 0 0 {name=MCPP W=300 L=0.5 nf=30 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -560 -800 0 0 {name=l10 lab=VBPC}
C {devices/lab_pin.sym} -520 -800 0 1 {name=l11 lab=VDD}
T {p cascode, 55 uA} -480 -830 0 0 0.2 0.2 {}
N -520 -770 -520 -740 {lab=OUTP}
N -520 -740 -520 -710 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} -540 -680 0 0 {name=MCNP W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -560 -680 0 0 {name=l12 lab=VBNC}
C {devices/lab_pin.sym} -520 -680 0 1 {name=l13 lab=VSS}
T {n cascode, 55 uA} -480 -710 0 0 0.2 0.2 {}
N -520 -650 -520 -620 {lab=FP}
N -520 -620 -520 -590 {lab=FP}
C {sky130_fd_pr/nfet_01v8.sym} -540 -560 0 0 {name=MKP W=340 L=0.5 nf=34 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -560 -560 0 0 {name=l14 lab=VBNS}
C {devices/lab_pin.sym} -520 -560 0 1 {name=l15 lab=VSS}
T {folding sink, 315 uA; short and wide for a
low vdsat and a light FP; 34 fingers of its
replica MB6} -480 -590 0 0 0.2 0.2 {}
N -520 -530 -520 -480 {lab=VSS}
N -520 -480 0 -480 {lab=VSS}
N 0 -480 520 -480 {lab=VSS}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 -920 0 1 {name=MSN W=450 L=0.5 nf=45 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 520 -950 520 -1000 {lab=VDD}
C {devices/lab_pin.sym} 560 -920 0 1 {name=l17 lab=VBPS}
C {devices/lab_pin.sym} 520 -920 0 0 {name=l18 lab=VDD}
T {top source} 600 -980 0 0 0.2 0.2 {}
N 520 -890 520 -860 {lab=PXN}
N 520 -860 520 -830 {lab=PXN}
C {sky130_fd_pr/pfet_01v8.sym} 540 -800 0 1 {name=MCPN W=300 L=0.5 nf=30 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -800 0 1 {name=l19 lab=VBPC}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l20 lab=VDD}
T {p cascode} 380 -830 0 0 0.2 0.2 {}
N 520 -770 520 -740 {lab=OUTN}
N 520 -740 520 -710 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 540 -680 0 1 {name=MCNN W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l21 lab=VBNC}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l22 lab=VSS}
T {n cascode} 380 -710 0 0 0.2 0.2 {}
N 520 -650 520 -620 {lab=FN}
N 520 -620 520 -590 {lab=FN}
C {sky130_fd_pr/nfet_01v8.sym} 540 -560 0 1 {name=MKN W=340 L=0.5 nf=34 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -560 0 1 {name=l23 lab=VBNS}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l24 lab=VSS}
T {folding sink} 380 -590 0 0 0.2 0.2 {}
N 520 -530 520 -480 {lab=VSS}
T {Common-mode sense and injection} -760 -1100 0 0 0.3 0.3 {}
N -660 -860 -520 -860 {lab=PXP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 -830 0 0 {name=MQP W=16 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -700 -830 0 0 {name=l25 lab=VCMS}
C {devices/lab_pin.sym} -660 -830 0 1 {name=l26 lab=VSS}
N -660 -800 -660 -770 {lab=CT}
C {devices/lab_pin.sym} -660 -770 0 0 {name=l27 lab=CT}
T {sense half, 20 uA into PXP;
short, to keep its gate load small} -900 -780 0 0 0.2 0.2 {}
N 520 -860 660 -860 {lab=PXN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -830 0 1 {name=MQN W=16 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 700 -830 0 1 {name=l28 lab=VCMS}
C {devices/lab_pin.sym} 660 -830 0 0 {name=l29 lab=VSS}
N 660 -800 660 -770 {lab=CT}
C {devices/lab_pin.sym} 660 -770 0 1 {name=l30 lab=CT}
T {sense half, 20 uA into PXN} 700 -780 0 0 0.2 0.2 {}
T {Integrating capacitors, clear and output sense} -1100 -1100 0 0 0.3 0.3 {}
N -800 -800 -800 -740 {lab=OUTP}
N -800 -740 -520 -740 {lab=OUTP}
N -800 -740 -800 -580 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -640 0 0 {name=CIP1 model=cap_mim_m3_1 W=10.62 L=10.62 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -980 -640 0 0 {name=CIP2 model=cap_mim_m3_1 W=10.62 L=10.62 MF=1 spiceprefix=X}
T {Cint, two units of 0.23 pF
for the common-centroid array;
the layout adds about 22 fF of fringe} -1100 -560 0 0 0.2 0.2 {}
N -900 -670 -900 -700 {lab=SUMP}
N -980 -670 -980 -700 {lab=SUMP}
N -980 -700 -900 -700 {lab=SUMP}
N -900 -700 -860 -700 {lab=SUMP}
C {devices/lab_pin.sym} -860 -700 0 1 {name=l31 lab=SUMP}
N -1060 -700 -980 -700 {lab=SUMP}
N -1060 -700 -1060 -670 {lab=SUMP}
N -900 -610 -900 -580 {lab=OUTP}
N -980 -610 -980 -580 {lab=OUTP}
N -980 -580 -900 -580 {lab=OUTP}
N -900 -580 -800 -580 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -640 0 0 {name=MCP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1100 -640 0 0 {name=l32 lab=CLRD}
C {devices/lab_pin.sym} -1060 -640 0 1 {name=l33 lab=VSS}
N -1060 -610 -1060 -590 {lab=VREF}
C {devices/lab_pin.sym} -1060 -590 0 0 {name=l34 lab=VREF}
T {clear to VREF} -1200 -700 0 0 0.2 0.2 {}
N -800 -580 -800 -550 {lab=OUTP}
N -800 -580 -720 -580 {lab=OUTP}
N -720 -580 -720 -550 {lab=OUTP}
C {sky130_fd_pr/res_high_po.sym} -800 -520 0 0 {name=RCP W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -820 -520 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -720 -520 2 0 {name=CCP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N -800 -490 -800 -460 {lab=VCMS}
N -720 -490 -720 -460 {lab=VCMS}
N -800 -460 -720 -460 {lab=VCMS}
N -720 -460 -680 -460 {lab=VCMS}
C {devices/lab_pin.sym} -680 -460 0 1 {name=l36 lab=VCMS}
T {averaging resistor, about 1.1 MOhm;
linear over the whole output swing} -1000 -430 0 0 0.2 0.2 {}
T {bypass, large against the sense gates
and the resistor's own capacitance} -700 -540 0 0 0.2 0.2 {}
N 800 -800 800 -740 {lab=OUTN}
N 520 -740 800 -740 {lab=OUTN}
N 800 -740 800 -580 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -640 0 0 {name=CIN1 model=cap_mim_m3_1 W=10.62 L=10.62 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -640 0 0 {name=CIN2 model=cap_mim_m3_1 W=10.62 L=10.62 MF=1 spiceprefix=X}
T {Cint} 1000 -560 0 0 0.2 0.2 {}
N 900 -670 900 -700 {lab=SUMN}
N 980 -670 980 -700 {lab=SUMN}
N 900 -700 980 -700 {lab=SUMN}
N 860 -700 900 -700 {lab=SUMN}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l37 lab=SUMN}
N 980 -700 1060 -700 {lab=SUMN}
N 1060 -700 1060 -670 {lab=SUMN}
N 900 -610 900 -580 {lab=OUTN}
N 980 -610 980 -580 {lab=OUTN}
N 900 -580 980 -580 {lab=OUTN}
N 800 -580 900 -580 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -640 0 1 {name=MCN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -640 0 1 {name=l38 lab=CLRD}
C {devices/lab_pin.sym} 1060 -640 0 0 {name=l39 lab=VSS}
N 1060 -610 1060 -590 {lab=VREF}
C {devices/lab_pin.sym} 1060 -590 0 1 {name=l40 lab=VREF}
T {clear to VREF} 1100 -700 0 0 0.2 0.2 {}
N 800 -580 800 -550 {lab=OUTN}
N 720 -580 800 -580 {lab=OUTN}
N 720 -580 720 -550 {lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 800 -520 0 1 {name=RCN W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -520 2 0 {name=CCN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N 800 -490 800 -460 {lab=VCMS}
N 720 -490 720 -460 {lab=VCMS}
N 720 -460 800 -460 {lab=VCMS}
N 680 -460 720 -460 {lab=VCMS}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l42 lab=VCMS}
T {averaging resistor} 840 -430 0 0 0.2 0.2 {}
T {Input resistors and steering} -1560 -1100 0 0 0.3 0.3 {}
N -1500 -1000 -1500 -930 {lab=PRE}
C {sky130_fd_pr/res_high_po.sym} -1500 -900 0 0 {name=RA1 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1520 -900 0 0 {name=l43 lab=VSS}
N -1500 -870 -1500 -850 {}
C {sky130_fd_pr/res_high_po.sym} -1500 -820 0 0 {name=RA2 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1520 -820 0 0 {name=l44 lab=VSS}
N -1500 -790 -1500 -770 {}
C {sky130_fd_pr/res_high_po.sym} -1500 -740 0 0 {name=RA3 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1520 -740 0 0 {name=l45 lab=VSS}
N -1500 -710 -1500 -690 {}
C {sky130_fd_pr/res_high_po.sym} -1500 -660 0 0 {name=RA4 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1520 -660 0 0 {name=l46 lab=VSS}
T {Ra in four equal segments
for the interleaved layout;
about 77 kOhm with its switch;
0.35 um wide, where the kit's
width term offsets most of its
sheet term at the corners} -1460 -900 0 0 0.2 0.2 {}
N -1500 -630 -1500 -600 {lab=RA}
N -1500 -600 -1440 -600 {lab=RA}
N -1440 -600 -1340 -600 {lab=RA}
N -1340 -600 -1240 -600 {lab=RA}
C {sky130_fd_pr/nfet_01v8.sym} -1460 -570 0 0 {name=MPA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 -570 0 0 {name=l47 lab=PHIRB}
C {devices/lab_pin.sym} -1440 -570 0 1 {name=l48 lab=VSS}
N -1440 -540 -1440 -510 {lab=PA}
C {sky130_fd_pr/nfet_01v8.sym} -1460 -480 0 0 {name=MPA2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 -480 0 0 {name=l49 lab=PHISB}
C {devices/lab_pin.sym} -1440 -480 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -1440 -450 0 1 {name=l51 lab=VREF}
T {park at VREF
outside the windows} -1600 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1360 -570 0 0 {name=MSAN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1380 -570 0 0 {name=l52 lab=PHISD}
C {devices/lab_pin.sym} -1340 -570 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} -1340 -540 0 1 {name=l54 lab=SUMN}
C {sky130_fd_pr/nfet_01v8.sym} -1260 -570 0 0 {name=MSAP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 -570 0 0 {name=l55 lab=PHIRD}
C {devices/lab_pin.sym} -1240 -570 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} -1240 -540 0 1 {name=l57 lab=SUMP}
T {steering at virtual ground,
about 0.5 kOhm, crossed in PHIS} -1340 -500 0 0 0.2 0.2 {}
N 1500 -1000 1500 -930 {lab=INV}
C {sky130_fd_pr/res_high_po.sym} 1500 -900 0 1 {name=RB1 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l58 lab=VSS}
N 1500 -870 1500 -850 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -820 0 1 {name=RB2 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -820 0 1 {name=l59 lab=VSS}
N 1500 -790 1500 -770 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -740 0 1 {name=RB3 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -740 0 1 {name=l60 lab=VSS}
N 1500 -710 1500 -690 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -660 0 1 {name=RB4 W=0.35 L=18.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -660 0 1 {name=l61 lab=VSS}
T {Rb, as Ra} 1360 -900 0 0 0.2 0.2 {}
N 1500 -630 1500 -600 {lab=RB}
N 1440 -600 1500 -600 {lab=RB}
N 1340 -600 1440 -600 {lab=RB}
N 1240 -600 1340 -600 {lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -570 0 1 {name=MPB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -570 0 1 {name=l62 lab=PHIRB}
C {devices/lab_pin.sym} 1440 -570 0 0 {name=l63 lab=VSS}
N 1440 -540 1440 -510 {lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -480 0 1 {name=MPB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -480 0 1 {name=l64 lab=PHISB}
C {devices/lab_pin.sym} 1440 -480 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1440 -450 0 0 {name=l66 lab=VREF}
T {park} 1500 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -570 0 1 {name=MSBP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l67 lab=PHISD}
C {devices/lab_pin.sym} 1340 -570 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l69 lab=SUMP}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -570 0 1 {name=MSBN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l70 lab=PHIRD}
C {devices/lab_pin.sym} 1240 -570 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1240 -540 0 0 {name=l72 lab=SUMN}
T {steering} 1200 -500 0 0 0.2 0.2 {}
T {Output short and common-mode reference} -160 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -360 0 0 {name=MQR W=32 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -390 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l74 lab=VCM}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l75 lab=VSS}
T {reference half, as wide
as both sense halves} -320 -420 0 0 0.2 0.2 {}
N -80 -330 -80 -315 {lab=CT}
N -80 -315 -80 -300 {lab=CT}
N -80 -315 -40 -315 {lab=CT}
C {devices/lab_pin.sym} -40 -315 0 1 {name=l76 lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} -100 -270 0 0 {name=MQT W=80 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l77 lab=IBIAS}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -80 -240 0 1 {name=l79 lab=VSS}
T {sense tail, 80 uA} -280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -370 0 0 {name=RD1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l81 lab=VSS}
N 100 -340 100 -330 {lab=VCM}
N 100 -330 100 -320 {lab=VCM}
N 100 -330 160 -330 {lab=VCM}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l82 lab=VCM}
C {sky130_fd_pr/res_high_po.sym} 100 -290 0 0 {name=RD2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -290 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l84 lab=VSS}
T {VDD/2 divider, 7 uA} 130 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -360 0 0 {name=MCON W=14 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l85 lab=CLRD}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -360 0 0 {name=MCOP W=14 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l87 lab=CLRB}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l88 lab=VDD}
N 320 -390 480 -390 {lab=OUTP}
N 480 -390 540 -390 {lab=OUTP}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l89 lab=OUTP}
N 320 -330 480 -330 {lab=OUTN}
N 480 -330 540 -330 {lab=OUTN}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l90 lab=OUTN}
T {output short, lvt pair
conducts near mid-rail at 1.62 V} 340 -300 0 0 0.2 0.2 {}
T {Bias from IBIAS} -760 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=MB1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -720 100 -720 40 {lab=IBIAS}
N -720 40 -680 40 {lab=IBIAS}
N -680 40 -680 70 {lab=IBIAS}
N -680 0 -680 40 {lab=IBIAS}
C {devices/lab_pin.sym} -680 0 0 1 {name=l91 lab=IBIAS}
C {devices/lab_pin.sym} -680 100 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} -680 130 0 1 {name=l93 lab=VSS}
T {input diode, 10 uA} -780 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 100 0 0 {name=MB2 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -600 100 0 0 {name=l94 lab=IBIAS}
C {devices/lab_pin.sym} -560 100 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} -560 130 0 1 {name=l96 lab=VSS}
T {20 uA} -600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 -60 0 0 {name=MB3 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -560 -90 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -560 -60 0 1 {name=l98 lab=VDD}
N -600 -60 -600 -10 {lab=VBP}
N -600 -10 -560 -10 {lab=VBP}
N -560 -30 -560 -10 {lab=VBP}
N -560 -10 -560 70 {lab=VBP}
C {devices/lab_pin.sym} -600 -60 0 0 {name=l99 lab=VBP}
T {tail diode, one finger of MTAIL} -660 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -60 0 0 {name=MB4B W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 -60 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} -400 -90 0 1 {name=l101 lab=STACK}
C {sky130_fd_pr/pfet_01v8.sym} -420 -120 0 0 {name=MB4A W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 -120 0 0 {name=l208 lab=VBP}
C {devices/lab_pin.sym} -400 -150 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} -400 -120 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} -400 -60 0 1 {name=l102 lab=VDD}
T {9.3 uA sink reference, two tail fingers in
series, so the sinks track the tail in every
corner} -540 -230 0 0 0.2 0.2 {}
N -400 -30 -400 -10 {lab=VBNS}
N -400 -10 -400 10 {lab=VBNS}
C {sky130_fd_pr/nfet_01v8.sym} -420 40 0 0 {name=MB5 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 40 0 0 {name=l103 lab=VBNC}
C {devices/lab_pin.sym} -400 40 0 1 {name=l104 lab=VSS}
T {cascode replica} -380 60 0 0 0.2 0.2 {}
N -400 70 -400 110 {lab=FR}
C {sky130_fd_pr/nfet_01v8.sym} -420 140 0 0 {name=MB6 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -440 140 -480 140 {lab=VBNS}
N -480 140 -480 -10 {lab=VBNS}
N -480 -10 -400 -10 {lab=VBNS}
C {devices/lab_pin.sym} -480 -10 0 0 {name=l179 lab=VBNS}
C {devices/lab_pin.sym} -400 140 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} -400 170 0 1 {name=l106 lab=VSS}
T {sink replica, one finger
of MKP at its drain voltage} -380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -60 0 0 {name=MB7 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l107 lab=VBP}
C {devices/lab_pin.sym} -240 -90 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} -240 -60 0 1 {name=l109 lab=VDD}
T {10 uA} -220 -110 0 0 0.2 0.2 {}
N -240 -30 -240 -10 {lab=VBNC}
N -240 -10 -240 10 {lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} -260 40 0 0 {name=MB8 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 40 -280 -10 {lab=VBNC}
N -280 -10 -240 -10 {lab=VBNC}
C {devices/lab_pin.sym} -280 -10 0 0 {name=l180 lab=VBNC}
C {devices/lab_pin.sym} -240 40 0 1 {name=l110 lab=VSS}
T {at the n cascode's current density} -220 30 0 0 0.2 0.2 {}
N -240 70 -240 80 {lab=NCB}
C {sky130_fd_pr/res_high_po.sym} -240 110 0 0 {name=RNC W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -260 110 0 0 {name=l111 lab=VSS}
N -240 140 -240 170 {lab=VSS}
T {sets the folding nodes 35 to 50 mV
past the sinks' vdsat, which leaves the
output its swing at 1.62 V} -220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -60 0 0 {name=MB11 W=60 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l114 lab=VDD}
T {top source replica,
six fingers of MSP} 60 -110 0 0 0.2 0.2 {}
N 40 -30 40 10 {lab=PR}
C {sky130_fd_pr/pfet_01v8.sym} 20 40 0 0 {name=MB10 W=60 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 0 40 0 0 {name=l115 lab=VBPC}
C {devices/lab_pin.sym} 40 40 0 1 {name=l116 lab=VDD}
T {cascode replica} 60 30 0 0 0.2 0.2 {}
N 40 70 40 90 {lab=VBPS}
N 40 90 40 110 {lab=VBPS}
N -20 -60 0 -60 {lab=VBPS}
N -20 -60 -20 90 {lab=VBPS}
N -20 90 40 90 {lab=VBPS}
C {devices/lab_pin.sym} -20 90 0 0 {name=l181 lab=VBPS}
C {sky130_fd_pr/nfet_01v8.sym} 20 140 0 0 {name=MB9 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 0 140 0 0 {name=l117 lab=IBIAS}
C {devices/lab_pin.sym} 40 140 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 40 170 0 1 {name=l119 lab=VSS}
T {10 uA} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -60 0 0 {name=RPC W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
N 220 -130 220 -90 {lab=VDD}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l121 lab=VSS}
T {sets the top source drains 15 to 45 mV
past their vdsat, as RNC for the n side} 240 -210 0 0 0.2 0.2 {}
N 220 -30 220 10 {lab=PCB}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MB13 W=60 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 40 0 1 {name=l122 lab=VDD}
T {at the p cascode's density} 260 30 0 0 0.2 0.2 {}
N 220 70 220 90 {lab=VBPC}
N 220 90 220 110 {lab=VBPC}
N 180 40 180 90 {lab=VBPC}
N 180 90 220 90 {lab=VBPC}
C {devices/lab_pin.sym} 180 90 0 0 {name=l182 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MB12 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 140 0 0 {name=l123 lab=IBIAS}
C {devices/lab_pin.sym} 220 140 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 220 170 0 1 {name=l125 lab=VSS}
T {10 uA} 240 160 0 0 0.2 0.2 {}
T {Window and clear drivers} -1560 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 0 0 0 {name=MD1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 -30 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} -1480 0 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1500 100 0 0 {name=MD1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 100 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} -1480 130 0 1 {name=l129 lab=VSS}
N -1520 0 -1520 50 {lab=PHIR}
N -1520 50 -1520 100 {lab=PHIR}
C {devices/lab_pin.sym} -1520 50 0 0 {name=l130 lab=PHIR}
N -1480 30 -1480 50 {lab=PHIRB}
N -1480 50 -1480 70 {lab=PHIRB}
N -1480 50 -1400 50 {lab=PHIRB}
N -1400 50 -1320 50 {lab=PHIRB}
C {sky130_fd_pr/pfet_01v8.sym} -1300 0 0 0 {name=MD2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 -30 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} -1280 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 100 0 0 {name=MD2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 100 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} -1280 130 0 1 {name=l134 lab=VSS}
N -1320 0 -1320 50 {lab=PHIRB}
N -1320 50 -1320 100 {lab=PHIRB}
C {devices/lab_pin.sym} -1400 50 0 1 {name=l135 lab=PHIRB}
N -1280 30 -1280 50 {lab=PHIRD}
N -1280 50 -1280 70 {lab=PHIRD}
N -1280 50 -1200 50 {lab=PHIRD}
C {devices/lab_pin.sym} -1200 50 0 1 {name=l136 lab=PHIRD}
T {window drivers, the same for PHIR and PHIS
so that both windows get equal edges} -1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 220 0 0 {name=MD3P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 190 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} -1480 220 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1500 320 0 0 {name=MD3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 320 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} -1480 350 0 1 {name=l140 lab=VSS}
N -1520 220 -1520 270 {lab=PHIS}
N -1520 270 -1520 320 {lab=PHIS}
C {devices/lab_pin.sym} -1520 270 0 0 {name=l141 lab=PHIS}
N -1480 250 -1480 270 {lab=PHISB}
N -1480 270 -1480 290 {lab=PHISB}
N -1480 270 -1400 270 {lab=PHISB}
N -1400 270 -1320 270 {lab=PHISB}
C {sky130_fd_pr/pfet_01v8.sym} -1300 220 0 0 {name=MD4P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 190 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} -1280 220 0 1 {name=l143 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 320 0 0 {name=MD4N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 320 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} -1280 350 0 1 {name=l145 lab=VSS}
N -1320 220 -1320 270 {lab=PHISB}
N -1320 270 -1320 320 {lab=PHISB}
C {devices/lab_pin.sym} -1400 270 0 1 {name=l146 lab=PHISB}
N -1280 250 -1280 270 {lab=PHISD}
N -1280 270 -1280 290 {lab=PHISD}
N -1280 270 -1200 270 {lab=PHISD}
C {devices/lab_pin.sym} -1200 270 0 1 {name=l147 lab=PHISD}
C {sky130_fd_pr/pfet_01v8.sym} -1500 440 0 0 {name=MD5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 410 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} -1480 440 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1500 540 0 0 {name=MD5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1480 540 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} -1480 570 0 1 {name=l151 lab=VSS}
N -1520 440 -1520 490 {lab=CLR}
N -1520 490 -1520 540 {lab=CLR}
C {devices/lab_pin.sym} -1520 490 0 0 {name=l152 lab=CLR}
N -1480 470 -1480 490 {lab=CLRB}
N -1480 490 -1480 510 {lab=CLRB}
N -1480 490 -1400 490 {lab=CLRB}
N -1400 490 -1320 490 {lab=CLRB}
C {sky130_fd_pr/pfet_01v8.sym} -1300 440 0 0 {name=MD6P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 410 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} -1280 440 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 540 0 0 {name=MD6N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1280 540 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} -1280 570 0 1 {name=l156 lab=VSS}
N -1320 440 -1320 490 {lab=CLRB}
N -1320 490 -1320 540 {lab=CLRB}
C {devices/lab_pin.sym} -1400 490 0 1 {name=l157 lab=CLRB}
N -1280 470 -1280 490 {lab=CLRD}
N -1280 490 -1280 510 {lab=CLRD}
N -1280 490 -1200 490 {lab=CLRD}
C {devices/lab_pin.sym} -1200 490 0 1 {name=l158 lab=CLRD}
T {clear driver} -1160 460 0 0 0.2 0.2 {}
T {minimum inverter,
pfet twice the nfet} -1470 140 0 0 0.15 0.15 {}
T {minimum inverter,
pfet twice the nfet} -1270 140 0 0 0.15 0.15 {}
T {minimum inverter,
pfet twice the nfet} -1470 360 0 0 0.15 0.15 {}
T {minimum inverter,
pfet twice the nfet} -1270 360 0 0 0.15 0.15 {}
T {minimum inverter,
pfet twice the nfet} -1470 580 0 0 0.15 0.15 {}
T {minimum inverter,
pfet twice the nfet} -1270 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -860 0 1 {name=l183 lab=TAIL}
C {devices/lab_pin.sym} -300 -620 0 0 {name=l184 lab=FP}
C {devices/lab_pin.sym} 300 -620 0 1 {name=l185 lab=FN}
C {devices/lab_pin.sym} -660 -860 0 0 {name=l186 lab=PXP}
C {devices/lab_pin.sym} 660 -860 0 1 {name=l187 lab=PXN}
C {devices/lab_pin.sym} -1500 -600 0 0 {name=l188 lab=RA}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l189 lab=RB}
C {devices/lab_pin.sym} -1440 -540 0 0 {name=l190 lab=PA}
C {devices/lab_pin.sym} 1440 -540 0 1 {name=l191 lab=PB}
C {devices/lab_pin.sym} -400 110 0 0 {name=l192 lab=FR}
C {devices/lab_pin.sym} -240 80 0 1 {name=l193 lab=NCB}
C {devices/lab_pin.sym} 40 10 0 1 {name=l194 lab=PR}
C {devices/lab_pin.sym} 220 10 0 1 {name=l195 lab=PCB}
C {devices/lab_pin.sym} -240 170 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} -1500 -850 0 0 {name=l196 lab=NA1}
C {devices/lab_pin.sym} -1500 -770 0 0 {name=l197 lab=NA2}
C {devices/lab_pin.sym} -1500 -690 0 0 {name=l198 lab=NA3}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l199 lab=NB1}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l200 lab=NB2}
C {devices/lab_pin.sym} 1500 -690 0 1 {name=l201 lab=NB3}
