v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=P dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ROW dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ROWB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=BUS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.15 0.15 {}
T {P} -55 -25 0 0 0.1 0.1 {}
T {ROW} -55 -5 0 0 0.1 0.1 {}
T {ROWB} -55 15 0 0 0.1 0.1 {}
T {BUS} 30 -5 0 0 0.1 0.1 {}
