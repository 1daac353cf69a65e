v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VRING}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=HOLD}
C {opin.sym} -400 -340 0 0 {name=p4 lab=N[20:0]}
T {HOLD high pulls N[0] to N[10] to VRING and N[11] to N[20] to VSS, a snapshot of mode 11.} -400 -300 0 0 0.2 0.2 {}
T {NMOS pull-ups are used so that the start switches need no VDD inside the ring.} -400 -280 0 0 0.2 0.2 {}
T {Every cell is sized as cell 0.} -400 -250 0 0 0.2 0.2 {}
T {The node loads are NMOS gates, so the frequency does not follow cscale. Their charge falls as the threshold rises, so at a given current the ring runs faster cold and at ss.} -400 -230 0 0 0.2 0.2 {}
T {CELL 0  (chain 0, stage 0, tap 0)} -60 -130 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP0 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VRING}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=N[0]}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=N[14]}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRING}
T {96 fins at twice the minimum length against flicker noise: VRING near 0.43 V at 4.4 GHz at ss} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN0 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=N[14]}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=N[0]}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {96 fins at 42 nm: balances the PMOS} 90 130 0 0 0.2 0.2 {}
C {nfet.sym} 450 0 0 0 {name=NCA0 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 470 -30 0 1 {name=l9 lab=N[0]}
C {lab_pin.sym} 430 0 0 0 {name=l10 lab=N[11]}
C {lab_pin.sym} 470 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l12 lab=VSS}
T {32 fins, a third of the inverter: phases settle within 2 ns of start} 540 -20 0 0 0.2 0.2 {}
C {nfet.sym} 450 150 0 0 {name=NCB0 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 470 120 0 1 {name=l13 lab=N[11]}
C {lab_pin.sym} 430 150 0 0 {name=l14 lab=N[0]}
C {lab_pin.sym} 470 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 470 150 0 1 {name=l16 lab=VSS}
T {mirror of NCA} 540 130 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=NH0 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=N[0]}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=VRING}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
T {32 fins lvt: overrides the inverter, low leakage} 990 -20 0 0 0.2 0.2 {}
C {nfet.sym} 900 200 0 0 {name=NCL0 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 920 170 0 1 {name=lc0d lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=lc0g lab=N[0]}
C {lab_pin.sym} 920 230 0 1 {name=lc0s lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=lc0b lab=VSS}
T {704 fins at 84 nm: 38 fC a node at 4 GHz (3.2 mA at tt), and VRING near 0.33 V at 3.6 GHz at ff} 930 190 0 0 0.2 0.2 {}
C {cap.sym} 1200 200 0 0 {name=CW0 value=\{cwire\}}
C {lab_pin.sym} 1200 170 0 1 {name=l23 lab=N[0]}
C {lab_pin.sym} 1200 230 0 1 {name=l24 lab=VSS}
T {CELL 1  (chain 1, stage 0, tap 11)} 1440 -130 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=NP1 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=VRING}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=N[11]}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=N[4]}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VRING}
C {nfet.sym} 1500 150 0 0 {name=NN1 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 1520 120 0 1 {name=l29 lab=N[4]}
C {lab_pin.sym} 1480 150 0 0 {name=l30 lab=N[11]}
C {lab_pin.sym} 1520 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l32 lab=VSS}
C {nfet.sym} 1950 0 0 0 {name=NCA1 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 1970 -30 0 1 {name=l33 lab=N[11]}
C {lab_pin.sym} 1930 0 0 0 {name=l34 lab=N[1]}
C {lab_pin.sym} 1970 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1970 0 0 1 {name=l36 lab=VSS}
C {nfet.sym} 1950 150 0 0 {name=NCB1 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 1970 120 0 1 {name=l37 lab=N[1]}
C {lab_pin.sym} 1930 150 0 0 {name=l38 lab=N[11]}
C {lab_pin.sym} 1970 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1970 150 0 1 {name=l40 lab=VSS}
C {nfet.sym} 2400 0 0 0 {name=NH1 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 2420 -30 0 1 {name=l41 lab=N[11]}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=HOLD}
C {lab_pin.sym} 2420 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l44 lab=VSS}
C {nfet.sym} 2400 200 0 0 {name=NCL1 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 2420 170 0 1 {name=lc1d lab=VSS}
C {lab_pin.sym} 2380 200 0 0 {name=lc1g lab=N[11]}
C {lab_pin.sym} 2420 230 0 1 {name=lc1s lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=lc1b lab=VSS}
C {cap.sym} 2700 200 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 2700 170 0 1 {name=l47 lab=N[11]}
C {lab_pin.sym} 2700 230 0 1 {name=l48 lab=VSS}
T {CELL 2  (chain 2, stage 0, tap 1)} 2940 -130 0 0 0.2 0.2 {}
C {pfet.sym} 3000 0 0 0 {name=NP2 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 3020 -30 0 1 {name=l49 lab=VRING}
C {lab_pin.sym} 2980 0 0 0 {name=l50 lab=N[1]}
C {lab_pin.sym} 3020 30 0 1 {name=l51 lab=N[15]}
C {lab_pin.sym} 3020 0 0 1 {name=l52 lab=VRING}
C {nfet.sym} 3000 150 0 0 {name=NN2 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 3020 120 0 1 {name=l53 lab=N[15]}
C {lab_pin.sym} 2980 150 0 0 {name=l54 lab=N[1]}
C {lab_pin.sym} 3020 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3020 150 0 1 {name=l56 lab=VSS}
C {nfet.sym} 3450 0 0 0 {name=NCA2 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 3470 -30 0 1 {name=l57 lab=N[1]}
C {lab_pin.sym} 3430 0 0 0 {name=l58 lab=N[12]}
C {lab_pin.sym} 3470 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 3470 0 0 1 {name=l60 lab=VSS}
C {nfet.sym} 3450 150 0 0 {name=NCB2 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 3470 120 0 1 {name=l61 lab=N[12]}
C {lab_pin.sym} 3430 150 0 0 {name=l62 lab=N[1]}
C {lab_pin.sym} 3470 180 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3470 150 0 1 {name=l64 lab=VSS}
C {nfet.sym} 3900 0 0 0 {name=NH2 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 3920 -30 0 1 {name=l65 lab=N[1]}
C {lab_pin.sym} 3880 0 0 0 {name=l66 lab=HOLD}
C {lab_pin.sym} 3920 30 0 1 {name=l67 lab=VRING}
C {lab_pin.sym} 3920 0 0 1 {name=l68 lab=VSS}
C {nfet.sym} 3900 200 0 0 {name=NCL2 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 3920 170 0 1 {name=lc2d lab=VSS}
C {lab_pin.sym} 3880 200 0 0 {name=lc2g lab=N[1]}
C {lab_pin.sym} 3920 230 0 1 {name=lc2s lab=VSS}
C {lab_pin.sym} 3920 200 0 1 {name=lc2b lab=VSS}
C {cap.sym} 4200 200 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 4200 170 0 1 {name=l71 lab=N[1]}
C {lab_pin.sym} 4200 230 0 1 {name=l72 lab=VSS}
T {CELL 3  (chain 3, stage 0, tap 12)} 4440 -130 0 0 0.2 0.2 {}
C {pfet.sym} 4500 0 0 0 {name=NP3 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 4520 -30 0 1 {name=l73 lab=VRING}
C {lab_pin.sym} 4480 0 0 0 {name=l74 lab=N[12]}
C {lab_pin.sym} 4520 30 0 1 {name=l75 lab=N[5]}
C {lab_pin.sym} 4520 0 0 1 {name=l76 lab=VRING}
C {nfet.sym} 4500 150 0 0 {name=NN3 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 4520 120 0 1 {name=l77 lab=N[5]}
C {lab_pin.sym} 4480 150 0 0 {name=l78 lab=N[12]}
C {lab_pin.sym} 4520 180 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 4520 150 0 1 {name=l80 lab=VSS}
C {nfet.sym} 4950 0 0 0 {name=NCA3 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 4970 -30 0 1 {name=l81 lab=N[12]}
C {lab_pin.sym} 4930 0 0 0 {name=l82 lab=N[2]}
C {lab_pin.sym} 4970 30 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 4970 0 0 1 {name=l84 lab=VSS}
C {nfet.sym} 4950 150 0 0 {name=NCB3 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 4970 120 0 1 {name=l85 lab=N[2]}
C {lab_pin.sym} 4930 150 0 0 {name=l86 lab=N[12]}
C {lab_pin.sym} 4970 180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4970 150 0 1 {name=l88 lab=VSS}
C {nfet.sym} 5400 0 0 0 {name=NH3 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 5420 -30 0 1 {name=l89 lab=N[12]}
C {lab_pin.sym} 5380 0 0 0 {name=l90 lab=HOLD}
C {lab_pin.sym} 5420 30 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l92 lab=VSS}
C {nfet.sym} 5400 200 0 0 {name=NCL3 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 5420 170 0 1 {name=lc3d lab=VSS}
C {lab_pin.sym} 5380 200 0 0 {name=lc3g lab=N[12]}
C {lab_pin.sym} 5420 230 0 1 {name=lc3s lab=VSS}
C {lab_pin.sym} 5420 200 0 1 {name=lc3b lab=VSS}
C {cap.sym} 5700 200 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 5700 170 0 1 {name=l95 lab=N[12]}
C {lab_pin.sym} 5700 230 0 1 {name=l96 lab=VSS}
T {CELL 4  (chain 4, stage 0, tap 2)} 5940 -130 0 0 0.2 0.2 {}
C {pfet.sym} 6000 0 0 0 {name=NP4 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 6020 -30 0 1 {name=l97 lab=VRING}
C {lab_pin.sym} 5980 0 0 0 {name=l98 lab=N[2]}
C {lab_pin.sym} 6020 30 0 1 {name=l99 lab=N[16]}
C {lab_pin.sym} 6020 0 0 1 {name=l100 lab=VRING}
C {nfet.sym} 6000 150 0 0 {name=NN4 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 6020 120 0 1 {name=l101 lab=N[16]}
C {lab_pin.sym} 5980 150 0 0 {name=l102 lab=N[2]}
C {lab_pin.sym} 6020 180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 6020 150 0 1 {name=l104 lab=VSS}
C {nfet.sym} 6450 0 0 0 {name=NCA4 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 6470 -30 0 1 {name=l105 lab=N[2]}
C {lab_pin.sym} 6430 0 0 0 {name=l106 lab=N[13]}
C {lab_pin.sym} 6470 30 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 6470 0 0 1 {name=l108 lab=VSS}
C {nfet.sym} 6450 150 0 0 {name=NCB4 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 6470 120 0 1 {name=l109 lab=N[13]}
C {lab_pin.sym} 6430 150 0 0 {name=l110 lab=N[2]}
C {lab_pin.sym} 6470 180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 6470 150 0 1 {name=l112 lab=VSS}
C {nfet.sym} 6900 0 0 0 {name=NH4 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 6920 -30 0 1 {name=l113 lab=N[2]}
C {lab_pin.sym} 6880 0 0 0 {name=l114 lab=HOLD}
C {lab_pin.sym} 6920 30 0 1 {name=l115 lab=VRING}
C {lab_pin.sym} 6920 0 0 1 {name=l116 lab=VSS}
C {nfet.sym} 6900 200 0 0 {name=NCL4 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 6920 170 0 1 {name=lc4d lab=VSS}
C {lab_pin.sym} 6880 200 0 0 {name=lc4g lab=N[2]}
C {lab_pin.sym} 6920 230 0 1 {name=lc4s lab=VSS}
C {lab_pin.sym} 6920 200 0 1 {name=lc4b lab=VSS}
C {cap.sym} 7200 200 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 7200 170 0 1 {name=l119 lab=N[2]}
C {lab_pin.sym} 7200 230 0 1 {name=l120 lab=VSS}
T {CELL 5  (chain 5, stage 0, tap 13)} 7440 -130 0 0 0.2 0.2 {}
C {pfet.sym} 7500 0 0 0 {name=NP5 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 7520 -30 0 1 {name=l121 lab=VRING}
C {lab_pin.sym} 7480 0 0 0 {name=l122 lab=N[13]}
C {lab_pin.sym} 7520 30 0 1 {name=l123 lab=N[6]}
C {lab_pin.sym} 7520 0 0 1 {name=l124 lab=VRING}
C {nfet.sym} 7500 150 0 0 {name=NN5 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 7520 120 0 1 {name=l125 lab=N[6]}
C {lab_pin.sym} 7480 150 0 0 {name=l126 lab=N[13]}
C {lab_pin.sym} 7520 180 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 7520 150 0 1 {name=l128 lab=VSS}
C {nfet.sym} 7950 0 0 0 {name=NCA5 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 7970 -30 0 1 {name=l129 lab=N[13]}
C {lab_pin.sym} 7930 0 0 0 {name=l130 lab=N[3]}
C {lab_pin.sym} 7970 30 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 7970 0 0 1 {name=l132 lab=VSS}
C {nfet.sym} 7950 150 0 0 {name=NCB5 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 7970 120 0 1 {name=l133 lab=N[3]}
C {lab_pin.sym} 7930 150 0 0 {name=l134 lab=N[13]}
C {lab_pin.sym} 7970 180 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 7970 150 0 1 {name=l136 lab=VSS}
C {nfet.sym} 8400 0 0 0 {name=NH5 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 8420 -30 0 1 {name=l137 lab=N[13]}
C {lab_pin.sym} 8380 0 0 0 {name=l138 lab=HOLD}
C {lab_pin.sym} 8420 30 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 8420 0 0 1 {name=l140 lab=VSS}
C {nfet.sym} 8400 200 0 0 {name=NCL5 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 8420 170 0 1 {name=lc5d lab=VSS}
C {lab_pin.sym} 8380 200 0 0 {name=lc5g lab=N[13]}
C {lab_pin.sym} 8420 230 0 1 {name=lc5s lab=VSS}
C {lab_pin.sym} 8420 200 0 1 {name=lc5b lab=VSS}
C {cap.sym} 8700 200 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 8700 170 0 1 {name=l143 lab=N[13]}
C {lab_pin.sym} 8700 230 0 1 {name=l144 lab=VSS}
T {CELL 6  (chain 6, stage 0, tap 3)} 8940 -130 0 0 0.2 0.2 {}
C {pfet.sym} 9000 0 0 0 {name=NP6 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 9020 -30 0 1 {name=l145 lab=VRING}
C {lab_pin.sym} 8980 0 0 0 {name=l146 lab=N[3]}
C {lab_pin.sym} 9020 30 0 1 {name=l147 lab=N[17]}
C {lab_pin.sym} 9020 0 0 1 {name=l148 lab=VRING}
C {nfet.sym} 9000 150 0 0 {name=NN6 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 9020 120 0 1 {name=l149 lab=N[17]}
C {lab_pin.sym} 8980 150 0 0 {name=l150 lab=N[3]}
C {lab_pin.sym} 9020 180 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 9020 150 0 1 {name=l152 lab=VSS}
C {nfet.sym} 9450 0 0 0 {name=NCA6 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 9470 -30 0 1 {name=l153 lab=N[3]}
C {lab_pin.sym} 9430 0 0 0 {name=l154 lab=N[14]}
C {lab_pin.sym} 9470 30 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 9470 0 0 1 {name=l156 lab=VSS}
C {nfet.sym} 9450 150 0 0 {name=NCB6 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 9470 120 0 1 {name=l157 lab=N[14]}
C {lab_pin.sym} 9430 150 0 0 {name=l158 lab=N[3]}
C {lab_pin.sym} 9470 180 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 9470 150 0 1 {name=l160 lab=VSS}
C {nfet.sym} 9900 0 0 0 {name=NH6 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 9920 -30 0 1 {name=l161 lab=N[3]}
C {lab_pin.sym} 9880 0 0 0 {name=l162 lab=HOLD}
C {lab_pin.sym} 9920 30 0 1 {name=l163 lab=VRING}
C {lab_pin.sym} 9920 0 0 1 {name=l164 lab=VSS}
C {nfet.sym} 9900 200 0 0 {name=NCL6 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 9920 170 0 1 {name=lc6d lab=VSS}
C {lab_pin.sym} 9880 200 0 0 {name=lc6g lab=N[3]}
C {lab_pin.sym} 9920 230 0 1 {name=lc6s lab=VSS}
C {lab_pin.sym} 9920 200 0 1 {name=lc6b lab=VSS}
C {cap.sym} 10200 200 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 10200 170 0 1 {name=l167 lab=N[3]}
C {lab_pin.sym} 10200 230 0 1 {name=l168 lab=VSS}
T {CELL 7  (chain 0, stage 1, tap 14)} -60 770 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=NP7 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 20 870 0 1 {name=l169 lab=VRING}
C {lab_pin.sym} -20 900 0 0 {name=l170 lab=N[14]}
C {lab_pin.sym} 20 930 0 1 {name=l171 lab=N[7]}
C {lab_pin.sym} 20 900 0 1 {name=l172 lab=VRING}
C {nfet.sym} 0 1050 0 0 {name=NN7 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 20 1020 0 1 {name=l173 lab=N[7]}
C {lab_pin.sym} -20 1050 0 0 {name=l174 lab=N[14]}
C {lab_pin.sym} 20 1080 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 20 1050 0 1 {name=l176 lab=VSS}
C {nfet.sym} 450 900 0 0 {name=NCA7 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 470 870 0 1 {name=l177 lab=N[14]}
C {lab_pin.sym} 430 900 0 0 {name=l178 lab=N[4]}
C {lab_pin.sym} 470 930 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 470 900 0 1 {name=l180 lab=VSS}
C {nfet.sym} 450 1050 0 0 {name=NCB7 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 470 1020 0 1 {name=l181 lab=N[4]}
C {lab_pin.sym} 430 1050 0 0 {name=l182 lab=N[14]}
C {lab_pin.sym} 470 1080 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 470 1050 0 1 {name=l184 lab=VSS}
C {nfet.sym} 900 900 0 0 {name=NH7 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 920 870 0 1 {name=l185 lab=N[14]}
C {lab_pin.sym} 880 900 0 0 {name=l186 lab=HOLD}
C {lab_pin.sym} 920 930 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=l188 lab=VSS}
C {nfet.sym} 900 1100 0 0 {name=NCL7 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 920 1070 0 1 {name=lc7d lab=VSS}
C {lab_pin.sym} 880 1100 0 0 {name=lc7g lab=N[14]}
C {lab_pin.sym} 920 1130 0 1 {name=lc7s lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=lc7b lab=VSS}
C {cap.sym} 1200 1100 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1200 1070 0 1 {name=l191 lab=N[14]}
C {lab_pin.sym} 1200 1130 0 1 {name=l192 lab=VSS}
T {CELL 8  (chain 1, stage 1, tap 4)} 1440 770 0 0 0.2 0.2 {}
C {pfet.sym} 1500 900 0 0 {name=NP8 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 1520 870 0 1 {name=l193 lab=VRING}
C {lab_pin.sym} 1480 900 0 0 {name=l194 lab=N[4]}
C {lab_pin.sym} 1520 930 0 1 {name=l195 lab=N[18]}
C {lab_pin.sym} 1520 900 0 1 {name=l196 lab=VRING}
C {nfet.sym} 1500 1050 0 0 {name=NN8 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 1520 1020 0 1 {name=l197 lab=N[18]}
C {lab_pin.sym} 1480 1050 0 0 {name=l198 lab=N[4]}
C {lab_pin.sym} 1520 1080 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1520 1050 0 1 {name=l200 lab=VSS}
C {nfet.sym} 1950 900 0 0 {name=NCA8 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 1970 870 0 1 {name=l201 lab=N[4]}
C {lab_pin.sym} 1930 900 0 0 {name=l202 lab=N[15]}
C {lab_pin.sym} 1970 930 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1970 900 0 1 {name=l204 lab=VSS}
C {nfet.sym} 1950 1050 0 0 {name=NCB8 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 1970 1020 0 1 {name=l205 lab=N[15]}
C {lab_pin.sym} 1930 1050 0 0 {name=l206 lab=N[4]}
C {lab_pin.sym} 1970 1080 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1970 1050 0 1 {name=l208 lab=VSS}
C {nfet.sym} 2400 900 0 0 {name=NH8 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 2420 870 0 1 {name=l209 lab=N[4]}
C {lab_pin.sym} 2380 900 0 0 {name=l210 lab=HOLD}
C {lab_pin.sym} 2420 930 0 1 {name=l211 lab=VRING}
C {lab_pin.sym} 2420 900 0 1 {name=l212 lab=VSS}
C {nfet.sym} 2400 1100 0 0 {name=NCL8 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 2420 1070 0 1 {name=lc8d lab=VSS}
C {lab_pin.sym} 2380 1100 0 0 {name=lc8g lab=N[4]}
C {lab_pin.sym} 2420 1130 0 1 {name=lc8s lab=VSS}
C {lab_pin.sym} 2420 1100 0 1 {name=lc8b lab=VSS}
C {cap.sym} 2700 1100 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2700 1070 0 1 {name=l215 lab=N[4]}
C {lab_pin.sym} 2700 1130 0 1 {name=l216 lab=VSS}
T {CELL 9  (chain 2, stage 1, tap 15)} 2940 770 0 0 0.2 0.2 {}
C {pfet.sym} 3000 900 0 0 {name=NP9 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 3020 870 0 1 {name=l217 lab=VRING}
C {lab_pin.sym} 2980 900 0 0 {name=l218 lab=N[15]}
C {lab_pin.sym} 3020 930 0 1 {name=l219 lab=N[8]}
C {lab_pin.sym} 3020 900 0 1 {name=l220 lab=VRING}
C {nfet.sym} 3000 1050 0 0 {name=NN9 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 3020 1020 0 1 {name=l221 lab=N[8]}
C {lab_pin.sym} 2980 1050 0 0 {name=l222 lab=N[15]}
C {lab_pin.sym} 3020 1080 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 3020 1050 0 1 {name=l224 lab=VSS}
C {nfet.sym} 3450 900 0 0 {name=NCA9 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 3470 870 0 1 {name=l225 lab=N[15]}
C {lab_pin.sym} 3430 900 0 0 {name=l226 lab=N[5]}
C {lab_pin.sym} 3470 930 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3470 900 0 1 {name=l228 lab=VSS}
C {nfet.sym} 3450 1050 0 0 {name=NCB9 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 3470 1020 0 1 {name=l229 lab=N[5]}
C {lab_pin.sym} 3430 1050 0 0 {name=l230 lab=N[15]}
C {lab_pin.sym} 3470 1080 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3470 1050 0 1 {name=l232 lab=VSS}
C {nfet.sym} 3900 900 0 0 {name=NH9 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 3920 870 0 1 {name=l233 lab=N[15]}
C {lab_pin.sym} 3880 900 0 0 {name=l234 lab=HOLD}
C {lab_pin.sym} 3920 930 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 3920 900 0 1 {name=l236 lab=VSS}
C {nfet.sym} 3900 1100 0 0 {name=NCL9 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 3920 1070 0 1 {name=lc9d lab=VSS}
C {lab_pin.sym} 3880 1100 0 0 {name=lc9g lab=N[15]}
C {lab_pin.sym} 3920 1130 0 1 {name=lc9s lab=VSS}
C {lab_pin.sym} 3920 1100 0 1 {name=lc9b lab=VSS}
C {cap.sym} 4200 1100 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 4200 1070 0 1 {name=l239 lab=N[15]}
C {lab_pin.sym} 4200 1130 0 1 {name=l240 lab=VSS}
T {CELL 10  (chain 3, stage 1, tap 5)} 4440 770 0 0 0.2 0.2 {}
C {pfet.sym} 4500 900 0 0 {name=NP10 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 4520 870 0 1 {name=l241 lab=VRING}
C {lab_pin.sym} 4480 900 0 0 {name=l242 lab=N[5]}
C {lab_pin.sym} 4520 930 0 1 {name=l243 lab=N[19]}
C {lab_pin.sym} 4520 900 0 1 {name=l244 lab=VRING}
C {nfet.sym} 4500 1050 0 0 {name=NN10 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 4520 1020 0 1 {name=l245 lab=N[19]}
C {lab_pin.sym} 4480 1050 0 0 {name=l246 lab=N[5]}
C {lab_pin.sym} 4520 1080 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 4520 1050 0 1 {name=l248 lab=VSS}
C {nfet.sym} 4950 900 0 0 {name=NCA10 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 4970 870 0 1 {name=l249 lab=N[5]}
C {lab_pin.sym} 4930 900 0 0 {name=l250 lab=N[16]}
C {lab_pin.sym} 4970 930 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 4970 900 0 1 {name=l252 lab=VSS}
C {nfet.sym} 4950 1050 0 0 {name=NCB10 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 4970 1020 0 1 {name=l253 lab=N[16]}
C {lab_pin.sym} 4930 1050 0 0 {name=l254 lab=N[5]}
C {lab_pin.sym} 4970 1080 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 4970 1050 0 1 {name=l256 lab=VSS}
C {nfet.sym} 5400 900 0 0 {name=NH10 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 5420 870 0 1 {name=l257 lab=N[5]}
C {lab_pin.sym} 5380 900 0 0 {name=l258 lab=HOLD}
C {lab_pin.sym} 5420 930 0 1 {name=l259 lab=VRING}
C {lab_pin.sym} 5420 900 0 1 {name=l260 lab=VSS}
C {nfet.sym} 5400 1100 0 0 {name=NCL10 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 5420 1070 0 1 {name=lc10d lab=VSS}
C {lab_pin.sym} 5380 1100 0 0 {name=lc10g lab=N[5]}
C {lab_pin.sym} 5420 1130 0 1 {name=lc10s lab=VSS}
C {lab_pin.sym} 5420 1100 0 1 {name=lc10b lab=VSS}
C {cap.sym} 5700 1100 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 5700 1070 0 1 {name=l263 lab=N[5]}
C {lab_pin.sym} 5700 1130 0 1 {name=l264 lab=VSS}
T {CELL 11  (chain 4, stage 1, tap 16)} 5940 770 0 0 0.2 0.2 {}
C {pfet.sym} 6000 900 0 0 {name=NP11 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 6020 870 0 1 {name=l265 lab=VRING}
C {lab_pin.sym} 5980 900 0 0 {name=l266 lab=N[16]}
C {lab_pin.sym} 6020 930 0 1 {name=l267 lab=N[9]}
C {lab_pin.sym} 6020 900 0 1 {name=l268 lab=VRING}
C {nfet.sym} 6000 1050 0 0 {name=NN11 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 6020 1020 0 1 {name=l269 lab=N[9]}
C {lab_pin.sym} 5980 1050 0 0 {name=l270 lab=N[16]}
C {lab_pin.sym} 6020 1080 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 6020 1050 0 1 {name=l272 lab=VSS}
C {nfet.sym} 6450 900 0 0 {name=NCA11 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 6470 870 0 1 {name=l273 lab=N[16]}
C {lab_pin.sym} 6430 900 0 0 {name=l274 lab=N[6]}
C {lab_pin.sym} 6470 930 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 6470 900 0 1 {name=l276 lab=VSS}
C {nfet.sym} 6450 1050 0 0 {name=NCB11 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 6470 1020 0 1 {name=l277 lab=N[6]}
C {lab_pin.sym} 6430 1050 0 0 {name=l278 lab=N[16]}
C {lab_pin.sym} 6470 1080 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 6470 1050 0 1 {name=l280 lab=VSS}
C {nfet.sym} 6900 900 0 0 {name=NH11 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 6920 870 0 1 {name=l281 lab=N[16]}
C {lab_pin.sym} 6880 900 0 0 {name=l282 lab=HOLD}
C {lab_pin.sym} 6920 930 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 6920 900 0 1 {name=l284 lab=VSS}
C {nfet.sym} 6900 1100 0 0 {name=NCL11 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 6920 1070 0 1 {name=lc11d lab=VSS}
C {lab_pin.sym} 6880 1100 0 0 {name=lc11g lab=N[16]}
C {lab_pin.sym} 6920 1130 0 1 {name=lc11s lab=VSS}
C {lab_pin.sym} 6920 1100 0 1 {name=lc11b lab=VSS}
C {cap.sym} 7200 1100 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 7200 1070 0 1 {name=l287 lab=N[16]}
C {lab_pin.sym} 7200 1130 0 1 {name=l288 lab=VSS}
T {CELL 12  (chain 5, stage 1, tap 6)} 7440 770 0 0 0.2 0.2 {}
C {pfet.sym} 7500 900 0 0 {name=NP12 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 7520 870 0 1 {name=l289 lab=VRING}
C {lab_pin.sym} 7480 900 0 0 {name=l290 lab=N[6]}
C {lab_pin.sym} 7520 930 0 1 {name=l291 lab=N[20]}
C {lab_pin.sym} 7520 900 0 1 {name=l292 lab=VRING}
C {nfet.sym} 7500 1050 0 0 {name=NN12 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 7520 1020 0 1 {name=l293 lab=N[20]}
C {lab_pin.sym} 7480 1050 0 0 {name=l294 lab=N[6]}
C {lab_pin.sym} 7520 1080 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 7520 1050 0 1 {name=l296 lab=VSS}
C {nfet.sym} 7950 900 0 0 {name=NCA12 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 7970 870 0 1 {name=l297 lab=N[6]}
C {lab_pin.sym} 7930 900 0 0 {name=l298 lab=N[17]}
C {lab_pin.sym} 7970 930 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 7970 900 0 1 {name=l300 lab=VSS}
C {nfet.sym} 7950 1050 0 0 {name=NCB12 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 7970 1020 0 1 {name=l301 lab=N[17]}
C {lab_pin.sym} 7930 1050 0 0 {name=l302 lab=N[6]}
C {lab_pin.sym} 7970 1080 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 7970 1050 0 1 {name=l304 lab=VSS}
C {nfet.sym} 8400 900 0 0 {name=NH12 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 8420 870 0 1 {name=l305 lab=N[6]}
C {lab_pin.sym} 8380 900 0 0 {name=l306 lab=HOLD}
C {lab_pin.sym} 8420 930 0 1 {name=l307 lab=VRING}
C {lab_pin.sym} 8420 900 0 1 {name=l308 lab=VSS}
C {nfet.sym} 8400 1100 0 0 {name=NCL12 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 8420 1070 0 1 {name=lc12d lab=VSS}
C {lab_pin.sym} 8380 1100 0 0 {name=lc12g lab=N[6]}
C {lab_pin.sym} 8420 1130 0 1 {name=lc12s lab=VSS}
C {lab_pin.sym} 8420 1100 0 1 {name=lc12b lab=VSS}
C {cap.sym} 8700 1100 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 8700 1070 0 1 {name=l311 lab=N[6]}
C {lab_pin.sym} 8700 1130 0 1 {name=l312 lab=VSS}
T {CELL 13  (chain 6, stage 1, tap 17)} 8940 770 0 0 0.2 0.2 {}
C {pfet.sym} 9000 900 0 0 {name=NP13 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 9020 870 0 1 {name=l313 lab=VRING}
C {lab_pin.sym} 8980 900 0 0 {name=l314 lab=N[17]}
C {lab_pin.sym} 9020 930 0 1 {name=l315 lab=N[10]}
C {lab_pin.sym} 9020 900 0 1 {name=l316 lab=VRING}
C {nfet.sym} 9000 1050 0 0 {name=NN13 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 9020 1020 0 1 {name=l317 lab=N[10]}
C {lab_pin.sym} 8980 1050 0 0 {name=l318 lab=N[17]}
C {lab_pin.sym} 9020 1080 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 9020 1050 0 1 {name=l320 lab=VSS}
C {nfet.sym} 9450 900 0 0 {name=NCA13 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 9470 870 0 1 {name=l321 lab=N[17]}
C {lab_pin.sym} 9430 900 0 0 {name=l322 lab=N[7]}
C {lab_pin.sym} 9470 930 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 9470 900 0 1 {name=l324 lab=VSS}
C {nfet.sym} 9450 1050 0 0 {name=NCB13 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 9470 1020 0 1 {name=l325 lab=N[7]}
C {lab_pin.sym} 9430 1050 0 0 {name=l326 lab=N[17]}
C {lab_pin.sym} 9470 1080 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 9470 1050 0 1 {name=l328 lab=VSS}
C {nfet.sym} 9900 900 0 0 {name=NH13 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 9920 870 0 1 {name=l329 lab=N[17]}
C {lab_pin.sym} 9880 900 0 0 {name=l330 lab=HOLD}
C {lab_pin.sym} 9920 930 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 9920 900 0 1 {name=l332 lab=VSS}
C {nfet.sym} 9900 1100 0 0 {name=NCL13 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 9920 1070 0 1 {name=lc13d lab=VSS}
C {lab_pin.sym} 9880 1100 0 0 {name=lc13g lab=N[17]}
C {lab_pin.sym} 9920 1130 0 1 {name=lc13s lab=VSS}
C {lab_pin.sym} 9920 1100 0 1 {name=lc13b lab=VSS}
C {cap.sym} 10200 1100 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 10200 1070 0 1 {name=l335 lab=N[17]}
C {lab_pin.sym} 10200 1130 0 1 {name=l336 lab=VSS}
T {CELL 14  (chain 0, stage 2, tap 7)} -60 1670 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=NP14 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 20 1770 0 1 {name=l337 lab=VRING}
C {lab_pin.sym} -20 1800 0 0 {name=l338 lab=N[7]}
C {lab_pin.sym} 20 1830 0 1 {name=l339 lab=N[0]}
C {lab_pin.sym} 20 1800 0 1 {name=l340 lab=VRING}
C {nfet.sym} 0 1950 0 0 {name=NN14 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 20 1920 0 1 {name=l341 lab=N[0]}
C {lab_pin.sym} -20 1950 0 0 {name=l342 lab=N[7]}
C {lab_pin.sym} 20 1980 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 20 1950 0 1 {name=l344 lab=VSS}
C {nfet.sym} 450 1800 0 0 {name=NCA14 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 470 1770 0 1 {name=l345 lab=N[7]}
C {lab_pin.sym} 430 1800 0 0 {name=l346 lab=N[18]}
C {lab_pin.sym} 470 1830 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 470 1800 0 1 {name=l348 lab=VSS}
C {nfet.sym} 450 1950 0 0 {name=NCB14 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 470 1920 0 1 {name=l349 lab=N[18]}
C {lab_pin.sym} 430 1950 0 0 {name=l350 lab=N[7]}
C {lab_pin.sym} 470 1980 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 470 1950 0 1 {name=l352 lab=VSS}
C {nfet.sym} 900 1800 0 0 {name=NH14 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 920 1770 0 1 {name=l353 lab=N[7]}
C {lab_pin.sym} 880 1800 0 0 {name=l354 lab=HOLD}
C {lab_pin.sym} 920 1830 0 1 {name=l355 lab=VRING}
C {lab_pin.sym} 920 1800 0 1 {name=l356 lab=VSS}
C {nfet.sym} 900 2000 0 0 {name=NCL14 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 920 1970 0 1 {name=lc14d lab=VSS}
C {lab_pin.sym} 880 2000 0 0 {name=lc14g lab=N[7]}
C {lab_pin.sym} 920 2030 0 1 {name=lc14s lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=lc14b lab=VSS}
C {cap.sym} 1200 2000 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 1200 1970 0 1 {name=l359 lab=N[7]}
C {lab_pin.sym} 1200 2030 0 1 {name=l360 lab=VSS}
T {CELL 15  (chain 1, stage 2, tap 18)} 1440 1670 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1800 0 0 {name=NP15 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 1520 1770 0 1 {name=l361 lab=VRING}
C {lab_pin.sym} 1480 1800 0 0 {name=l362 lab=N[18]}
C {lab_pin.sym} 1520 1830 0 1 {name=l363 lab=N[11]}
C {lab_pin.sym} 1520 1800 0 1 {name=l364 lab=VRING}
C {nfet.sym} 1500 1950 0 0 {name=NN15 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 1520 1920 0 1 {name=l365 lab=N[11]}
C {lab_pin.sym} 1480 1950 0 0 {name=l366 lab=N[18]}
C {lab_pin.sym} 1520 1980 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 1520 1950 0 1 {name=l368 lab=VSS}
C {nfet.sym} 1950 1800 0 0 {name=NCA15 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 1970 1770 0 1 {name=l369 lab=N[18]}
C {lab_pin.sym} 1930 1800 0 0 {name=l370 lab=N[8]}
C {lab_pin.sym} 1970 1830 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 1970 1800 0 1 {name=l372 lab=VSS}
C {nfet.sym} 1950 1950 0 0 {name=NCB15 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 1970 1920 0 1 {name=l373 lab=N[8]}
C {lab_pin.sym} 1930 1950 0 0 {name=l374 lab=N[18]}
C {lab_pin.sym} 1970 1980 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 1970 1950 0 1 {name=l376 lab=VSS}
C {nfet.sym} 2400 1800 0 0 {name=NH15 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 2420 1770 0 1 {name=l377 lab=N[18]}
C {lab_pin.sym} 2380 1800 0 0 {name=l378 lab=HOLD}
C {lab_pin.sym} 2420 1830 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 2420 1800 0 1 {name=l380 lab=VSS}
C {nfet.sym} 2400 2000 0 0 {name=NCL15 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 2420 1970 0 1 {name=lc15d lab=VSS}
C {lab_pin.sym} 2380 2000 0 0 {name=lc15g lab=N[18]}
C {lab_pin.sym} 2420 2030 0 1 {name=lc15s lab=VSS}
C {lab_pin.sym} 2420 2000 0 1 {name=lc15b lab=VSS}
C {cap.sym} 2700 2000 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 2700 1970 0 1 {name=l383 lab=N[18]}
C {lab_pin.sym} 2700 2030 0 1 {name=l384 lab=VSS}
T {CELL 16  (chain 2, stage 2, tap 8)} 2940 1670 0 0 0.2 0.2 {}
C {pfet.sym} 3000 1800 0 0 {name=NP16 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 3020 1770 0 1 {name=l385 lab=VRING}
C {lab_pin.sym} 2980 1800 0 0 {name=l386 lab=N[8]}
C {lab_pin.sym} 3020 1830 0 1 {name=l387 lab=N[1]}
C {lab_pin.sym} 3020 1800 0 1 {name=l388 lab=VRING}
C {nfet.sym} 3000 1950 0 0 {name=NN16 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 3020 1920 0 1 {name=l389 lab=N[1]}
C {lab_pin.sym} 2980 1950 0 0 {name=l390 lab=N[8]}
C {lab_pin.sym} 3020 1980 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 3020 1950 0 1 {name=l392 lab=VSS}
C {nfet.sym} 3450 1800 0 0 {name=NCA16 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 3470 1770 0 1 {name=l393 lab=N[8]}
C {lab_pin.sym} 3430 1800 0 0 {name=l394 lab=N[19]}
C {lab_pin.sym} 3470 1830 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 3470 1800 0 1 {name=l396 lab=VSS}
C {nfet.sym} 3450 1950 0 0 {name=NCB16 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 3470 1920 0 1 {name=l397 lab=N[19]}
C {lab_pin.sym} 3430 1950 0 0 {name=l398 lab=N[8]}
C {lab_pin.sym} 3470 1980 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 3470 1950 0 1 {name=l400 lab=VSS}
C {nfet.sym} 3900 1800 0 0 {name=NH16 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 3920 1770 0 1 {name=l401 lab=N[8]}
C {lab_pin.sym} 3880 1800 0 0 {name=l402 lab=HOLD}
C {lab_pin.sym} 3920 1830 0 1 {name=l403 lab=VRING}
C {lab_pin.sym} 3920 1800 0 1 {name=l404 lab=VSS}
C {nfet.sym} 3900 2000 0 0 {name=NCL16 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 3920 1970 0 1 {name=lc16d lab=VSS}
C {lab_pin.sym} 3880 2000 0 0 {name=lc16g lab=N[8]}
C {lab_pin.sym} 3920 2030 0 1 {name=lc16s lab=VSS}
C {lab_pin.sym} 3920 2000 0 1 {name=lc16b lab=VSS}
C {cap.sym} 4200 2000 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 4200 1970 0 1 {name=l407 lab=N[8]}
C {lab_pin.sym} 4200 2030 0 1 {name=l408 lab=VSS}
T {CELL 17  (chain 3, stage 2, tap 19)} 4440 1670 0 0 0.2 0.2 {}
C {pfet.sym} 4500 1800 0 0 {name=NP17 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 4520 1770 0 1 {name=l409 lab=VRING}
C {lab_pin.sym} 4480 1800 0 0 {name=l410 lab=N[19]}
C {lab_pin.sym} 4520 1830 0 1 {name=l411 lab=N[12]}
C {lab_pin.sym} 4520 1800 0 1 {name=l412 lab=VRING}
C {nfet.sym} 4500 1950 0 0 {name=NN17 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 4520 1920 0 1 {name=l413 lab=N[12]}
C {lab_pin.sym} 4480 1950 0 0 {name=l414 lab=N[19]}
C {lab_pin.sym} 4520 1980 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 4520 1950 0 1 {name=l416 lab=VSS}
C {nfet.sym} 4950 1800 0 0 {name=NCA17 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 4970 1770 0 1 {name=l417 lab=N[19]}
C {lab_pin.sym} 4930 1800 0 0 {name=l418 lab=N[9]}
C {lab_pin.sym} 4970 1830 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 4970 1800 0 1 {name=l420 lab=VSS}
C {nfet.sym} 4950 1950 0 0 {name=NCB17 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 4970 1920 0 1 {name=l421 lab=N[9]}
C {lab_pin.sym} 4930 1950 0 0 {name=l422 lab=N[19]}
C {lab_pin.sym} 4970 1980 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 4970 1950 0 1 {name=l424 lab=VSS}
C {nfet.sym} 5400 1800 0 0 {name=NH17 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 5420 1770 0 1 {name=l425 lab=N[19]}
C {lab_pin.sym} 5380 1800 0 0 {name=l426 lab=HOLD}
C {lab_pin.sym} 5420 1830 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 5420 1800 0 1 {name=l428 lab=VSS}
C {nfet.sym} 5400 2000 0 0 {name=NCL17 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 5420 1970 0 1 {name=lc17d lab=VSS}
C {lab_pin.sym} 5380 2000 0 0 {name=lc17g lab=N[19]}
C {lab_pin.sym} 5420 2030 0 1 {name=lc17s lab=VSS}
C {lab_pin.sym} 5420 2000 0 1 {name=lc17b lab=VSS}
C {cap.sym} 5700 2000 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 5700 1970 0 1 {name=l431 lab=N[19]}
C {lab_pin.sym} 5700 2030 0 1 {name=l432 lab=VSS}
T {CELL 18  (chain 4, stage 2, tap 9)} 5940 1670 0 0 0.2 0.2 {}
C {pfet.sym} 6000 1800 0 0 {name=NP18 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 6020 1770 0 1 {name=l433 lab=VRING}
C {lab_pin.sym} 5980 1800 0 0 {name=l434 lab=N[9]}
C {lab_pin.sym} 6020 1830 0 1 {name=l435 lab=N[2]}
C {lab_pin.sym} 6020 1800 0 1 {name=l436 lab=VRING}
C {nfet.sym} 6000 1950 0 0 {name=NN18 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 6020 1920 0 1 {name=l437 lab=N[2]}
C {lab_pin.sym} 5980 1950 0 0 {name=l438 lab=N[9]}
C {lab_pin.sym} 6020 1980 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 6020 1950 0 1 {name=l440 lab=VSS}
C {nfet.sym} 6450 1800 0 0 {name=NCA18 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 6470 1770 0 1 {name=l441 lab=N[9]}
C {lab_pin.sym} 6430 1800 0 0 {name=l442 lab=N[20]}
C {lab_pin.sym} 6470 1830 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 6470 1800 0 1 {name=l444 lab=VSS}
C {nfet.sym} 6450 1950 0 0 {name=NCB18 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 6470 1920 0 1 {name=l445 lab=N[20]}
C {lab_pin.sym} 6430 1950 0 0 {name=l446 lab=N[9]}
C {lab_pin.sym} 6470 1980 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 6470 1950 0 1 {name=l448 lab=VSS}
C {nfet.sym} 6900 1800 0 0 {name=NH18 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 6920 1770 0 1 {name=l449 lab=N[9]}
C {lab_pin.sym} 6880 1800 0 0 {name=l450 lab=HOLD}
C {lab_pin.sym} 6920 1830 0 1 {name=l451 lab=VRING}
C {lab_pin.sym} 6920 1800 0 1 {name=l452 lab=VSS}
C {nfet.sym} 6900 2000 0 0 {name=NCL18 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 6920 1970 0 1 {name=lc18d lab=VSS}
C {lab_pin.sym} 6880 2000 0 0 {name=lc18g lab=N[9]}
C {lab_pin.sym} 6920 2030 0 1 {name=lc18s lab=VSS}
C {lab_pin.sym} 6920 2000 0 1 {name=lc18b lab=VSS}
C {cap.sym} 7200 2000 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 7200 1970 0 1 {name=l455 lab=N[9]}
C {lab_pin.sym} 7200 2030 0 1 {name=l456 lab=VSS}
T {CELL 19  (chain 5, stage 2, tap 20)} 7440 1670 0 0 0.2 0.2 {}
C {pfet.sym} 7500 1800 0 0 {name=NP19 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 7520 1770 0 1 {name=l457 lab=VRING}
C {lab_pin.sym} 7480 1800 0 0 {name=l458 lab=N[20]}
C {lab_pin.sym} 7520 1830 0 1 {name=l459 lab=N[13]}
C {lab_pin.sym} 7520 1800 0 1 {name=l460 lab=VRING}
C {nfet.sym} 7500 1950 0 0 {name=NN19 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 7520 1920 0 1 {name=l461 lab=N[13]}
C {lab_pin.sym} 7480 1950 0 0 {name=l462 lab=N[20]}
C {lab_pin.sym} 7520 1980 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 7520 1950 0 1 {name=l464 lab=VSS}
C {nfet.sym} 7950 1800 0 0 {name=NCA19 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 7970 1770 0 1 {name=l465 lab=N[20]}
C {lab_pin.sym} 7930 1800 0 0 {name=l466 lab=N[10]}
C {lab_pin.sym} 7970 1830 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 7970 1800 0 1 {name=l468 lab=VSS}
C {nfet.sym} 7950 1950 0 0 {name=NCB19 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 7970 1920 0 1 {name=l469 lab=N[10]}
C {lab_pin.sym} 7930 1950 0 0 {name=l470 lab=N[20]}
C {lab_pin.sym} 7970 1980 0 1 {name=l471 lab=VSS}
C {lab_pin.sym} 7970 1950 0 1 {name=l472 lab=VSS}
C {nfet.sym} 8400 1800 0 0 {name=NH19 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 8420 1770 0 1 {name=l473 lab=N[20]}
C {lab_pin.sym} 8380 1800 0 0 {name=l474 lab=HOLD}
C {lab_pin.sym} 8420 1830 0 1 {name=l475 lab=VSS}
C {lab_pin.sym} 8420 1800 0 1 {name=l476 lab=VSS}
C {nfet.sym} 8400 2000 0 0 {name=NCL19 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 8420 1970 0 1 {name=lc19d lab=VSS}
C {lab_pin.sym} 8380 2000 0 0 {name=lc19g lab=N[20]}
C {lab_pin.sym} 8420 2030 0 1 {name=lc19s lab=VSS}
C {lab_pin.sym} 8420 2000 0 1 {name=lc19b lab=VSS}
C {cap.sym} 8700 2000 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 8700 1970 0 1 {name=l479 lab=N[20]}
C {lab_pin.sym} 8700 2030 0 1 {name=l480 lab=VSS}
T {CELL 20  (chain 6, stage 2, tap 10)} 8940 1670 0 0 0.2 0.2 {}
C {pfet.sym} 9000 1800 0 0 {name=NP20 model=pmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 9020 1770 0 1 {name=l481 lab=VRING}
C {lab_pin.sym} 8980 1800 0 0 {name=l482 lab=N[10]}
C {lab_pin.sym} 9020 1830 0 1 {name=l483 lab=N[3]}
C {lab_pin.sym} 9020 1800 0 1 {name=l484 lab=VRING}
C {nfet.sym} 9000 1950 0 0 {name=NN20 model=nmos_slvt nfin=96 l=42n}
C {lab_pin.sym} 9020 1920 0 1 {name=l485 lab=N[3]}
C {lab_pin.sym} 8980 1950 0 0 {name=l486 lab=N[10]}
C {lab_pin.sym} 9020 1980 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 9020 1950 0 1 {name=l488 lab=VSS}
C {nfet.sym} 9450 1800 0 0 {name=NCA20 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 9470 1770 0 1 {name=l489 lab=N[10]}
C {lab_pin.sym} 9430 1800 0 0 {name=l490 lab=N[0]}
C {lab_pin.sym} 9470 1830 0 1 {name=l491 lab=VSS}
C {lab_pin.sym} 9470 1800 0 1 {name=l492 lab=VSS}
C {nfet.sym} 9450 1950 0 0 {name=NCB20 model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 9470 1920 0 1 {name=l493 lab=N[0]}
C {lab_pin.sym} 9430 1950 0 0 {name=l494 lab=N[10]}
C {lab_pin.sym} 9470 1980 0 1 {name=l495 lab=VSS}
C {lab_pin.sym} 9470 1950 0 1 {name=l496 lab=VSS}
C {nfet.sym} 9900 1800 0 0 {name=NH20 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 9920 1770 0 1 {name=l497 lab=N[10]}
C {lab_pin.sym} 9880 1800 0 0 {name=l498 lab=HOLD}
C {lab_pin.sym} 9920 1830 0 1 {name=l499 lab=VRING}
C {lab_pin.sym} 9920 1800 0 1 {name=l500 lab=VSS}
C {nfet.sym} 9900 2000 0 0 {name=NCL20 model=nmos_slvt nfin=704 l=84n}
C {lab_pin.sym} 9920 1970 0 1 {name=lc20d lab=VSS}
C {lab_pin.sym} 9880 2000 0 0 {name=lc20g lab=N[10]}
C {lab_pin.sym} 9920 2030 0 1 {name=lc20s lab=VSS}
C {lab_pin.sym} 9920 2000 0 1 {name=lc20b lab=VSS}
C {cap.sym} 10200 2000 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 10200 1970 0 1 {name=l503 lab=N[10]}
C {lab_pin.sym} 10200 2030 0 1 {name=l504 lab=VSS}
