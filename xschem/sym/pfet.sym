v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model nfin=@nfin l=@l"
template="name=N1 model=pmos_slvt nfin=1 l=21n"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -10 0 {}
A 4 -7.5 0 2.5 180 360 {}
L 4 10 0 20 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -25 0 0 0.15 0.15 {}
T {@model nfin=@nfin l=@l} 25 10 0 0 0.12 0.12 {}
