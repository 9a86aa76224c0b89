v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -310 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} 260 -150 0 1 {name=p2 lab=VREF}
C {devices/opin.sym} 700 -100 0 0 {name=p3 lab=INV}
C {devices/ipin.sym} -1000 200 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -1000 -500 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -1000 -460 0 1 {name=p6 lab=VSS}
T {bias} -1000 -580 0 0 0.4 0.4 {}
N -1000 200 -920 200 {lab=IBIAS}
N -920 200 -920 230 {lab=IBIAS}
N -920 230 -920 270 {lab=IBIAS}
N -920 230 -840 230 {lab=IBIAS}
N -840 230 -840 300 {lab=IBIAS}
N -880 300 -840 300 {lab=IBIAS}
N -840 300 -720 300 {lab=IBIAS}
T {input diode, 10 uA} -930 360 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 1 {name=MB0 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -920 300 -920 330 {lab=VSS}
C {devices/lab_pin.sym} -920 330 0 0 {name=l1 lab=VSS}
T {2 units, 20 uA} -670 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=MB1 W=2 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 300 -680 330 {lab=VSS}
C {devices/lab_pin.sym} -680 330 0 1 {name=l2 lab=VSS}
T {PMOS unit, 20 uA,
wide for the tail's headroom at 1.62 V} -650 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=MP0 W=12 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 -430 -680 -400 {lab=VDD}
C {devices/lab_pin.sym} -680 -430 0 1 {name=l3 lab=VDD}
N -680 -370 -680 -340 {lab=PB}
N -680 -340 -680 270 {lab=PB}
N -720 -400 -750 -400 {lab=PB}
N -750 -400 -750 -340 {lab=PB}
N -750 -340 -680 -340 {lab=PB}
N -680 -340 -40 -340 {lab=PB}
N -40 -340 -40 -480 {lab=PB}
N -40 -400 -20 -400 {lab=PB}
N -40 -480 460 -480 {lab=PB}
N 460 -480 460 -400 {lab=PB}
N 460 -400 480 -400 {lab=PB}
C {devices/lab_wire.sym} -680 0 0 0 {name=l4 lab=PB}
T {tail, 5 units, 100 uA} 30 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 W=12 L=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -430 20 -400 {lab=VDD}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l6 lab=VDD}
N 20 -370 20 -250 {lab=TAIL}
N -100 -250 20 -250 {lab=TAIL}
N 20 -250 80 -250 {lab=TAIL}
N 80 -250 140 -250 {lab=TAIL}
N -100 -250 -100 -180 {lab=TAIL}
N 140 -250 140 -180 {lab=TAIL}
C {devices/lab_wire.sym} -40 -250 0 0 {name=l7 lab=TAIL}
T {input network} -600 -580 0 0 0.4 0.4 {}
N -600 -310 -540 -310 {lab=PRE}
N -540 -310 -300 -310 {lab=PRE}
N -540 -310 -540 -280 {lab=PRE}
N -300 -310 -300 -280 {lab=PRE}
T {input, 40 kOhm} -525 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -540 -250 0 0 {name=RIN W=1 L=122 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -250 0 0 {name=l8 lab=VSS}
T {0.1 pF,
keeps gain flat} -260 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -250 0 0 {name=CNI model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N -540 -220 -540 -150 {lab=SUM}
N -540 -150 -540 -110 {lab=SUM}
N -300 -220 -300 -150 {lab=SUM}
N -300 -150 -300 -110 {lab=SUM}
N -540 -150 -300 -150 {lab=SUM}
N -300 -150 -220 -150 {lab=SUM}
N -220 -150 -140 -150 {lab=SUM}
C {devices/lab_wire.sym} -180 -150 0 0 {name=l9 lab=SUM}
T {feedback,
equal to RIN} -525 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -540 -80 0 0 {name=RF W=1 L=122 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -80 0 0 {name=l10 lab=VSS}
T {0.1 pF, cancels
pair gate pole} -290 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -80 0 0 {name=CNF model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N -540 -50 -540 -20 {lab=INV}
N -300 -50 -300 -20 {lab=INV}
N -540 -20 -300 -20 {lab=INV}
N -580 -20 -540 -20 {lab=INV}
N -580 -20 -580 320 {lab=INV}
N -580 320 300 320 {lab=INV}
N 300 240 300 320 {lab=INV}
T {amplifier} -100 -580 0 0 0.4 0.4 {}
T {inverting input,
0.4 mS at 50 uA} -150 -215 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -150 0 0 {name=M1 W=32 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -100 -150 0 1 {name=l12 lab=VDD}
T {reference input,
matched to M1} 190 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -150 0 1 {name=M2 W=32 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l13 lab=VDD}
N 180 -150 260 -150 {lab=VREF}
N -100 -120 -100 60 {lab=D1}
N -100 60 -100 120 {lab=D1}
N 20 150 20 60 {lab=D1}
N 20 60 -40 60 {lab=D1}
N -40 60 -100 60 {lab=D1}
C {devices/lab_wire.sym} -100 0 0 0 {name=l14 lab=D1}
N 140 -120 140 0 {lab=X1}
N 140 0 140 120 {lab=X1}
N 140 0 200 0 {lab=X1}
N 200 0 300 0 {lab=X1}
N 300 0 300 30 {lab=X1}
N 300 0 420 0 {lab=X1}
N 420 0 420 150 {lab=X1}
N 420 150 480 150 {lab=X1}
C {devices/lab_wire.sym} 140 -60 0 1 {name=l15 lab=X1}
T {mirror load, lvt and wide,
so that D1 leaves the pair
0.1 V at fs and 85 C} -200 80 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 150 0 1 {name=M3 W=60 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -100 150 0 0 {name=l16 lab=VSS}
T {mirror load} 150 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 150 0 0 {name=M4 W=60 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 150 0 1 {name=l17 lab=VSS}
N -60 150 20 150 {lab=D1}
N 20 150 100 150 {lab=D1}
N -100 180 -100 220 {lab=S3}
C {devices/lab_wire.sym} -100 200 0 0 {name=l18 lab=S3}
N 140 180 140 220 {lab=S4}
C {devices/lab_wire.sym} 140 200 0 1 {name=l19 lab=S4}
T {degeneration, 1.6 kOhm,
cuts load noise} -140 270 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -100 250 0 0 {name=RS3 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 250 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -100 280 0 0 {name=l21 lab=VSS}
T {degeneration} 180 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 140 250 0 1 {name=RS4 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 140 280 0 1 {name=l23 lab=VSS}
T {output stage} 460 -580 0 0 0.4 0.4 {}
T {output load, 8 units, 160 uA} 530 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MP2 W=12 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 520 -430 520 -400 {lab=VDD}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l25 lab=VDD}
N 520 -370 520 -100 {lab=INV}
N 520 -100 520 120 {lab=INV}
N 520 -100 600 -100 {lab=INV}
N 600 -100 650 -100 {lab=INV}
N 650 -100 700 -100 {lab=INV}
N 600 -100 600 240 {lab=INV}
N 300 240 600 240 {lab=INV}
N 300 210 300 240 {lab=INV}
T {output, low Vdsat for INV
down to 0.25 V; X1 then
sits near D1} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M5 W=128 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 520 150 520 180 {lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l26 lab=VSS}
T {7 kOhm, LHP zero} 325 8 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 60 0 0 {name=RZ W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 60 0 0 {name=l27 lab=VSS}
N 300 90 300 150 {lab=CZ}
C {devices/lab_wire.sym} 300 120 0 1 {name=l28 lab=CZ}
T {Miller, 0.2 pF} 320 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 180 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {wire loads} 640 -300 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 650 -90 0 0 {name=C1 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 200 10 0 0 {name=C2 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} -220 -140 0 0 {name=C3 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} -40 70 0 0 {name=C4 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 80 -240 0 0 {name=C5 gnd=VSS value=2f m=1}
