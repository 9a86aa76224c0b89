v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -100 110 -100 {}
L 4 110 -100 110 100 {}
L 4 110 100 -110 100 {}
L 4 -110 100 -110 -100 {}
L 4 -130 -60 -110 -60 {}
L 4 130 0 110 0 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 20 -110 20 {}
L 4 -130 60 -110 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=IN dir=in}
B 5 127.5 -2.5 132.5 2.5 {name=PRE dir=out}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VREF dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=RST dir=in}
B 5 -132.5 57.5 -127.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 70 -125 0 0 0.2 0.2 {}
T {IN} -105 -67 0 0 0.2 0.2 {}
T {PRE} 105 -7 0 1 0.2 0.2 {}
T {VREF} -105 -27 0 0 0.2 0.2 {}
T {RST} -105 13 0 0 0.2 0.2 {}
T {IBIAS} -105 53 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
