v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND REFERENCE} -300 240 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=NENP model=pmos_lvt nfin=1 l=21n}
T {1 fin: static enable} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VDD}
C {nfet.sym} 400 300 0 0 {name=NENN model=nmos_lvt nfin=1 l=21n}
T {1 fin: static enable} 460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l8 lab=VSS}
C {nfet.sym} 1200 300 0 0 {name=NBTN model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only, no DC current} 1260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l13 lab=IBCP}
C {lab_pin.sym} 1180 300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1220 330 0 1 {name=l15 lab=PBIAS}
C {lab_pin.sym} 1220 300 0 1 {name=l16 lab=VSS}
C {pfet.sym} 1600 300 0 0 {name=NBTP model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only, no DC current} 1660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 1 {name=l17 lab=IBCP}
C {lab_pin.sym} 1580 300 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1620 330 0 1 {name=l19 lab=PBIAS}
C {lab_pin.sym} 1620 300 0 1 {name=l20 lab=VDD}
C {pfet.sym} 2000 300 0 0 {name=NBOFF model=pmos_lvt nfin=1 l=21n}
T {1 fin: parks the mirrors off} 2060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 2020 330 0 1 {name=l23 lab=PBIAS}
C {lab_pin.sym} 2020 300 0 1 {name=l24 lab=VDD}
C {pfet.sym} 2400 300 0 0 {name=NAOFF model=pmos_lvt nfin=1 l=21n}
T {1 fin: parks the sources off} 2460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 2420 330 0 1 {name=l27 lab=PAMP}
C {lab_pin.sym} 2420 300 0 1 {name=l28 lab=VDD}
C {nfet.sym} 2800 300 0 0 {name=NNOFF model=nmos_lvt nfin=1 l=21n}
T {1 fin: parks the sinks off} 2860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 1 {name=l29 lab=NBIAS}
C {lab_pin.sym} 2780 300 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 2820 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l32 lab=VSS}
T {SINK BIAS} -300 500 0 0 0.4 0.4 {}
T {SOURCES AND SINKS} -300 760 0 0 0.4 0.4 {}
T {The sinks mirror the reference. The replica amplifier sets the source gate PAMP so that the replica node sits at VCTRL, which matches the up current to the down current at the VCTRL in use.} -300 810 0 0 0.2 0.2 {}
C {pfet.sym} 0 1080 0 0 {name=NSRC model=pmos_lvt nfin=54 l=42n}
T {54 fins: nine fixed units of 6 fins, low density for headroom} 60 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1050 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l42 lab=PAMP}
C {lab_pin.sym} 20 1110 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 20 1080 0 1 {name=l44 lab=VDD}
C {pfet.sym} 800 1080 0 0 {name=NT3P model=pmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 860 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1050 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 1080 0 0 {name=l50 lab=T[3]}
C {lab_pin.sym} 820 1110 0 1 {name=l51 lab=TB3}
C {lab_pin.sym} 820 1080 0 1 {name=l52 lab=VDD}
C {nfet.sym} 1200 1080 0 0 {name=NT3N model=nmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 1260 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1050 0 1 {name=l53 lab=TB3}
C {lab_pin.sym} 1180 1080 0 0 {name=l54 lab=T[3]}
C {lab_pin.sym} 1220 1110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 1080 0 1 {name=l56 lab=VSS}
C {nfet.sym} 1600 1080 0 0 {name=NP3N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 1660 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1050 0 1 {name=l57 lab=PAMP}
C {lab_pin.sym} 1580 1080 0 0 {name=l58 lab=T[3]}
C {lab_pin.sym} 1620 1110 0 1 {name=l59 lab=PG3}
C {lab_pin.sym} 1620 1080 0 1 {name=l60 lab=VSS}
C {pfet.sym} 2000 1080 0 0 {name=NP3P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 2060 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1050 0 1 {name=l61 lab=PAMP}
C {lab_pin.sym} 1980 1080 0 0 {name=l62 lab=TB3}
C {lab_pin.sym} 2020 1110 0 1 {name=l63 lab=PG3}
C {lab_pin.sym} 2020 1080 0 1 {name=l64 lab=VDD}
C {pfet.sym} 2400 1080 0 0 {name=NP3OFF model=pmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 2460 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1050 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2380 1080 0 0 {name=l66 lab=T[3]}
C {lab_pin.sym} 2420 1110 0 1 {name=l67 lab=PG3}
C {lab_pin.sym} 2420 1080 0 1 {name=l68 lab=VDD}
C {pfet.sym} 2800 1080 0 0 {name=NSRC3 model=pmos_lvt nfin=48 l=42n}
T {48 fins: 8 units of trim} 2860 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1050 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2780 1080 0 0 {name=l70 lab=PG3}
C {lab_pin.sym} 2820 1110 0 1 {name=l71 lab=SP}
C {lab_pin.sym} 2820 1080 0 1 {name=l72 lab=VDD}
C {nfet.sym} 0 1340 0 0 {name=NN3N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 60 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1310 0 1 {name=l73 lab=NBIAS}
C {lab_pin.sym} -20 1340 0 0 {name=l74 lab=T[3]}
C {lab_pin.sym} 20 1370 0 1 {name=l75 lab=NG3}
C {lab_pin.sym} 20 1340 0 1 {name=l76 lab=VSS}
C {pfet.sym} 400 1340 0 0 {name=NN3P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 460 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1310 0 1 {name=l77 lab=NBIAS}
C {lab_pin.sym} 380 1340 0 0 {name=l78 lab=TB3}
C {lab_pin.sym} 420 1370 0 1 {name=l79 lab=NG3}
C {lab_pin.sym} 420 1340 0 1 {name=l80 lab=VDD}
C {nfet.sym} 800 1340 0 0 {name=NN3OFF model=nmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 860 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1310 0 1 {name=l81 lab=NG3}
C {lab_pin.sym} 780 1340 0 0 {name=l82 lab=TB3}
C {lab_pin.sym} 820 1370 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 1340 0 1 {name=l84 lab=VSS}
C {pfet.sym} 1600 1340 0 0 {name=NT2P model=pmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 1660 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1310 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 1340 0 0 {name=l90 lab=T[2]}
C {lab_pin.sym} 1620 1370 0 1 {name=l91 lab=TB2}
C {lab_pin.sym} 1620 1340 0 1 {name=l92 lab=VDD}
C {nfet.sym} 2000 1340 0 0 {name=NT2N model=nmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 2060 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1310 0 1 {name=l93 lab=TB2}
C {lab_pin.sym} 1980 1340 0 0 {name=l94 lab=T[2]}
C {lab_pin.sym} 2020 1370 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 1340 0 1 {name=l96 lab=VSS}
C {nfet.sym} 2400 1340 0 0 {name=NP2N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 2460 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1310 0 1 {name=l97 lab=PAMP}
C {lab_pin.sym} 2380 1340 0 0 {name=l98 lab=T[2]}
C {lab_pin.sym} 2420 1370 0 1 {name=l99 lab=PG2}
C {lab_pin.sym} 2420 1340 0 1 {name=l100 lab=VSS}
C {pfet.sym} 2800 1340 0 0 {name=NP2P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 2860 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1310 0 1 {name=l101 lab=PAMP}
C {lab_pin.sym} 2780 1340 0 0 {name=l102 lab=TB2}
C {lab_pin.sym} 2820 1370 0 1 {name=l103 lab=PG2}
C {lab_pin.sym} 2820 1340 0 1 {name=l104 lab=VDD}
C {pfet.sym} 0 1600 0 0 {name=NP2OFF model=pmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 60 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l106 lab=T[2]}
C {lab_pin.sym} 20 1630 0 1 {name=l107 lab=PG2}
C {lab_pin.sym} 20 1600 0 1 {name=l108 lab=VDD}
C {pfet.sym} 400 1600 0 0 {name=NSRC2 model=pmos_lvt nfin=24 l=42n}
T {24 fins: 4 units of trim} 460 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l110 lab=PG2}
C {lab_pin.sym} 420 1630 0 1 {name=l111 lab=SP}
C {lab_pin.sym} 420 1600 0 1 {name=l112 lab=VDD}
C {nfet.sym} 800 1600 0 0 {name=NN2N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 860 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l113 lab=NBIAS}
C {lab_pin.sym} 780 1600 0 0 {name=l114 lab=T[2]}
C {lab_pin.sym} 820 1630 0 1 {name=l115 lab=NG2}
C {lab_pin.sym} 820 1600 0 1 {name=l116 lab=VSS}
C {pfet.sym} 1200 1600 0 0 {name=NN2P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 1260 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l117 lab=NBIAS}
C {lab_pin.sym} 1180 1600 0 0 {name=l118 lab=TB2}
C {lab_pin.sym} 1220 1630 0 1 {name=l119 lab=NG2}
C {lab_pin.sym} 1220 1600 0 1 {name=l120 lab=VDD}
C {nfet.sym} 1600 1600 0 0 {name=NN2OFF model=nmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 1660 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 1 {name=l121 lab=NG2}
C {lab_pin.sym} 1580 1600 0 0 {name=l122 lab=TB2}
C {lab_pin.sym} 1620 1630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l124 lab=VSS}
C {pfet.sym} 2400 1600 0 0 {name=NT1P model=pmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 2460 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1570 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2380 1600 0 0 {name=l130 lab=T[1]}
C {lab_pin.sym} 2420 1630 0 1 {name=l131 lab=TB1}
C {lab_pin.sym} 2420 1600 0 1 {name=l132 lab=VDD}
C {nfet.sym} 2800 1600 0 0 {name=NT1N model=nmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 2860 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1570 0 1 {name=l133 lab=TB1}
C {lab_pin.sym} 2780 1600 0 0 {name=l134 lab=T[1]}
C {lab_pin.sym} 2820 1630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2820 1600 0 1 {name=l136 lab=VSS}
C {nfet.sym} 0 1860 0 0 {name=NP1N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 60 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1830 0 1 {name=l137 lab=PAMP}
C {lab_pin.sym} -20 1860 0 0 {name=l138 lab=T[1]}
C {lab_pin.sym} 20 1890 0 1 {name=l139 lab=PG1}
C {lab_pin.sym} 20 1860 0 1 {name=l140 lab=VSS}
C {pfet.sym} 400 1860 0 0 {name=NP1P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 460 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1830 0 1 {name=l141 lab=PAMP}
C {lab_pin.sym} 380 1860 0 0 {name=l142 lab=TB1}
C {lab_pin.sym} 420 1890 0 1 {name=l143 lab=PG1}
C {lab_pin.sym} 420 1860 0 1 {name=l144 lab=VDD}
C {pfet.sym} 800 1860 0 0 {name=NP1OFF model=pmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 860 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1830 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 780 1860 0 0 {name=l146 lab=T[1]}
C {lab_pin.sym} 820 1890 0 1 {name=l147 lab=PG1}
C {lab_pin.sym} 820 1860 0 1 {name=l148 lab=VDD}
C {pfet.sym} 1200 1860 0 0 {name=NSRC1 model=pmos_lvt nfin=12 l=42n}
T {12 fins: 2 units of trim} 1260 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1830 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1180 1860 0 0 {name=l150 lab=PG1}
C {lab_pin.sym} 1220 1890 0 1 {name=l151 lab=SP}
C {lab_pin.sym} 1220 1860 0 1 {name=l152 lab=VDD}
C {nfet.sym} 1600 1860 0 0 {name=NN1N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 1660 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1830 0 1 {name=l153 lab=NBIAS}
C {lab_pin.sym} 1580 1860 0 0 {name=l154 lab=T[1]}
C {lab_pin.sym} 1620 1890 0 1 {name=l155 lab=NG1}
C {lab_pin.sym} 1620 1860 0 1 {name=l156 lab=VSS}
C {pfet.sym} 2000 1860 0 0 {name=NN1P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 2060 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1830 0 1 {name=l157 lab=NBIAS}
C {lab_pin.sym} 1980 1860 0 0 {name=l158 lab=TB1}
C {lab_pin.sym} 2020 1890 0 1 {name=l159 lab=NG1}
C {lab_pin.sym} 2020 1860 0 1 {name=l160 lab=VDD}
C {nfet.sym} 2400 1860 0 0 {name=NN1OFF model=nmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 2460 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1830 0 1 {name=l161 lab=NG1}
C {lab_pin.sym} 2380 1860 0 0 {name=l162 lab=TB1}
C {lab_pin.sym} 2420 1890 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 1860 0 1 {name=l164 lab=VSS}
C {pfet.sym} 0 2120 0 0 {name=NT0P model=pmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 60 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2090 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 2120 0 0 {name=l170 lab=T[0]}
C {lab_pin.sym} 20 2150 0 1 {name=l171 lab=TB0}
C {lab_pin.sym} 20 2120 0 1 {name=l172 lab=VDD}
C {nfet.sym} 400 2120 0 0 {name=NT0N model=nmos_lvt nfin=1 l=21n}
T {1 fin: static trim} 460 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2090 0 1 {name=l173 lab=TB0}
C {lab_pin.sym} 380 2120 0 0 {name=l174 lab=T[0]}
C {lab_pin.sym} 420 2150 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 420 2120 0 1 {name=l176 lab=VSS}
C {nfet.sym} 800 2120 0 0 {name=NP0N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 860 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2090 0 1 {name=l177 lab=PAMP}
C {lab_pin.sym} 780 2120 0 0 {name=l178 lab=T[0]}
C {lab_pin.sym} 820 2150 0 1 {name=l179 lab=PG0}
C {lab_pin.sym} 820 2120 0 1 {name=l180 lab=VSS}
C {pfet.sym} 1200 2120 0 0 {name=NP0P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 1260 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2090 0 1 {name=l181 lab=PAMP}
C {lab_pin.sym} 1180 2120 0 0 {name=l182 lab=TB0}
C {lab_pin.sym} 1220 2150 0 1 {name=l183 lab=PG0}
C {lab_pin.sym} 1220 2120 0 1 {name=l184 lab=VDD}
C {pfet.sym} 1600 2120 0 0 {name=NP0OFF model=pmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 1660 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2090 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 2120 0 0 {name=l186 lab=T[0]}
C {lab_pin.sym} 1620 2150 0 1 {name=l187 lab=PG0}
C {lab_pin.sym} 1620 2120 0 1 {name=l188 lab=VDD}
C {pfet.sym} 2000 2120 0 0 {name=NSRC0 model=pmos_lvt nfin=6 l=42n}
T {6 fins: 1 unit of trim} 2060 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2090 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1980 2120 0 0 {name=l190 lab=PG0}
C {lab_pin.sym} 2020 2150 0 1 {name=l191 lab=SP}
C {lab_pin.sym} 2020 2120 0 1 {name=l192 lab=VDD}
C {nfet.sym} 2400 2120 0 0 {name=NN0N model=nmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 2460 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2090 0 1 {name=l193 lab=NBIAS}
C {lab_pin.sym} 2380 2120 0 0 {name=l194 lab=T[0]}
C {lab_pin.sym} 2420 2150 0 1 {name=l195 lab=NG0}
C {lab_pin.sym} 2420 2120 0 1 {name=l196 lab=VSS}
C {pfet.sym} 2800 2120 0 0 {name=NN0P model=pmos_lvt nfin=1 l=21n}
T {1 fin: gate line only} 2860 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2090 0 1 {name=l197 lab=NBIAS}
C {lab_pin.sym} 2780 2120 0 0 {name=l198 lab=TB0}
C {lab_pin.sym} 2820 2150 0 1 {name=l199 lab=NG0}
C {lab_pin.sym} 2820 2120 0 1 {name=l200 lab=VDD}
C {nfet.sym} 0 2380 0 0 {name=NN0OFF model=nmos_lvt nfin=1 l=21n}
T {1 fin: parks the unused units} 60 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2350 0 1 {name=l201 lab=NG0}
C {lab_pin.sym} -20 2380 0 0 {name=l202 lab=TB0}
C {lab_pin.sym} 20 2410 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 20 2380 0 1 {name=l204 lab=VSS}
T {STEERING SWITCHES} -300 2580 0 0 0.4 0.4 {}
C {pfet.sym} 0 2640 0 0 {name=NUPS model=pmos_slvt nfin=14 l=21n}
T {14 fins: small drop at 22 units} 60 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2610 0 1 {name=l209 lab=VCTRL}
C {lab_pin.sym} -20 2640 0 0 {name=l210 lab=UPB}
C {lab_pin.sym} 20 2670 0 1 {name=l211 lab=SP}
C {lab_pin.sym} 20 2640 0 1 {name=l212 lab=VDD}
C {pfet.sym} 400 2640 0 0 {name=NUPD model=pmos_slvt nfin=14 l=21n}
T {14 fins: same as the output switch} 460 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2610 0 1 {name=l213 lab=VDUM}
C {lab_pin.sym} 380 2640 0 0 {name=l214 lab=UP}
C {lab_pin.sym} 420 2670 0 1 {name=l215 lab=SP}
C {lab_pin.sym} 420 2640 0 1 {name=l216 lab=VDD}
C {nfet.sym} 800 2640 0 0 {name=NDNS model=nmos_slvt nfin=14 l=21n}
T {14 fins: small drop at 22 units} 860 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2610 0 1 {name=l217 lab=VCTRL}
C {lab_pin.sym} 780 2640 0 0 {name=l218 lab=DN}
C {lab_pin.sym} 820 2670 0 1 {name=l219 lab=SN}
C {lab_pin.sym} 820 2640 0 1 {name=l220 lab=VSS}
C {nfet.sym} 1200 2640 0 0 {name=NDND model=nmos_slvt nfin=14 l=21n}
T {14 fins: same as the output switch} 1260 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2610 0 1 {name=l221 lab=VDUM}
C {lab_pin.sym} 1180 2640 0 0 {name=l222 lab=DNB}
C {lab_pin.sym} 1220 2670 0 1 {name=l223 lab=SN}
C {lab_pin.sym} 1220 2640 0 1 {name=l224 lab=VSS}
T {REPLICA BRANCH} -300 2840 0 0 0.4 0.4 {}
C {pfet.sym} 0 2900 0 0 {name=NRS model=pmos_lvt nfin=12 l=42n}
T {12 fins: two source units} 60 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2870 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} -20 2900 0 0 {name=l226 lab=PAMP}
C {lab_pin.sym} 20 2930 0 1 {name=l227 lab=RSP}
C {lab_pin.sym} 20 2900 0 1 {name=l228 lab=VDD}
C {pfet.sym} 400 2900 0 0 {name=NRSW model=pmos_slvt nfin=3 l=21n}
T {3 fins: switch of the two replica units} 460 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2870 0 1 {name=l229 lab=VREP}
C {lab_pin.sym} 380 2900 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 420 2930 0 1 {name=l231 lab=RSP}
C {lab_pin.sym} 420 2900 0 1 {name=l232 lab=VDD}
C {nfet.sym} 800 2900 0 0 {name=NRNSW model=nmos_slvt nfin=3 l=21n}
T {3 fins: switch of the two replica units} 860 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2870 0 1 {name=l233 lab=VREP}
C {lab_pin.sym} 780 2900 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 820 2930 0 1 {name=l235 lab=RSN}
C {lab_pin.sym} 820 2900 0 1 {name=l236 lab=VSS}
T {AMPLIFIER TAIL BIAS} -300 3100 0 0 0.4 0.4 {}
C {nfet.sym} 400 3160 0 0 {name=NTD model=nmos_lvt nfin=4 l=42n}
T {4 fins: tail reference diode} 460 3100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3130 0 1 {name=l245 lab=NTAIL}
C {lab_pin.sym} 380 3160 0 0 {name=l246 lab=NTAIL}
C {lab_pin.sym} 420 3190 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 420 3160 0 1 {name=l248 lab=VSS}
T {REPLICA AMPLIFIER} -300 3360 0 0 0.4 0.4 {}
C {nfet.sym} 0 3420 0 0 {name=NAT model=nmos_lvt nfin=2 l=42n}
T {2 fins: 5 uA tail} 60 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3390 0 1 {name=l249 lab=ATAIL}
C {lab_pin.sym} -20 3420 0 0 {name=l250 lab=NTAIL}
C {lab_pin.sym} 20 3450 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 20 3420 0 1 {name=l252 lab=VSS}
C {nfet.sym} 400 3420 0 0 {name=NA1 model=nmos_slvt nfin=8 l=21n}
T {8 fins: weak inversion for a low input range} 460 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3390 0 1 {name=l253 lab=AM}
C {lab_pin.sym} 380 3420 0 0 {name=l254 lab=VREP}
C {lab_pin.sym} 420 3450 0 1 {name=l255 lab=ATAIL}
C {lab_pin.sym} 420 3420 0 1 {name=l256 lab=VSS}
C {nfet.sym} 800 3420 0 0 {name=NA2 model=nmos_slvt nfin=8 l=21n}
T {8 fins: weak inversion for a low input range} 860 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3390 0 1 {name=l257 lab=PAMP}
C {lab_pin.sym} 780 3420 0 0 {name=l258 lab=VCTRL}
C {lab_pin.sym} 820 3450 0 1 {name=l259 lab=ATAIL}
C {lab_pin.sym} 820 3420 0 1 {name=l260 lab=VSS}
C {pfet.sym} 1200 3420 0 0 {name=NA3 model=pmos_lvt nfin=2 l=42n}
T {2 fins long: mirror load} 1260 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3390 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1180 3420 0 0 {name=l262 lab=AM}
C {lab_pin.sym} 1220 3450 0 1 {name=l263 lab=AM}
C {lab_pin.sym} 1220 3420 0 1 {name=l264 lab=VDD}
C {pfet.sym} 1600 3420 0 0 {name=NA4 model=pmos_lvt nfin=2 l=42n}
T {2 fins long: mirror load} 1660 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3390 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1580 3420 0 0 {name=l266 lab=AM}
C {lab_pin.sym} 1620 3450 0 1 {name=l267 lab=PAMP}
C {lab_pin.sym} 1620 3420 0 1 {name=l268 lab=VDD}
C {cap.sym} 2000 3420 0 0 {name=CC value=\{0.2p*cscale\}}
T {dominant pole of the replica loop} 2040 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3390 0 1 {name=l269 lab=PAMP}
C {lab_pin.sym} 2000 3450 0 1 {name=l270 lab=VDD}
T {DUMMY NODE BUFFER} -300 3620 0 0 0.4 0.4 {}
C {nfet.sym} 0 3680 0 0 {name=NBT model=nmos_lvt nfin=4 l=42n}
T {4 fins: 10 uA tail} 60 3620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3650 0 1 {name=l271 lab=BTAIL}
C {lab_pin.sym} -20 3680 0 0 {name=l272 lab=NTAIL}
C {lab_pin.sym} 20 3710 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 20 3680 0 1 {name=l274 lab=VSS}
C {nfet.sym} 400 3680 0 0 {name=NB1 model=nmos_slvt nfin=8 l=21n}
T {8 fins: weak inversion for a low input range} 460 3620 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3650 0 1 {name=l275 lab=BM}
C {lab_pin.sym} 380 3680 0 0 {name=l276 lab=VCTRL}
C {lab_pin.sym} 420 3710 0 1 {name=l277 lab=BTAIL}
C {lab_pin.sym} 420 3680 0 1 {name=l278 lab=VSS}
C {nfet.sym} 800 3680 0 0 {name=NB2 model=nmos_slvt nfin=8 l=21n}
T {8 fins: weak inversion for a low input range} 860 3620 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3650 0 1 {name=l279 lab=VDUM}
C {lab_pin.sym} 780 3680 0 0 {name=l280 lab=VDUM}
C {lab_pin.sym} 820 3710 0 1 {name=l281 lab=BTAIL}
C {lab_pin.sym} 820 3680 0 1 {name=l282 lab=VSS}
C {pfet.sym} 1200 3680 0 0 {name=NB3 model=pmos_lvt nfin=4 l=42n}
T {4 fins long: mirror load} 1260 3620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3650 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1180 3680 0 0 {name=l284 lab=BM}
C {lab_pin.sym} 1220 3710 0 1 {name=l285 lab=BM}
C {lab_pin.sym} 1220 3680 0 1 {name=l286 lab=VDD}
C {pfet.sym} 1600 3680 0 0 {name=NB4 model=pmos_lvt nfin=4 l=42n}
T {4 fins long: mirror load} 1660 3620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3650 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 1580 3680 0 0 {name=l288 lab=BM}
C {lab_pin.sym} 1620 3710 0 1 {name=l289 lab=VDUM}
C {lab_pin.sym} 1620 3680 0 1 {name=l290 lab=VDD}
C {cap.sym} 2000 3680 0 0 {name=CD value=\{0.2p*cscale\}}
T {holds the dummy node through steering steps} 2040 3620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3650 0 1 {name=l291 lab=VDUM}
C {lab_pin.sym} 2000 3710 0 1 {name=l292 lab=VSS}
T {WIRE LOADS} -300 3880 0 0 0.4 0.4 {}
C {cap.sym} 0 3940 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 3910 0 1 {name=l293 lab=AM}
C {lab_pin.sym} 0 3970 0 1 {name=l294 lab=VSS}
C {cap.sym} 400 3940 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 400 3910 0 1 {name=l295 lab=ATAIL}
C {lab_pin.sym} 400 3970 0 1 {name=l296 lab=VSS}
C {cap.sym} 800 3940 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 800 3910 0 1 {name=l297 lab=BM}
C {lab_pin.sym} 800 3970 0 1 {name=l298 lab=VSS}
C {cap.sym} 1200 3940 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1200 3910 0 1 {name=l299 lab=BTAIL}
C {lab_pin.sym} 1200 3970 0 1 {name=l300 lab=VSS}
C {cap.sym} 1600 3940 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1600 3910 0 1 {name=l301 lab=ENB}
C {lab_pin.sym} 1600 3970 0 1 {name=l302 lab=VSS}
C {cap.sym} 2000 3940 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 2000 3910 0 1 {name=l303 lab=NBIAS}
C {lab_pin.sym} 2000 3970 0 1 {name=l304 lab=VSS}
C {cap.sym} 2400 3940 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 2400 3910 0 1 {name=l305 lab=NG0}
C {lab_pin.sym} 2400 3970 0 1 {name=l306 lab=VSS}
C {cap.sym} 2800 3940 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2800 3910 0 1 {name=l307 lab=NG1}
C {lab_pin.sym} 2800 3970 0 1 {name=l308 lab=VSS}
C {cap.sym} 0 4200 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 0 4170 0 1 {name=l309 lab=NG2}
C {lab_pin.sym} 0 4230 0 1 {name=l310 lab=VSS}
C {cap.sym} 400 4200 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 400 4170 0 1 {name=l311 lab=NG3}
C {lab_pin.sym} 400 4230 0 1 {name=l312 lab=VSS}
C {cap.sym} 800 4200 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 800 4170 0 1 {name=l313 lab=NTAIL}
C {lab_pin.sym} 800 4230 0 1 {name=l314 lab=VSS}
C {cap.sym} 1200 4200 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1200 4170 0 1 {name=l315 lab=PAMP}
C {lab_pin.sym} 1200 4230 0 1 {name=l316 lab=VSS}
C {cap.sym} 1600 4200 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1600 4170 0 1 {name=l317 lab=PBIAS}
C {lab_pin.sym} 1600 4230 0 1 {name=l318 lab=VSS}
C {cap.sym} 2000 4200 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 2000 4170 0 1 {name=l319 lab=PG0}
C {lab_pin.sym} 2000 4230 0 1 {name=l320 lab=VSS}
C {cap.sym} 2400 4200 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 2400 4170 0 1 {name=l321 lab=PG1}
C {lab_pin.sym} 2400 4230 0 1 {name=l322 lab=VSS}
C {cap.sym} 2800 4200 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 2800 4170 0 1 {name=l323 lab=PG2}
C {lab_pin.sym} 2800 4230 0 1 {name=l324 lab=VSS}
C {cap.sym} 0 4460 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 0 4430 0 1 {name=l325 lab=PG3}
C {lab_pin.sym} 0 4490 0 1 {name=l326 lab=VSS}
C {cap.sym} 400 4460 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 400 4430 0 1 {name=l327 lab=RSN}
C {lab_pin.sym} 400 4490 0 1 {name=l328 lab=VSS}
C {cap.sym} 800 4460 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 800 4430 0 1 {name=l329 lab=RSP}
C {lab_pin.sym} 800 4490 0 1 {name=l330 lab=VSS}
C {cap.sym} 1200 4460 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1200 4430 0 1 {name=l331 lab=SN}
C {lab_pin.sym} 1200 4490 0 1 {name=l332 lab=VSS}
C {cap.sym} 1600 4460 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1600 4430 0 1 {name=l333 lab=SP}
C {lab_pin.sym} 1600 4490 0 1 {name=l334 lab=VSS}
C {cap.sym} 2000 4460 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 2000 4430 0 1 {name=l335 lab=TB0}
C {lab_pin.sym} 2000 4490 0 1 {name=l336 lab=VSS}
C {cap.sym} 2400 4460 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 2400 4430 0 1 {name=l337 lab=TB1}
C {lab_pin.sym} 2400 4490 0 1 {name=l338 lab=VSS}
C {cap.sym} 2800 4460 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 2800 4430 0 1 {name=l339 lab=TB2}
C {lab_pin.sym} 2800 4490 0 1 {name=l340 lab=VSS}
C {cap.sym} 0 4720 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 0 4690 0 1 {name=l341 lab=TB3}
C {lab_pin.sym} 0 4750 0 1 {name=l342 lab=VSS}
C {cap.sym} 400 4720 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 400 4690 0 1 {name=l343 lab=VDUM}
C {lab_pin.sym} 400 4750 0 1 {name=l344 lab=VSS}
C {cap.sym} 800 4720 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 800 4690 0 1 {name=l345 lab=VREP}
C {lab_pin.sym} 800 4750 0 1 {name=l346 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=DNB}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=T[3]}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=T[2]}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=T[1]}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=T[0]}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=IBCP}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=EN}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=VCTRL}
C {pfet.sym} -200 5050 0 0 {name=NBD_1 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} -180 5020 0 1 {name=l347 lab=nbd_1}
C {lab_pin.sym} -180 5080 0 1 {name=l348 lab=IBCP}
C {lab_pin.sym} -220 5050 0 0 {name=l349 lab=IBCP}
C {lab_pin.sym} -180 5050 0 1 {name=l350 lab=VDD}
T {four 42 nm segments of 48 fins, eight times the former 6 fins each, so the density halves and the area grows 32 times; reference diode, two pump units} -140 4990 0 0 0.2 0.2 {}
C {pfet.sym} 100 5050 0 0 {name=NBD_2 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 120 5020 0 1 {name=l351 lab=nbd_2}
C {lab_pin.sym} 120 5080 0 1 {name=l352 lab=nbd_1}
C {lab_pin.sym} 80 5050 0 0 {name=l353 lab=IBCP}
C {lab_pin.sym} 120 5050 0 1 {name=l354 lab=VDD}
T {segment of NBD, like the top one} 160 4990 0 0 0.2 0.2 {}
C {pfet.sym} 400 5050 0 0 {name=NBD_3 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 420 5020 0 1 {name=l355 lab=nbd_3}
C {lab_pin.sym} 420 5080 0 1 {name=l356 lab=nbd_2}
C {lab_pin.sym} 380 5050 0 0 {name=l357 lab=IBCP}
C {lab_pin.sym} 420 5050 0 1 {name=l358 lab=VDD}
T {segment of NBD, like the top one} 460 4990 0 0 0.2 0.2 {}
C {pfet.sym} 700 5050 0 0 {name=NBD_4 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 720 5020 0 1 {name=l359 lab=VDD}
C {lab_pin.sym} 720 5080 0 1 {name=l360 lab=nbd_3}
C {lab_pin.sym} 680 5050 0 0 {name=l361 lab=IBCP}
C {lab_pin.sym} 720 5050 0 1 {name=l362 lab=VDD}
T {segment of NBD, like the top one} 760 4990 0 0 0.2 0.2 {}
C {cap.sym} -200 5270 0 0 {name=Cw_nbd_1 value=\{cwire\}}
C {lab_pin.sym} -200 5240 0 1 {name=l363 lab=nbd_1}
C {lab_pin.sym} -200 5300 0 1 {name=l364 lab=VSS}
C {cap.sym} 100 5270 0 0 {name=Cw_nbd_2 value=\{cwire\}}
C {lab_pin.sym} 100 5240 0 1 {name=l365 lab=nbd_2}
C {lab_pin.sym} 100 5300 0 1 {name=l366 lab=VSS}
C {cap.sym} 400 5270 0 0 {name=Cw_nbd_3 value=\{cwire\}}
C {lab_pin.sym} 400 5240 0 1 {name=l367 lab=nbd_3}
C {lab_pin.sym} 400 5300 0 1 {name=l368 lab=VSS}
C {pfet.sym} -200 5600 0 0 {name=NNM_1 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} -180 5570 0 1 {name=l369 lab=nnm_1}
C {lab_pin.sym} -180 5630 0 1 {name=l370 lab=NBIAS}
C {lab_pin.sym} -220 5600 0 0 {name=l371 lab=PBIAS}
C {lab_pin.sym} -180 5600 0 1 {name=l372 lab=VDD}
T {four 42 nm segments of 48 fins, eight times the former 6 fins each, so the density halves and the area grows 32 times; copies the reference, matched to NBD} -140 5540 0 0 0.2 0.2 {}
C {pfet.sym} 100 5600 0 0 {name=NNM_2 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 120 5570 0 1 {name=l373 lab=nnm_2}
C {lab_pin.sym} 120 5630 0 1 {name=l374 lab=nnm_1}
C {lab_pin.sym} 80 5600 0 0 {name=l375 lab=PBIAS}
C {lab_pin.sym} 120 5600 0 1 {name=l376 lab=VDD}
T {segment of NNM, like the top one} 160 5540 0 0 0.2 0.2 {}
C {pfet.sym} 400 5600 0 0 {name=NNM_3 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 420 5570 0 1 {name=l377 lab=nnm_3}
C {lab_pin.sym} 420 5630 0 1 {name=l378 lab=nnm_2}
C {lab_pin.sym} 380 5600 0 0 {name=l379 lab=PBIAS}
C {lab_pin.sym} 420 5600 0 1 {name=l380 lab=VDD}
T {segment of NNM, like the top one} 460 5540 0 0 0.2 0.2 {}
C {pfet.sym} 700 5600 0 0 {name=NNM_4 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 720 5570 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 720 5630 0 1 {name=l382 lab=nnm_3}
C {lab_pin.sym} 680 5600 0 0 {name=l383 lab=PBIAS}
C {lab_pin.sym} 720 5600 0 1 {name=l384 lab=VDD}
T {segment of NNM, like the top one} 760 5540 0 0 0.2 0.2 {}
C {cap.sym} -200 5820 0 0 {name=Cw_nnm_1 value=\{cwire\}}
C {lab_pin.sym} -200 5790 0 1 {name=l385 lab=nnm_1}
C {lab_pin.sym} -200 5850 0 1 {name=l386 lab=VSS}
C {cap.sym} 100 5820 0 0 {name=Cw_nnm_2 value=\{cwire\}}
C {lab_pin.sym} 100 5790 0 1 {name=l387 lab=nnm_2}
C {lab_pin.sym} 100 5850 0 1 {name=l388 lab=VSS}
C {cap.sym} 400 5820 0 0 {name=Cw_nnm_3 value=\{cwire\}}
C {lab_pin.sym} 400 5790 0 1 {name=l389 lab=nnm_3}
C {lab_pin.sym} 400 5850 0 1 {name=l390 lab=VSS}
C {pfet.sym} -200 6150 0 0 {name=NTM_1 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} -180 6120 0 1 {name=l391 lab=ntm_1}
C {lab_pin.sym} -180 6180 0 1 {name=l392 lab=NTAIL}
C {lab_pin.sym} -220 6150 0 0 {name=l393 lab=PBIAS}
C {lab_pin.sym} -180 6150 0 1 {name=l394 lab=VDD}
T {four 42 nm segments of 48 fins, eight times the former 6 fins each, so the density halves and the area grows 32 times; reference to the tail diode, matched to NBD} -140 6090 0 0 0.2 0.2 {}
C {pfet.sym} 100 6150 0 0 {name=NTM_2 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 120 6120 0 1 {name=l395 lab=ntm_2}
C {lab_pin.sym} 120 6180 0 1 {name=l396 lab=ntm_1}
C {lab_pin.sym} 80 6150 0 0 {name=l397 lab=PBIAS}
C {lab_pin.sym} 120 6150 0 1 {name=l398 lab=VDD}
T {segment of NTM, like the top one} 160 6090 0 0 0.2 0.2 {}
C {pfet.sym} 400 6150 0 0 {name=NTM_3 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 420 6120 0 1 {name=l399 lab=ntm_3}
C {lab_pin.sym} 420 6180 0 1 {name=l400 lab=ntm_2}
C {lab_pin.sym} 380 6150 0 0 {name=l401 lab=PBIAS}
C {lab_pin.sym} 420 6150 0 1 {name=l402 lab=VDD}
T {segment of NTM, like the top one} 460 6090 0 0 0.2 0.2 {}
C {pfet.sym} 700 6150 0 0 {name=NTM_4 model=pmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 720 6120 0 1 {name=l403 lab=VDD}
C {lab_pin.sym} 720 6180 0 1 {name=l404 lab=ntm_3}
C {lab_pin.sym} 680 6150 0 0 {name=l405 lab=PBIAS}
C {lab_pin.sym} 720 6150 0 1 {name=l406 lab=VDD}
T {segment of NTM, like the top one} 760 6090 0 0 0.2 0.2 {}
C {cap.sym} -200 6370 0 0 {name=Cw_ntm_1 value=\{cwire\}}
C {lab_pin.sym} -200 6340 0 1 {name=l407 lab=ntm_1}
C {lab_pin.sym} -200 6400 0 1 {name=l408 lab=VSS}
C {cap.sym} 100 6370 0 0 {name=Cw_ntm_2 value=\{cwire\}}
C {lab_pin.sym} 100 6340 0 1 {name=l409 lab=ntm_2}
C {lab_pin.sym} 100 6400 0 1 {name=l410 lab=VSS}
C {cap.sym} 400 6370 0 0 {name=Cw_ntm_3 value=\{cwire\}}
C {lab_pin.sym} 400 6340 0 1 {name=l411 lab=ntm_3}
C {lab_pin.sym} 400 6400 0 1 {name=l412 lab=VSS}
C {nfet.sym} -200 6700 0 0 {name=NND_1 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} -180 6670 0 1 {name=l413 lab=NBIAS}
C {lab_pin.sym} -180 6730 0 1 {name=l414 lab=nnd_1}
C {lab_pin.sym} -220 6700 0 0 {name=l415 lab=NBIAS}
C {lab_pin.sym} -180 6700 0 1 {name=l416 lab=VSS}
T {four 42 nm segments of 48 fins, eight times the former 6 fins each, so the density halves and the area grows 32 times; sink diode, two units} -140 6640 0 0 0.2 0.2 {}
C {nfet.sym} 100 6700 0 0 {name=NND_2 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 120 6670 0 1 {name=l417 lab=nnd_1}
C {lab_pin.sym} 120 6730 0 1 {name=l418 lab=nnd_2}
C {lab_pin.sym} 80 6700 0 0 {name=l419 lab=NBIAS}
C {lab_pin.sym} 120 6700 0 1 {name=l420 lab=VSS}
T {segment of NND, like the top one} 160 6640 0 0 0.2 0.2 {}
C {nfet.sym} 400 6700 0 0 {name=NND_3 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 420 6670 0 1 {name=l421 lab=nnd_2}
C {lab_pin.sym} 420 6730 0 1 {name=l422 lab=nnd_3}
C {lab_pin.sym} 380 6700 0 0 {name=l423 lab=NBIAS}
C {lab_pin.sym} 420 6700 0 1 {name=l424 lab=VSS}
T {segment of NND, like the top one} 460 6640 0 0 0.2 0.2 {}
C {nfet.sym} 700 6700 0 0 {name=NND_4 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 720 6670 0 1 {name=l425 lab=nnd_3}
C {lab_pin.sym} 720 6730 0 1 {name=l426 lab=VSS}
C {lab_pin.sym} 680 6700 0 0 {name=l427 lab=NBIAS}
C {lab_pin.sym} 720 6700 0 1 {name=l428 lab=VSS}
T {segment of NND, like the top one} 760 6640 0 0 0.2 0.2 {}
C {cap.sym} -200 6920 0 0 {name=Cw_nnd_1 value=\{cwire\}}
C {lab_pin.sym} -200 6890 0 1 {name=l429 lab=nnd_1}
C {lab_pin.sym} -200 6950 0 1 {name=l430 lab=VSS}
C {cap.sym} 100 6920 0 0 {name=Cw_nnd_2 value=\{cwire\}}
C {lab_pin.sym} 100 6890 0 1 {name=l431 lab=nnd_2}
C {lab_pin.sym} 100 6950 0 1 {name=l432 lab=VSS}
C {cap.sym} 400 6920 0 0 {name=Cw_nnd_3 value=\{cwire\}}
C {lab_pin.sym} 400 6890 0 1 {name=l433 lab=nnd_3}
C {lab_pin.sym} 400 6950 0 1 {name=l434 lab=VSS}
C {nfet.sym} -200 7250 0 0 {name=NRN_1 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} -180 7220 0 1 {name=l435 lab=RSN}
C {lab_pin.sym} -180 7280 0 1 {name=l436 lab=nrn_1}
C {lab_pin.sym} -220 7250 0 0 {name=l437 lab=NBIAS}
C {lab_pin.sym} -180 7250 0 1 {name=l438 lab=VSS}
T {four 42 nm segments of 48 fins, eight times the former 6 fins each, so the density halves and the area grows 32 times; replica sink, two units} -140 7190 0 0 0.2 0.2 {}
C {nfet.sym} 100 7250 0 0 {name=NRN_2 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 120 7220 0 1 {name=l439 lab=nrn_1}
C {lab_pin.sym} 120 7280 0 1 {name=l440 lab=nrn_2}
C {lab_pin.sym} 80 7250 0 0 {name=l441 lab=NBIAS}
C {lab_pin.sym} 120 7250 0 1 {name=l442 lab=VSS}
T {segment of NRN, like the top one} 160 7190 0 0 0.2 0.2 {}
C {nfet.sym} 400 7250 0 0 {name=NRN_3 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 420 7220 0 1 {name=l443 lab=nrn_2}
C {lab_pin.sym} 420 7280 0 1 {name=l444 lab=nrn_3}
C {lab_pin.sym} 380 7250 0 0 {name=l445 lab=NBIAS}
C {lab_pin.sym} 420 7250 0 1 {name=l446 lab=VSS}
T {segment of NRN, like the top one} 460 7190 0 0 0.2 0.2 {}
C {nfet.sym} 700 7250 0 0 {name=NRN_4 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 720 7220 0 1 {name=l447 lab=nrn_3}
C {lab_pin.sym} 720 7280 0 1 {name=l448 lab=VSS}
C {lab_pin.sym} 680 7250 0 0 {name=l449 lab=NBIAS}
C {lab_pin.sym} 720 7250 0 1 {name=l450 lab=VSS}
T {segment of NRN, like the top one} 760 7190 0 0 0.2 0.2 {}
C {cap.sym} -200 7470 0 0 {name=Cw_nrn_1 value=\{cwire\}}
C {lab_pin.sym} -200 7440 0 1 {name=l451 lab=nrn_1}
C {lab_pin.sym} -200 7500 0 1 {name=l452 lab=VSS}
C {cap.sym} 100 7470 0 0 {name=Cw_nrn_2 value=\{cwire\}}
C {lab_pin.sym} 100 7440 0 1 {name=l453 lab=nrn_2}
C {lab_pin.sym} 100 7500 0 1 {name=l454 lab=VSS}
C {cap.sym} 400 7470 0 0 {name=Cw_nrn_3 value=\{cwire\}}
C {lab_pin.sym} 400 7440 0 1 {name=l455 lab=nrn_3}
C {lab_pin.sym} 400 7500 0 1 {name=l456 lab=VSS}
C {nfet.sym} -200 7800 0 0 {name=NSNK_1 model=nmos_lvt nfin=216 l=42n}
C {lab_pin.sym} -180 7770 0 1 {name=l457 lab=SN}
C {lab_pin.sym} -180 7830 0 1 {name=l458 lab=nsnk_1}
C {lab_pin.sym} -220 7800 0 0 {name=l459 lab=NBIAS}
C {lab_pin.sym} -180 7800 0 1 {name=l460 lab=VSS}
T {four 42 nm segments of 216 fins, eight times the 27 fins of nine 3-fin units each, so the density halves and the area grows 32 times; nine fixed units} -140 7740 0 0 0.2 0.2 {}
C {nfet.sym} 100 7800 0 0 {name=NSNK_2 model=nmos_lvt nfin=216 l=42n}
C {lab_pin.sym} 120 7770 0 1 {name=l461 lab=nsnk_1}
C {lab_pin.sym} 120 7830 0 1 {name=l462 lab=nsnk_2}
C {lab_pin.sym} 80 7800 0 0 {name=l463 lab=NBIAS}
C {lab_pin.sym} 120 7800 0 1 {name=l464 lab=VSS}
T {segment of NSNK, like the top one} 160 7740 0 0 0.2 0.2 {}
C {nfet.sym} 400 7800 0 0 {name=NSNK_3 model=nmos_lvt nfin=216 l=42n}
C {lab_pin.sym} 420 7770 0 1 {name=l465 lab=nsnk_2}
C {lab_pin.sym} 420 7830 0 1 {name=l466 lab=nsnk_3}
C {lab_pin.sym} 380 7800 0 0 {name=l467 lab=NBIAS}
C {lab_pin.sym} 420 7800 0 1 {name=l468 lab=VSS}
T {segment of NSNK, like the top one} 460 7740 0 0 0.2 0.2 {}
C {nfet.sym} 700 7800 0 0 {name=NSNK_4 model=nmos_lvt nfin=216 l=42n}
C {lab_pin.sym} 720 7770 0 1 {name=l469 lab=nsnk_3}
C {lab_pin.sym} 720 7830 0 1 {name=l470 lab=VSS}
C {lab_pin.sym} 680 7800 0 0 {name=l471 lab=NBIAS}
C {lab_pin.sym} 720 7800 0 1 {name=l472 lab=VSS}
T {segment of NSNK, like the top one} 760 7740 0 0 0.2 0.2 {}
C {cap.sym} -200 8020 0 0 {name=Cw_nsnk_1 value=\{cwire\}}
C {lab_pin.sym} -200 7990 0 1 {name=l473 lab=nsnk_1}
C {lab_pin.sym} -200 8050 0 1 {name=l474 lab=VSS}
C {cap.sym} 100 8020 0 0 {name=Cw_nsnk_2 value=\{cwire\}}
C {lab_pin.sym} 100 7990 0 1 {name=l475 lab=nsnk_2}
C {lab_pin.sym} 100 8050 0 1 {name=l476 lab=VSS}
C {cap.sym} 400 8020 0 0 {name=Cw_nsnk_3 value=\{cwire\}}
C {lab_pin.sym} 400 7990 0 1 {name=l477 lab=nsnk_3}
C {lab_pin.sym} 400 8050 0 1 {name=l478 lab=VSS}
C {nfet.sym} -200 8350 0 0 {name=NSNK0_1 model=nmos_lvt nfin=24 l=42n}
C {lab_pin.sym} -180 8320 0 1 {name=l479 lab=SN}
C {lab_pin.sym} -180 8380 0 1 {name=l480 lab=nsnk0_1}
C {lab_pin.sym} -220 8350 0 0 {name=l481 lab=NG0}
C {lab_pin.sym} -180 8350 0 1 {name=l482 lab=VSS}
T {four 42 nm segments of 24 fins, eight times the former 3 fins each, so the density halves and the area grows 32 times; 1 unit of trim} -140 8290 0 0 0.2 0.2 {}
C {nfet.sym} 100 8350 0 0 {name=NSNK0_2 model=nmos_lvt nfin=24 l=42n}
C {lab_pin.sym} 120 8320 0 1 {name=l483 lab=nsnk0_1}
C {lab_pin.sym} 120 8380 0 1 {name=l484 lab=nsnk0_2}
C {lab_pin.sym} 80 8350 0 0 {name=l485 lab=NG0}
C {lab_pin.sym} 120 8350 0 1 {name=l486 lab=VSS}
T {segment of NSNK0, like the top one} 160 8290 0 0 0.2 0.2 {}
C {nfet.sym} 400 8350 0 0 {name=NSNK0_3 model=nmos_lvt nfin=24 l=42n}
C {lab_pin.sym} 420 8320 0 1 {name=l487 lab=nsnk0_2}
C {lab_pin.sym} 420 8380 0 1 {name=l488 lab=nsnk0_3}
C {lab_pin.sym} 380 8350 0 0 {name=l489 lab=NG0}
C {lab_pin.sym} 420 8350 0 1 {name=l490 lab=VSS}
T {segment of NSNK0, like the top one} 460 8290 0 0 0.2 0.2 {}
C {nfet.sym} 700 8350 0 0 {name=NSNK0_4 model=nmos_lvt nfin=24 l=42n}
C {lab_pin.sym} 720 8320 0 1 {name=l491 lab=nsnk0_3}
C {lab_pin.sym} 720 8380 0 1 {name=l492 lab=VSS}
C {lab_pin.sym} 680 8350 0 0 {name=l493 lab=NG0}
C {lab_pin.sym} 720 8350 0 1 {name=l494 lab=VSS}
T {segment of NSNK0, like the top one} 760 8290 0 0 0.2 0.2 {}
C {cap.sym} -200 8570 0 0 {name=Cw_nsnk0_1 value=\{cwire\}}
C {lab_pin.sym} -200 8540 0 1 {name=l495 lab=nsnk0_1}
C {lab_pin.sym} -200 8600 0 1 {name=l496 lab=VSS}
C {cap.sym} 100 8570 0 0 {name=Cw_nsnk0_2 value=\{cwire\}}
C {lab_pin.sym} 100 8540 0 1 {name=l497 lab=nsnk0_2}
C {lab_pin.sym} 100 8600 0 1 {name=l498 lab=VSS}
C {cap.sym} 400 8570 0 0 {name=Cw_nsnk0_3 value=\{cwire\}}
C {lab_pin.sym} 400 8540 0 1 {name=l499 lab=nsnk0_3}
C {lab_pin.sym} 400 8600 0 1 {name=l500 lab=VSS}
C {nfet.sym} -200 8900 0 0 {name=NSNK1_1 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} -180 8870 0 1 {name=l501 lab=SN}
C {lab_pin.sym} -180 8930 0 1 {name=l502 lab=nsnk1_1}
C {lab_pin.sym} -220 8900 0 0 {name=l503 lab=NG1}
C {lab_pin.sym} -180 8900 0 1 {name=l504 lab=VSS}
T {four 42 nm segments of 48 fins, eight times the former 6 fins each, so the density halves and the area grows 32 times; 2 units of trim} -140 8840 0 0 0.2 0.2 {}
C {nfet.sym} 100 8900 0 0 {name=NSNK1_2 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 120 8870 0 1 {name=l505 lab=nsnk1_1}
C {lab_pin.sym} 120 8930 0 1 {name=l506 lab=nsnk1_2}
C {lab_pin.sym} 80 8900 0 0 {name=l507 lab=NG1}
C {lab_pin.sym} 120 8900 0 1 {name=l508 lab=VSS}
T {segment of NSNK1, like the top one} 160 8840 0 0 0.2 0.2 {}
C {nfet.sym} 400 8900 0 0 {name=NSNK1_3 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 420 8870 0 1 {name=l509 lab=nsnk1_2}
C {lab_pin.sym} 420 8930 0 1 {name=l510 lab=nsnk1_3}
C {lab_pin.sym} 380 8900 0 0 {name=l511 lab=NG1}
C {lab_pin.sym} 420 8900 0 1 {name=l512 lab=VSS}
T {segment of NSNK1, like the top one} 460 8840 0 0 0.2 0.2 {}
C {nfet.sym} 700 8900 0 0 {name=NSNK1_4 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 720 8870 0 1 {name=l513 lab=nsnk1_3}
C {lab_pin.sym} 720 8930 0 1 {name=l514 lab=VSS}
C {lab_pin.sym} 680 8900 0 0 {name=l515 lab=NG1}
C {lab_pin.sym} 720 8900 0 1 {name=l516 lab=VSS}
T {segment of NSNK1, like the top one} 760 8840 0 0 0.2 0.2 {}
C {cap.sym} -200 9120 0 0 {name=Cw_nsnk1_1 value=\{cwire\}}
C {lab_pin.sym} -200 9090 0 1 {name=l517 lab=nsnk1_1}
C {lab_pin.sym} -200 9150 0 1 {name=l518 lab=VSS}
C {cap.sym} 100 9120 0 0 {name=Cw_nsnk1_2 value=\{cwire\}}
C {lab_pin.sym} 100 9090 0 1 {name=l519 lab=nsnk1_2}
C {lab_pin.sym} 100 9150 0 1 {name=l520 lab=VSS}
C {cap.sym} 400 9120 0 0 {name=Cw_nsnk1_3 value=\{cwire\}}
C {lab_pin.sym} 400 9090 0 1 {name=l521 lab=nsnk1_3}
C {lab_pin.sym} 400 9150 0 1 {name=l522 lab=VSS}
C {nfet.sym} -200 9450 0 0 {name=NSNK2_1 model=nmos_lvt nfin=96 l=42n}
C {lab_pin.sym} -180 9420 0 1 {name=l523 lab=SN}
C {lab_pin.sym} -180 9480 0 1 {name=l524 lab=nsnk2_1}
C {lab_pin.sym} -220 9450 0 0 {name=l525 lab=NG2}
C {lab_pin.sym} -180 9450 0 1 {name=l526 lab=VSS}
T {four 42 nm segments of 96 fins, eight times the former 12 fins each, so the density halves and the area grows 32 times; 4 units of trim} -140 9390 0 0 0.2 0.2 {}
C {nfet.sym} 100 9450 0 0 {name=NSNK2_2 model=nmos_lvt nfin=96 l=42n}
C {lab_pin.sym} 120 9420 0 1 {name=l527 lab=nsnk2_1}
C {lab_pin.sym} 120 9480 0 1 {name=l528 lab=nsnk2_2}
C {lab_pin.sym} 80 9450 0 0 {name=l529 lab=NG2}
C {lab_pin.sym} 120 9450 0 1 {name=l530 lab=VSS}
T {segment of NSNK2, like the top one} 160 9390 0 0 0.2 0.2 {}
C {nfet.sym} 400 9450 0 0 {name=NSNK2_3 model=nmos_lvt nfin=96 l=42n}
C {lab_pin.sym} 420 9420 0 1 {name=l531 lab=nsnk2_2}
C {lab_pin.sym} 420 9480 0 1 {name=l532 lab=nsnk2_3}
C {lab_pin.sym} 380 9450 0 0 {name=l533 lab=NG2}
C {lab_pin.sym} 420 9450 0 1 {name=l534 lab=VSS}
T {segment of NSNK2, like the top one} 460 9390 0 0 0.2 0.2 {}
C {nfet.sym} 700 9450 0 0 {name=NSNK2_4 model=nmos_lvt nfin=96 l=42n}
C {lab_pin.sym} 720 9420 0 1 {name=l535 lab=nsnk2_3}
C {lab_pin.sym} 720 9480 0 1 {name=l536 lab=VSS}
C {lab_pin.sym} 680 9450 0 0 {name=l537 lab=NG2}
C {lab_pin.sym} 720 9450 0 1 {name=l538 lab=VSS}
T {segment of NSNK2, like the top one} 760 9390 0 0 0.2 0.2 {}
C {cap.sym} -200 9670 0 0 {name=Cw_nsnk2_1 value=\{cwire\}}
C {lab_pin.sym} -200 9640 0 1 {name=l539 lab=nsnk2_1}
C {lab_pin.sym} -200 9700 0 1 {name=l540 lab=VSS}
C {cap.sym} 100 9670 0 0 {name=Cw_nsnk2_2 value=\{cwire\}}
C {lab_pin.sym} 100 9640 0 1 {name=l541 lab=nsnk2_2}
C {lab_pin.sym} 100 9700 0 1 {name=l542 lab=VSS}
C {cap.sym} 400 9670 0 0 {name=Cw_nsnk2_3 value=\{cwire\}}
C {lab_pin.sym} 400 9640 0 1 {name=l543 lab=nsnk2_3}
C {lab_pin.sym} 400 9700 0 1 {name=l544 lab=VSS}
C {nfet.sym} -200 10000 0 0 {name=NSNK3_1 model=nmos_lvt nfin=192 l=42n}
C {lab_pin.sym} -180 9970 0 1 {name=l545 lab=SN}
C {lab_pin.sym} -180 10030 0 1 {name=l546 lab=nsnk3_1}
C {lab_pin.sym} -220 10000 0 0 {name=l547 lab=NG3}
C {lab_pin.sym} -180 10000 0 1 {name=l548 lab=VSS}
T {four 42 nm segments of 192 fins, eight times the former 24 fins each, so the density halves and the area grows 32 times; 8 units of trim} -140 9940 0 0 0.2 0.2 {}
C {nfet.sym} 100 10000 0 0 {name=NSNK3_2 model=nmos_lvt nfin=192 l=42n}
C {lab_pin.sym} 120 9970 0 1 {name=l549 lab=nsnk3_1}
C {lab_pin.sym} 120 10030 0 1 {name=l550 lab=nsnk3_2}
C {lab_pin.sym} 80 10000 0 0 {name=l551 lab=NG3}
C {lab_pin.sym} 120 10000 0 1 {name=l552 lab=VSS}
T {segment of NSNK3, like the top one} 160 9940 0 0 0.2 0.2 {}
C {nfet.sym} 400 10000 0 0 {name=NSNK3_3 model=nmos_lvt nfin=192 l=42n}
C {lab_pin.sym} 420 9970 0 1 {name=l553 lab=nsnk3_2}
C {lab_pin.sym} 420 10030 0 1 {name=l554 lab=nsnk3_3}
C {lab_pin.sym} 380 10000 0 0 {name=l555 lab=NG3}
C {lab_pin.sym} 420 10000 0 1 {name=l556 lab=VSS}
T {segment of NSNK3, like the top one} 460 9940 0 0 0.2 0.2 {}
C {nfet.sym} 700 10000 0 0 {name=NSNK3_4 model=nmos_lvt nfin=192 l=42n}
C {lab_pin.sym} 720 9970 0 1 {name=l557 lab=nsnk3_3}
C {lab_pin.sym} 720 10030 0 1 {name=l558 lab=VSS}
C {lab_pin.sym} 680 10000 0 0 {name=l559 lab=NG3}
C {lab_pin.sym} 720 10000 0 1 {name=l560 lab=VSS}
T {segment of NSNK3, like the top one} 760 9940 0 0 0.2 0.2 {}
C {cap.sym} -200 10220 0 0 {name=Cw_nsnk3_1 value=\{cwire\}}
C {lab_pin.sym} -200 10190 0 1 {name=l561 lab=nsnk3_1}
C {lab_pin.sym} -200 10250 0 1 {name=l562 lab=VSS}
C {cap.sym} 100 10220 0 0 {name=Cw_nsnk3_2 value=\{cwire\}}
C {lab_pin.sym} 100 10190 0 1 {name=l563 lab=nsnk3_2}
C {lab_pin.sym} 100 10250 0 1 {name=l564 lab=VSS}
C {cap.sym} 400 10220 0 0 {name=Cw_nsnk3_3 value=\{cwire\}}
C {lab_pin.sym} 400 10190 0 1 {name=l565 lab=nsnk3_3}
C {lab_pin.sym} 400 10250 0 1 {name=l566 lab=VSS}
