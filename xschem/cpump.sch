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
C {pfet.sym} 800 300 0 0 {name=NBD model=pmos_lvt nfin=6 l=42n}
T {6 fins: reference diode, two pump units} 860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=IBCP}
C {lab_pin.sym} 820 330 0 1 {name=l11 lab=IBCP}
C {lab_pin.sym} 820 300 0 1 {name=l12 lab=VDD}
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
C {pfet.sym} 0 560 0 0 {name=NNM model=pmos_lvt nfin=6 l=42n}
T {6 fins: copies the 10 uA reference} 60 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=NBIAS}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VDD}
C {nfet.sym} 400 560 0 0 {name=NND model=nmos_lvt nfin=6 l=42n}
T {6 fins: sink diode, two units} 460 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 530 0 1 {name=l37 lab=NBIAS}
C {lab_pin.sym} 380 560 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 420 590 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 560 0 1 {name=l40 lab=VSS}
T {SOURCES AND SINKS} -300 760 0 0 0.4 0.4 {}
T {The sinks mirror the reference. The replica amplifier sets the source gate PAMP so that the replica node sits at VCTRL, which matches the up current to the down current at the VCTRL in use.} -300 810 0 0 0.2 0.2 {}
C {pfet.sym} 0 1080 0 0 {name=NSRC model=pmos_lvt nfin=54 l=42n}
T {54 fins: nine fixed units of 6 fins, low density for headroom} 60 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1050 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l42 lab=PAMP}
C {lab_pin.sym} 20 1110 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 20 1080 0 1 {name=l44 lab=VDD}
C {nfet.sym} 400 1080 0 0 {name=NSNK model=nmos_lvt nfin=27 l=42n}
T {27 fins: nine fixed units of 3 fins} 460 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1050 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 380 1080 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 420 1110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 1080 0 1 {name=l48 lab=VSS}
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
C {nfet.sym} 1200 1340 0 0 {name=NSNK3 model=nmos_lvt nfin=24 l=42n}
T {24 fins: 8 units of trim} 1260 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1310 0 1 {name=l85 lab=SN}
C {lab_pin.sym} 1180 1340 0 0 {name=l86 lab=NG3}
C {lab_pin.sym} 1220 1370 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 1340 0 1 {name=l88 lab=VSS}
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
C {nfet.sym} 2000 1600 0 0 {name=NSNK2 model=nmos_lvt nfin=12 l=42n}
T {12 fins: 4 units of trim} 2060 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 1 {name=l125 lab=SN}
C {lab_pin.sym} 1980 1600 0 0 {name=l126 lab=NG2}
C {lab_pin.sym} 2020 1630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l128 lab=VSS}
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
C {nfet.sym} 2800 1860 0 0 {name=NSNK1 model=nmos_lvt nfin=6 l=42n}
T {6 fins: 2 units of trim} 2860 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1830 0 1 {name=l165 lab=SN}
C {lab_pin.sym} 2780 1860 0 0 {name=l166 lab=NG1}
C {lab_pin.sym} 2820 1890 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2820 1860 0 1 {name=l168 lab=VSS}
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
C {nfet.sym} 400 2380 0 0 {name=NSNK0 model=nmos_lvt nfin=3 l=42n}
T {3 fins: 1 unit of trim, 5 uA} 460 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2350 0 1 {name=l205 lab=SN}
C {lab_pin.sym} 380 2380 0 0 {name=l206 lab=NG0}
C {lab_pin.sym} 420 2410 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 420 2380 0 1 {name=l208 lab=VSS}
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
C {nfet.sym} 1200 2900 0 0 {name=NRN model=nmos_lvt nfin=6 l=42n}
T {6 fins: two units} 1260 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2870 0 1 {name=l237 lab=RSN}
C {lab_pin.sym} 1180 2900 0 0 {name=l238 lab=NBIAS}
C {lab_pin.sym} 1220 2930 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1220 2900 0 1 {name=l240 lab=VSS}
T {AMPLIFIER TAIL BIAS} -300 3100 0 0 0.4 0.4 {}
C {pfet.sym} 0 3160 0 0 {name=NTM model=pmos_lvt nfin=6 l=42n}
T {6 fins: 10 uA to the tail diode} 60 3100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3130 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 3160 0 0 {name=l242 lab=PBIAS}
C {lab_pin.sym} 20 3190 0 1 {name=l243 lab=NTAIL}
C {lab_pin.sym} 20 3160 0 1 {name=l244 lab=VDD}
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
