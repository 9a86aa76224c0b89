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
L 4 -130 -40 -110 -40 {}
L 4 -130 0 -110 0 {}
L 4 130 0 110 0 {}
L 4 -130 40 -110 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=PRE dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=VREF dir=in}
B 5 127.5 -2.5 132.5 2.5 {name=INV dir=out}
B 5 -132.5 37.5 -127.5 42.5 {name=IBIAS dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -25 -10 0 0 0.3 0.3 {}
T {@name} 70 -125 0 0 0.2 0.2 {}
T {PRE} -105 -47 0 0 0.2 0.2 {}
T {VREF} -105 -7 0 0 0.2 0.2 {}
T {INV} 105 -7 0 1 0.2 0.2 {}
T {IBIAS} -105 33 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
