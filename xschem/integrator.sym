v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 130 -140 130 140 {}
L 4 130 140 -130 140 {}
L 4 -130 140 -130 -140 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 -150 100 -130 100 {}
L 4 130 -40 150 -40 {}
L 4 130 40 150 40 {}
L 4 -40 140 -40 160 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=PRE dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=INV dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VREF dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=PHIR dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=PHIS dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=CLR dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=OUTP dir=out}
B 5 147.5 37.5 152.5 42.5 {name=OUTN dir=out}
B 5 -42.5 157.5 -37.5 162.5 {name=IBIAS dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@symname} -50 -20 0 0 0.3 0.3 {}
T {@name} 90 -165 0 0 0.2 0.2 {}
T {PRE} -125 -107 0 0 0.2 0.2 {}
T {INV} -125 -67 0 0 0.2 0.2 {}
T {VREF} -125 -27 0 0 0.2 0.2 {}
T {PHIR} -125 13 0 0 0.2 0.2 {}
T {PHIS} -125 53 0 0 0.2 0.2 {}
T {CLR} -125 93 0 0 0.2 0.2 {}
T {OUTP} 125 -47 0 1 0.2 0.2 {}
T {OUTN} 125 33 0 1 0.2 0.2 {}
T {IBIAS} -55 115 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
