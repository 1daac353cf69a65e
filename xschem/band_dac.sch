v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=B[5]}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=B[4]}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=B[3]}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=B[2]}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=B[1]}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=B[0]}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=CAL}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=IBDAC}
C {ipin.sym} -200 -30 0 0 {name=p11 lab=IBCAL}
C {iopin.sym} -200 -20 0 0 {name=p10 lab=ISUM}
C {nfet.sym} 0 0 0 0 {name=NRb model=nmos_slvt nfin=8 l=210n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ref_mid}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBDAC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {half a unit, so a unit carries 2 IBDAC; slvt at low density keeps IBDAC near 0.35 V, so the bias mirror stays saturated at ss} 60 -60 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NRa model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=IBDAC}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ref_mid}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IBDAC}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {half the top fins of a unit} 360 -60 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=NBb model=nmos_slvt nfin=256 l=210n}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=base_mid}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=dac_gate}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {16 units always on, so band 0 stays below 3.6 GHz with R low and devices slow} 660 -60 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=NBa model=nmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ISUM}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=base_mid}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=dac_gate}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {eight top fins per unit, as in the reference} 960 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NT5 model=nmos_slvt nfin=256 l=21n}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=bit5}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=bit5_mid}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=dac_gate}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {eight top fins per unit, as in the reference} 1260 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=NS5 model=nmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ISUM}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=bit5}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=B[5]}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {4 fins a unit, as every switch} 1560 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=NT4 model=nmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=bit4}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=bit4_mid}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=dac_gate}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {eight top fins per unit, as in the reference} 60 160 0 0 0.2 0.2 {}
C {nfet.sym} 300 220 0 0 {name=NS4 model=nmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=ISUM}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=bit4}
C {lab_pin.sym} 280 220 0 0 {name=l31 lab=B[4]}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=VSS}
T {4 fins a unit, as every switch} 360 160 0 0 0.2 0.2 {}
C {nfet.sym} 600 220 0 0 {name=NT3 model=nmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 620 190 0 1 {name=l33 lab=bit3}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=bit3_mid}
C {lab_pin.sym} 580 220 0 0 {name=l35 lab=dac_gate}
C {lab_pin.sym} 620 220 0 1 {name=l36 lab=VSS}
T {eight top fins per unit, as in the reference} 660 160 0 0 0.2 0.2 {}
C {nfet.sym} 900 220 0 0 {name=NS3 model=nmos_slvt nfin=32 l=21n}
C {lab_pin.sym} 920 190 0 1 {name=l37 lab=ISUM}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=bit3}
C {lab_pin.sym} 880 220 0 0 {name=l39 lab=B[3]}
C {lab_pin.sym} 920 220 0 1 {name=l40 lab=VSS}
T {4 fins a unit, as every switch} 960 160 0 0 0.2 0.2 {}
C {nfet.sym} 1200 220 0 0 {name=NT2 model=nmos_slvt nfin=32 l=21n}
C {lab_pin.sym} 1220 190 0 1 {name=l41 lab=bit2}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=bit2_mid}
C {lab_pin.sym} 1180 220 0 0 {name=l43 lab=dac_gate}
C {lab_pin.sym} 1220 220 0 1 {name=l44 lab=VSS}
T {eight top fins per unit, as in the reference} 1260 160 0 0 0.2 0.2 {}
C {nfet.sym} 1500 220 0 0 {name=NS2 model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 1520 190 0 1 {name=l45 lab=ISUM}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=bit2}
C {lab_pin.sym} 1480 220 0 0 {name=l47 lab=B[2]}
C {lab_pin.sym} 1520 220 0 1 {name=l48 lab=VSS}
T {4 fins a unit, as every switch} 1560 160 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=NT1 model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=bit1}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=bit1_mid}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=dac_gate}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
T {eight top fins per unit, as in the reference} 60 380 0 0 0.2 0.2 {}
C {nfet.sym} 300 440 0 0 {name=NS1 model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 320 410 0 1 {name=l53 lab=ISUM}
C {lab_pin.sym} 320 470 0 1 {name=l54 lab=bit1}
C {lab_pin.sym} 280 440 0 0 {name=l55 lab=B[1]}
C {lab_pin.sym} 320 440 0 1 {name=l56 lab=VSS}
T {4 fins a unit, as every switch} 360 380 0 0 0.2 0.2 {}
C {nfet.sym} 600 440 0 0 {name=NT0 model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 620 410 0 1 {name=l57 lab=bit0}
C {lab_pin.sym} 620 470 0 1 {name=l58 lab=bit0_mid}
C {lab_pin.sym} 580 440 0 0 {name=l59 lab=dac_gate}
C {lab_pin.sym} 620 440 0 1 {name=l60 lab=VSS}
T {eight top fins per unit, as in the reference} 660 380 0 0 0.2 0.2 {}
C {nfet.sym} 900 440 0 0 {name=NS0 model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 920 410 0 1 {name=l61 lab=ISUM}
C {lab_pin.sym} 920 470 0 1 {name=l62 lab=bit0}
C {lab_pin.sym} 880 440 0 0 {name=l63 lab=B[0]}
C {lab_pin.sym} 920 440 0 1 {name=l64 lab=VSS}
T {4 fins a unit, as every switch} 960 380 0 0 0.2 0.2 {}
C {nfet.sym} 1200 440 0 0 {name=NTC model=nmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 1220 410 0 1 {name=l65 lab=cal_drain}
C {lab_pin.sym} 1220 470 0 1 {name=l66 lab=cal_mid}
C {lab_pin.sym} 1180 440 0 0 {name=l67 lab=cal_gate}
C {lab_pin.sym} 1220 440 0 1 {name=l68 lab=VSS}
T {eight top fins per unit, as in the reference} 1260 380 0 0 0.2 0.2 {}
C {nfet.sym} 1500 440 0 0 {name=NSC model=nmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 1520 410 0 1 {name=l69 lab=ISUM}
C {lab_pin.sym} 1520 470 0 1 {name=l70 lab=cal_drain}
C {lab_pin.sym} 1480 440 0 0 {name=l71 lab=CAL}
C {lab_pin.sym} 1520 440 0 1 {name=l72 lab=VSS}
T {4 fins a unit, as every switch} 1560 380 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=NU5_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=bit5_mid}
C {lab_pin.sym} 20 690 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l75 lab=dac_gate}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 600 0 0 0.2 0.2 {}
C {nfet.sym} 300 660 0 0 {name=NU5_01 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 630 0 1 {name=l77 lab=bit5_mid}
C {lab_pin.sym} 320 690 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 280 660 0 0 {name=l79 lab=dac_gate}
C {lab_pin.sym} 320 660 0 1 {name=l80 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 600 0 0 0.2 0.2 {}
C {nfet.sym} 600 660 0 0 {name=NU5_02 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=bit5_mid}
C {lab_pin.sym} 620 690 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 580 660 0 0 {name=l83 lab=dac_gate}
C {lab_pin.sym} 620 660 0 1 {name=l84 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 600 0 0 0.2 0.2 {}
C {nfet.sym} 900 660 0 0 {name=NU5_03 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 630 0 1 {name=l85 lab=bit5_mid}
C {lab_pin.sym} 920 690 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 880 660 0 0 {name=l87 lab=dac_gate}
C {lab_pin.sym} 920 660 0 1 {name=l88 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 600 0 0 0.2 0.2 {}
C {nfet.sym} 1200 660 0 0 {name=NU5_04 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 630 0 1 {name=l89 lab=bit5_mid}
C {lab_pin.sym} 1220 690 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 660 0 0 {name=l91 lab=dac_gate}
C {lab_pin.sym} 1220 660 0 1 {name=l92 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 600 0 0 0.2 0.2 {}
C {nfet.sym} 1500 660 0 0 {name=NU5_05 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 630 0 1 {name=l93 lab=bit5_mid}
C {lab_pin.sym} 1520 690 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l95 lab=dac_gate}
C {lab_pin.sym} 1520 660 0 1 {name=l96 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 600 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=NU5_06 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=bit5_mid}
C {lab_pin.sym} 20 910 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} -20 880 0 0 {name=l99 lab=dac_gate}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 820 0 0 0.2 0.2 {}
C {nfet.sym} 300 880 0 0 {name=NU5_07 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 850 0 1 {name=l101 lab=bit5_mid}
C {lab_pin.sym} 320 910 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 280 880 0 0 {name=l103 lab=dac_gate}
C {lab_pin.sym} 320 880 0 1 {name=l104 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 820 0 0 0.2 0.2 {}
C {nfet.sym} 600 880 0 0 {name=NU5_08 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 850 0 1 {name=l105 lab=bit5_mid}
C {lab_pin.sym} 620 910 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 580 880 0 0 {name=l107 lab=dac_gate}
C {lab_pin.sym} 620 880 0 1 {name=l108 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 820 0 0 0.2 0.2 {}
C {nfet.sym} 900 880 0 0 {name=NU5_09 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 850 0 1 {name=l109 lab=bit5_mid}
C {lab_pin.sym} 920 910 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 880 880 0 0 {name=l111 lab=dac_gate}
C {lab_pin.sym} 920 880 0 1 {name=l112 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 820 0 0 0.2 0.2 {}
C {nfet.sym} 1200 880 0 0 {name=NU5_10 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 850 0 1 {name=l113 lab=bit5_mid}
C {lab_pin.sym} 1220 910 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1180 880 0 0 {name=l115 lab=dac_gate}
C {lab_pin.sym} 1220 880 0 1 {name=l116 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 820 0 0 0.2 0.2 {}
C {nfet.sym} 1500 880 0 0 {name=NU5_11 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 850 0 1 {name=l117 lab=bit5_mid}
C {lab_pin.sym} 1520 910 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1480 880 0 0 {name=l119 lab=dac_gate}
C {lab_pin.sym} 1520 880 0 1 {name=l120 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 820 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=NU5_12 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=bit5_mid}
C {lab_pin.sym} 20 1130 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l123 lab=dac_gate}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 1040 0 0 0.2 0.2 {}
C {nfet.sym} 300 1100 0 0 {name=NU5_13 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 1070 0 1 {name=l125 lab=bit5_mid}
C {lab_pin.sym} 320 1130 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l127 lab=dac_gate}
C {lab_pin.sym} 320 1100 0 1 {name=l128 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 1040 0 0 0.2 0.2 {}
C {nfet.sym} 600 1100 0 0 {name=NU5_14 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 1070 0 1 {name=l129 lab=bit5_mid}
C {lab_pin.sym} 620 1130 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l131 lab=dac_gate}
C {lab_pin.sym} 620 1100 0 1 {name=l132 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 1040 0 0 0.2 0.2 {}
C {nfet.sym} 900 1100 0 0 {name=NU5_15 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 1070 0 1 {name=l133 lab=bit5_mid}
C {lab_pin.sym} 920 1130 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 880 1100 0 0 {name=l135 lab=dac_gate}
C {lab_pin.sym} 920 1100 0 1 {name=l136 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1100 0 0 {name=NU5_16 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 1070 0 1 {name=l137 lab=bit5_mid}
C {lab_pin.sym} 1220 1130 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l139 lab=dac_gate}
C {lab_pin.sym} 1220 1100 0 1 {name=l140 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1100 0 0 {name=NU5_17 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 1070 0 1 {name=l141 lab=bit5_mid}
C {lab_pin.sym} 1520 1130 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1480 1100 0 0 {name=l143 lab=dac_gate}
C {lab_pin.sym} 1520 1100 0 1 {name=l144 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 1040 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=NU5_18 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=bit5_mid}
C {lab_pin.sym} 20 1350 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l147 lab=dac_gate}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 1260 0 0 0.2 0.2 {}
C {nfet.sym} 300 1320 0 0 {name=NU5_19 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 1290 0 1 {name=l149 lab=bit5_mid}
C {lab_pin.sym} 320 1350 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l151 lab=dac_gate}
C {lab_pin.sym} 320 1320 0 1 {name=l152 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 1260 0 0 0.2 0.2 {}
C {nfet.sym} 600 1320 0 0 {name=NU5_20 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 1290 0 1 {name=l153 lab=bit5_mid}
C {lab_pin.sym} 620 1350 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 580 1320 0 0 {name=l155 lab=dac_gate}
C {lab_pin.sym} 620 1320 0 1 {name=l156 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 1260 0 0 0.2 0.2 {}
C {nfet.sym} 900 1320 0 0 {name=NU5_21 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 1290 0 1 {name=l157 lab=bit5_mid}
C {lab_pin.sym} 920 1350 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 880 1320 0 0 {name=l159 lab=dac_gate}
C {lab_pin.sym} 920 1320 0 1 {name=l160 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1320 0 0 {name=NU5_22 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 1290 0 1 {name=l161 lab=bit5_mid}
C {lab_pin.sym} 1220 1350 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1180 1320 0 0 {name=l163 lab=dac_gate}
C {lab_pin.sym} 1220 1320 0 1 {name=l164 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1320 0 0 {name=NU5_23 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 1290 0 1 {name=l165 lab=bit5_mid}
C {lab_pin.sym} 1520 1350 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1480 1320 0 0 {name=l167 lab=dac_gate}
C {lab_pin.sym} 1520 1320 0 1 {name=l168 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 1260 0 0 0.2 0.2 {}
C {nfet.sym} 0 1540 0 0 {name=NU5_24 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=bit5_mid}
C {lab_pin.sym} 20 1570 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} -20 1540 0 0 {name=l171 lab=dac_gate}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 1480 0 0 0.2 0.2 {}
C {nfet.sym} 300 1540 0 0 {name=NU5_25 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 1510 0 1 {name=l173 lab=bit5_mid}
C {lab_pin.sym} 320 1570 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 280 1540 0 0 {name=l175 lab=dac_gate}
C {lab_pin.sym} 320 1540 0 1 {name=l176 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 1480 0 0 0.2 0.2 {}
C {nfet.sym} 600 1540 0 0 {name=NU5_26 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 1510 0 1 {name=l177 lab=bit5_mid}
C {lab_pin.sym} 620 1570 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 580 1540 0 0 {name=l179 lab=dac_gate}
C {lab_pin.sym} 620 1540 0 1 {name=l180 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 1480 0 0 0.2 0.2 {}
C {nfet.sym} 900 1540 0 0 {name=NU5_27 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 1510 0 1 {name=l181 lab=bit5_mid}
C {lab_pin.sym} 920 1570 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 880 1540 0 0 {name=l183 lab=dac_gate}
C {lab_pin.sym} 920 1540 0 1 {name=l184 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 1480 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1540 0 0 {name=NU5_28 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 1510 0 1 {name=l185 lab=bit5_mid}
C {lab_pin.sym} 1220 1570 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1180 1540 0 0 {name=l187 lab=dac_gate}
C {lab_pin.sym} 1220 1540 0 1 {name=l188 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 1480 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1540 0 0 {name=NU5_29 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 1510 0 1 {name=l189 lab=bit5_mid}
C {lab_pin.sym} 1520 1570 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1480 1540 0 0 {name=l191 lab=dac_gate}
C {lab_pin.sym} 1520 1540 0 1 {name=l192 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 1480 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=NU5_30 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 1730 0 1 {name=l193 lab=bit5_mid}
C {lab_pin.sym} 20 1790 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} -20 1760 0 0 {name=l195 lab=dac_gate}
C {lab_pin.sym} 20 1760 0 1 {name=l196 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 1700 0 0 0.2 0.2 {}
C {nfet.sym} 300 1760 0 0 {name=NU5_31 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 1730 0 1 {name=l197 lab=bit5_mid}
C {lab_pin.sym} 320 1790 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 280 1760 0 0 {name=l199 lab=dac_gate}
C {lab_pin.sym} 320 1760 0 1 {name=l200 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 1700 0 0 0.2 0.2 {}
C {nfet.sym} 600 1760 0 0 {name=NU4_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 1730 0 1 {name=l201 lab=bit4_mid}
C {lab_pin.sym} 620 1790 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 580 1760 0 0 {name=l203 lab=dac_gate}
C {lab_pin.sym} 620 1760 0 1 {name=l204 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 1700 0 0 0.2 0.2 {}
C {nfet.sym} 900 1760 0 0 {name=NU4_01 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 1730 0 1 {name=l205 lab=bit4_mid}
C {lab_pin.sym} 920 1790 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 880 1760 0 0 {name=l207 lab=dac_gate}
C {lab_pin.sym} 920 1760 0 1 {name=l208 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 1700 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1760 0 0 {name=NU4_02 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 1730 0 1 {name=l209 lab=bit4_mid}
C {lab_pin.sym} 1220 1790 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1180 1760 0 0 {name=l211 lab=dac_gate}
C {lab_pin.sym} 1220 1760 0 1 {name=l212 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 1700 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1760 0 0 {name=NU4_03 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 1730 0 1 {name=l213 lab=bit4_mid}
C {lab_pin.sym} 1520 1790 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1480 1760 0 0 {name=l215 lab=dac_gate}
C {lab_pin.sym} 1520 1760 0 1 {name=l216 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 1700 0 0 0.2 0.2 {}
C {nfet.sym} 0 1980 0 0 {name=NU4_04 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 1950 0 1 {name=l217 lab=bit4_mid}
C {lab_pin.sym} 20 2010 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} -20 1980 0 0 {name=l219 lab=dac_gate}
C {lab_pin.sym} 20 1980 0 1 {name=l220 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 1920 0 0 0.2 0.2 {}
C {nfet.sym} 300 1980 0 0 {name=NU4_05 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 1950 0 1 {name=l221 lab=bit4_mid}
C {lab_pin.sym} 320 2010 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 280 1980 0 0 {name=l223 lab=dac_gate}
C {lab_pin.sym} 320 1980 0 1 {name=l224 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 1920 0 0 0.2 0.2 {}
C {nfet.sym} 600 1980 0 0 {name=NU4_06 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 1950 0 1 {name=l225 lab=bit4_mid}
C {lab_pin.sym} 620 2010 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 580 1980 0 0 {name=l227 lab=dac_gate}
C {lab_pin.sym} 620 1980 0 1 {name=l228 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 1920 0 0 0.2 0.2 {}
C {nfet.sym} 900 1980 0 0 {name=NU4_07 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 1950 0 1 {name=l229 lab=bit4_mid}
C {lab_pin.sym} 920 2010 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 880 1980 0 0 {name=l231 lab=dac_gate}
C {lab_pin.sym} 920 1980 0 1 {name=l232 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1980 0 0 {name=NU4_08 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 1950 0 1 {name=l233 lab=bit4_mid}
C {lab_pin.sym} 1220 2010 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1180 1980 0 0 {name=l235 lab=dac_gate}
C {lab_pin.sym} 1220 1980 0 1 {name=l236 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1980 0 0 {name=NU4_09 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 1950 0 1 {name=l237 lab=bit4_mid}
C {lab_pin.sym} 1520 2010 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1480 1980 0 0 {name=l239 lab=dac_gate}
C {lab_pin.sym} 1520 1980 0 1 {name=l240 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 1920 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=NU4_10 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=bit4_mid}
C {lab_pin.sym} 20 2230 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l243 lab=dac_gate}
C {lab_pin.sym} 20 2200 0 1 {name=l244 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 2140 0 0 0.2 0.2 {}
C {nfet.sym} 300 2200 0 0 {name=NU4_11 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 2170 0 1 {name=l245 lab=bit4_mid}
C {lab_pin.sym} 320 2230 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l247 lab=dac_gate}
C {lab_pin.sym} 320 2200 0 1 {name=l248 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 2140 0 0 0.2 0.2 {}
C {nfet.sym} 600 2200 0 0 {name=NU4_12 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 2170 0 1 {name=l249 lab=bit4_mid}
C {lab_pin.sym} 620 2230 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 580 2200 0 0 {name=l251 lab=dac_gate}
C {lab_pin.sym} 620 2200 0 1 {name=l252 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 2140 0 0 0.2 0.2 {}
C {nfet.sym} 900 2200 0 0 {name=NU4_13 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 2170 0 1 {name=l253 lab=bit4_mid}
C {lab_pin.sym} 920 2230 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 880 2200 0 0 {name=l255 lab=dac_gate}
C {lab_pin.sym} 920 2200 0 1 {name=l256 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2200 0 0 {name=NU4_14 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 2170 0 1 {name=l257 lab=bit4_mid}
C {lab_pin.sym} 1220 2230 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 1180 2200 0 0 {name=l259 lab=dac_gate}
C {lab_pin.sym} 1220 2200 0 1 {name=l260 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2200 0 0 {name=NU4_15 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 2170 0 1 {name=l261 lab=bit4_mid}
C {lab_pin.sym} 1520 2230 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 1480 2200 0 0 {name=l263 lab=dac_gate}
C {lab_pin.sym} 1520 2200 0 1 {name=l264 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 2140 0 0 0.2 0.2 {}
C {nfet.sym} 0 2420 0 0 {name=NU3_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 2390 0 1 {name=l265 lab=bit3_mid}
C {lab_pin.sym} 20 2450 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} -20 2420 0 0 {name=l267 lab=dac_gate}
C {lab_pin.sym} 20 2420 0 1 {name=l268 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 2360 0 0 0.2 0.2 {}
C {nfet.sym} 300 2420 0 0 {name=NU3_01 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 2390 0 1 {name=l269 lab=bit3_mid}
C {lab_pin.sym} 320 2450 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 280 2420 0 0 {name=l271 lab=dac_gate}
C {lab_pin.sym} 320 2420 0 1 {name=l272 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 2360 0 0 0.2 0.2 {}
C {nfet.sym} 600 2420 0 0 {name=NU3_02 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 2390 0 1 {name=l273 lab=bit3_mid}
C {lab_pin.sym} 620 2450 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 580 2420 0 0 {name=l275 lab=dac_gate}
C {lab_pin.sym} 620 2420 0 1 {name=l276 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 2360 0 0 0.2 0.2 {}
C {nfet.sym} 900 2420 0 0 {name=NU3_03 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 2390 0 1 {name=l277 lab=bit3_mid}
C {lab_pin.sym} 920 2450 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 880 2420 0 0 {name=l279 lab=dac_gate}
C {lab_pin.sym} 920 2420 0 1 {name=l280 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2420 0 0 {name=NU3_04 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 2390 0 1 {name=l281 lab=bit3_mid}
C {lab_pin.sym} 1220 2450 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 1180 2420 0 0 {name=l283 lab=dac_gate}
C {lab_pin.sym} 1220 2420 0 1 {name=l284 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2420 0 0 {name=NU3_05 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 2390 0 1 {name=l285 lab=bit3_mid}
C {lab_pin.sym} 1520 2450 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 1480 2420 0 0 {name=l287 lab=dac_gate}
C {lab_pin.sym} 1520 2420 0 1 {name=l288 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 2360 0 0 0.2 0.2 {}
C {nfet.sym} 0 2640 0 0 {name=NU3_06 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 2610 0 1 {name=l289 lab=bit3_mid}
C {lab_pin.sym} 20 2670 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} -20 2640 0 0 {name=l291 lab=dac_gate}
C {lab_pin.sym} 20 2640 0 1 {name=l292 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 2580 0 0 0.2 0.2 {}
C {nfet.sym} 300 2640 0 0 {name=NU3_07 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 2610 0 1 {name=l293 lab=bit3_mid}
C {lab_pin.sym} 320 2670 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 280 2640 0 0 {name=l295 lab=dac_gate}
C {lab_pin.sym} 320 2640 0 1 {name=l296 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 2580 0 0 0.2 0.2 {}
C {nfet.sym} 600 2640 0 0 {name=NU2_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 2610 0 1 {name=l297 lab=bit2_mid}
C {lab_pin.sym} 620 2670 0 1 {name=l298 lab=VSS}
C {lab_pin.sym} 580 2640 0 0 {name=l299 lab=dac_gate}
C {lab_pin.sym} 620 2640 0 1 {name=l300 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 2580 0 0 0.2 0.2 {}
C {nfet.sym} 900 2640 0 0 {name=NU2_01 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 2610 0 1 {name=l301 lab=bit2_mid}
C {lab_pin.sym} 920 2670 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 880 2640 0 0 {name=l303 lab=dac_gate}
C {lab_pin.sym} 920 2640 0 1 {name=l304 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 2580 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2640 0 0 {name=NU2_02 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 2610 0 1 {name=l305 lab=bit2_mid}
C {lab_pin.sym} 1220 2670 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 1180 2640 0 0 {name=l307 lab=dac_gate}
C {lab_pin.sym} 1220 2640 0 1 {name=l308 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 2580 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2640 0 0 {name=NU2_03 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 2610 0 1 {name=l309 lab=bit2_mid}
C {lab_pin.sym} 1520 2670 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 1480 2640 0 0 {name=l311 lab=dac_gate}
C {lab_pin.sym} 1520 2640 0 1 {name=l312 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 2580 0 0 0.2 0.2 {}
C {nfet.sym} 0 2860 0 0 {name=NU1_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 2830 0 1 {name=l313 lab=bit1_mid}
C {lab_pin.sym} 20 2890 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} -20 2860 0 0 {name=l315 lab=dac_gate}
C {lab_pin.sym} 20 2860 0 1 {name=l316 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 2800 0 0 0.2 0.2 {}
C {nfet.sym} 300 2860 0 0 {name=NU1_01 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 2830 0 1 {name=l317 lab=bit1_mid}
C {lab_pin.sym} 320 2890 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 280 2860 0 0 {name=l319 lab=dac_gate}
C {lab_pin.sym} 320 2860 0 1 {name=l320 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 2800 0 0 0.2 0.2 {}
C {nfet.sym} 600 2860 0 0 {name=NU0_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 2830 0 1 {name=l321 lab=bit0_mid}
C {lab_pin.sym} 620 2890 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 580 2860 0 0 {name=l323 lab=dac_gate}
C {lab_pin.sym} 620 2860 0 1 {name=l324 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 2800 0 0 0.2 0.2 {}
C {nfet.sym} 900 2860 0 0 {name=NUC_00 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 2830 0 1 {name=l325 lab=cal_mid}
C {lab_pin.sym} 920 2890 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 880 2860 0 0 {name=l327 lab=cal_gate}
C {lab_pin.sym} 920 2860 0 1 {name=l328 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 2800 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2860 0 0 {name=NUC_01 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 2830 0 1 {name=l329 lab=cal_mid}
C {lab_pin.sym} 1220 2890 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 1180 2860 0 0 {name=l331 lab=cal_gate}
C {lab_pin.sym} 1220 2860 0 1 {name=l332 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 2800 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2860 0 0 {name=NUC_02 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 2830 0 1 {name=l333 lab=cal_mid}
C {lab_pin.sym} 1520 2890 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 1480 2860 0 0 {name=l335 lab=cal_gate}
C {lab_pin.sym} 1520 2860 0 1 {name=l336 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 2800 0 0 0.2 0.2 {}
C {nfet.sym} 0 3080 0 0 {name=NUC_03 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 3050 0 1 {name=l337 lab=cal_mid}
C {lab_pin.sym} 20 3110 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} -20 3080 0 0 {name=l339 lab=cal_gate}
C {lab_pin.sym} 20 3080 0 1 {name=l340 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 3020 0 0 0.2 0.2 {}
C {nfet.sym} 300 3080 0 0 {name=NUC_04 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 3050 0 1 {name=l341 lab=cal_mid}
C {lab_pin.sym} 320 3110 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 280 3080 0 0 {name=l343 lab=cal_gate}
C {lab_pin.sym} 320 3080 0 1 {name=l344 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 3020 0 0 0.2 0.2 {}
C {nfet.sym} 600 3080 0 0 {name=NUC_05 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 3050 0 1 {name=l345 lab=cal_mid}
C {lab_pin.sym} 620 3110 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 580 3080 0 0 {name=l347 lab=cal_gate}
C {lab_pin.sym} 620 3080 0 1 {name=l348 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 3020 0 0 0.2 0.2 {}
C {nfet.sym} 900 3080 0 0 {name=NUC_06 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 3050 0 1 {name=l349 lab=cal_mid}
C {lab_pin.sym} 920 3110 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 880 3080 0 0 {name=l351 lab=cal_gate}
C {lab_pin.sym} 920 3080 0 1 {name=l352 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 3020 0 0 0.2 0.2 {}
C {nfet.sym} 1200 3080 0 0 {name=NUC_07 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 3050 0 1 {name=l353 lab=cal_mid}
C {lab_pin.sym} 1220 3110 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 1180 3080 0 0 {name=l355 lab=cal_gate}
C {lab_pin.sym} 1220 3080 0 1 {name=l356 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 3020 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3080 0 0 {name=NUC_08 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 3050 0 1 {name=l357 lab=cal_mid}
C {lab_pin.sym} 1520 3110 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 1480 3080 0 0 {name=l359 lab=cal_gate}
C {lab_pin.sym} 1520 3080 0 1 {name=l360 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 3020 0 0 0.2 0.2 {}
C {nfet.sym} 0 3300 0 0 {name=NUC_09 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 3270 0 1 {name=l361 lab=cal_mid}
C {lab_pin.sym} 20 3330 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} -20 3300 0 0 {name=l363 lab=cal_gate}
C {lab_pin.sym} 20 3300 0 1 {name=l364 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 3240 0 0 0.2 0.2 {}
C {nfet.sym} 300 3300 0 0 {name=NUC_10 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 320 3270 0 1 {name=l365 lab=cal_mid}
C {lab_pin.sym} 320 3330 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 280 3300 0 0 {name=l367 lab=cal_gate}
C {lab_pin.sym} 320 3300 0 1 {name=l368 lab=VSS}
T {unit, 16 fins at 10x length for matching} 360 3240 0 0 0.2 0.2 {}
C {nfet.sym} 600 3300 0 0 {name=NUC_11 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 620 3270 0 1 {name=l369 lab=cal_mid}
C {lab_pin.sym} 620 3330 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 580 3300 0 0 {name=l371 lab=cal_gate}
C {lab_pin.sym} 620 3300 0 1 {name=l372 lab=VSS}
T {unit, 16 fins at 10x length for matching} 660 3240 0 0 0.2 0.2 {}
C {nfet.sym} 900 3300 0 0 {name=NUC_12 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 920 3270 0 1 {name=l373 lab=cal_mid}
C {lab_pin.sym} 920 3330 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 880 3300 0 0 {name=l375 lab=cal_gate}
C {lab_pin.sym} 920 3300 0 1 {name=l376 lab=VSS}
T {unit, 16 fins at 10x length for matching} 960 3240 0 0 0.2 0.2 {}
C {nfet.sym} 1200 3300 0 0 {name=NUC_13 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1220 3270 0 1 {name=l377 lab=cal_mid}
C {lab_pin.sym} 1220 3330 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 1180 3300 0 0 {name=l379 lab=cal_gate}
C {lab_pin.sym} 1220 3300 0 1 {name=l380 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1260 3240 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3300 0 0 {name=NUC_14 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 1520 3270 0 1 {name=l381 lab=cal_mid}
C {lab_pin.sym} 1520 3330 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 1480 3300 0 0 {name=l383 lab=cal_gate}
C {lab_pin.sym} 1520 3300 0 1 {name=l384 lab=VSS}
T {unit, 16 fins at 10x length for matching} 1560 3240 0 0 0.2 0.2 {}
C {nfet.sym} 0 3520 0 0 {name=NUC_15 model=nmos_slvt nfin=16 l=210n}
C {lab_pin.sym} 20 3490 0 1 {name=l385 lab=cal_mid}
C {lab_pin.sym} 20 3550 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} -20 3520 0 0 {name=l387 lab=cal_gate}
C {lab_pin.sym} 20 3520 0 1 {name=l388 lab=VSS}
T {unit, 16 fins at 10x length for matching} 60 3460 0 0 0.2 0.2 {}
C {cap.sym} 300 3520 0 0 {name=Cw_base_mid value=\{cwire\}}
C {lab_pin.sym} 300 3490 0 1 {name=l389 lab=base_mid}
C {lab_pin.sym} 300 3550 0 1 {name=l390 lab=VSS}
C {cap.sym} 600 3520 0 0 {name=Cw_bit0 value=\{cwire\}}
C {lab_pin.sym} 600 3490 0 1 {name=l391 lab=bit0}
C {lab_pin.sym} 600 3550 0 1 {name=l392 lab=VSS}
C {cap.sym} 900 3520 0 0 {name=Cw_bit0_mid value=\{cwire\}}
C {lab_pin.sym} 900 3490 0 1 {name=l393 lab=bit0_mid}
C {lab_pin.sym} 900 3550 0 1 {name=l394 lab=VSS}
C {cap.sym} 1200 3520 0 0 {name=Cw_bit1 value=\{cwire\}}
C {lab_pin.sym} 1200 3490 0 1 {name=l395 lab=bit1}
C {lab_pin.sym} 1200 3550 0 1 {name=l396 lab=VSS}
C {cap.sym} 1500 3520 0 0 {name=Cw_bit1_mid value=\{cwire\}}
C {lab_pin.sym} 1500 3490 0 1 {name=l397 lab=bit1_mid}
C {lab_pin.sym} 1500 3550 0 1 {name=l398 lab=VSS}
C {cap.sym} 0 3740 0 0 {name=Cw_bit2 value=\{cwire\}}
C {lab_pin.sym} 0 3710 0 1 {name=l399 lab=bit2}
C {lab_pin.sym} 0 3770 0 1 {name=l400 lab=VSS}
C {cap.sym} 300 3740 0 0 {name=Cw_bit2_mid value=\{cwire\}}
C {lab_pin.sym} 300 3710 0 1 {name=l401 lab=bit2_mid}
C {lab_pin.sym} 300 3770 0 1 {name=l402 lab=VSS}
C {cap.sym} 600 3740 0 0 {name=Cw_bit3 value=\{cwire\}}
C {lab_pin.sym} 600 3710 0 1 {name=l403 lab=bit3}
C {lab_pin.sym} 600 3770 0 1 {name=l404 lab=VSS}
C {cap.sym} 900 3740 0 0 {name=Cw_bit3_mid value=\{cwire\}}
C {lab_pin.sym} 900 3710 0 1 {name=l405 lab=bit3_mid}
C {lab_pin.sym} 900 3770 0 1 {name=l406 lab=VSS}
C {cap.sym} 1200 3740 0 0 {name=Cw_bit4 value=\{cwire\}}
C {lab_pin.sym} 1200 3710 0 1 {name=l407 lab=bit4}
C {lab_pin.sym} 1200 3770 0 1 {name=l408 lab=VSS}
C {cap.sym} 1500 3740 0 0 {name=Cw_bit4_mid value=\{cwire\}}
C {lab_pin.sym} 1500 3710 0 1 {name=l409 lab=bit4_mid}
C {lab_pin.sym} 1500 3770 0 1 {name=l410 lab=VSS}
C {cap.sym} 0 3960 0 0 {name=Cw_bit5 value=\{cwire\}}
C {lab_pin.sym} 0 3930 0 1 {name=l411 lab=bit5}
C {lab_pin.sym} 0 3990 0 1 {name=l412 lab=VSS}
C {cap.sym} 300 3960 0 0 {name=Cw_bit5_mid value=\{cwire\}}
C {lab_pin.sym} 300 3930 0 1 {name=l413 lab=bit5_mid}
C {lab_pin.sym} 300 3990 0 1 {name=l414 lab=VSS}
C {cap.sym} 600 3960 0 0 {name=Cw_cal_drain value=\{cwire\}}
C {lab_pin.sym} 600 3930 0 1 {name=l415 lab=cal_drain}
C {lab_pin.sym} 600 3990 0 1 {name=l416 lab=VSS}
C {cap.sym} 900 3960 0 0 {name=Cw_cal_mid value=\{cwire\}}
C {lab_pin.sym} 900 3930 0 1 {name=l417 lab=cal_mid}
C {lab_pin.sym} 900 3990 0 1 {name=l418 lab=VSS}
C {cap.sym} 1200 3960 0 0 {name=Cw_ref_mid value=\{cwire\}}
C {lab_pin.sym} 1200 3930 0 1 {name=l419 lab=ref_mid}
C {lab_pin.sym} 1200 3990 0 1 {name=l420 lab=VSS}
C {res.sym} 0 4210 0 0 {name=Rgate value=\{60k*rscale\}}
C {lab_pin.sym} 0 4180 0 1 {name=l421 lab=IBDAC}
C {lab_pin.sym} 0 4240 0 1 {name=l422 lab=dac_gate}
T {with Cgate, a corner near 270 kHz and a time constant of 0.6 us at tt} 60 4150 0 0 0.2 0.2 {}
C {cap.sym} 300 4210 0 0 {name=Cgate value=\{10p*cscale\}}
C {lab_pin.sym} 300 4180 0 1 {name=l423 lab=dac_gate}
C {lab_pin.sym} 300 4240 0 1 {name=l424 lab=VSS}
T {to VSS, the rail the unit gates follow} 360 4150 0 0 0.2 0.2 {}
C {cap.sym} 600 4210 0 0 {name=Cw_dac_gate value=\{cwire\}}
C {lab_pin.sym} 600 4180 0 1 {name=l425 lab=dac_gate}
C {lab_pin.sym} 600 4240 0 1 {name=l426 lab=VSS}
T {Unit placement in a 9 x 9 array (digit = bit, C = calibration cell, D = dummy). Every group except bit 0 is made of pairs mirrored} -200 -700 0 0 0.25 0.25 {}
T {through the centre, so every centroid falls on the bit 0 unit. The base cell and the reference diode flank the array.} -200 -675 0 0 0.25 0.25 {}
T {    D 5 4 5 C 4 C 4 5} -200 -650 0 0 0.25 0.25 {}
T {    3 5 1 5 4 C 5 2 C} -200 -625 0 0 0.25 0.25 {}
T {    5 5 5 4 3 5 C 4 5} -200 -600 0 0 0.25 0.25 {}
T {    3 3 C C 5 5 2 4 C} -200 -575 0 0 0.25 0.25 {}
T {    5 5 5 4 0 4 5 5 5} -200 -550 0 0 0.25 0.25 {}
T {    C 4 2 5 5 C C 3 3} -200 -525 0 0 0.25 0.25 {}
T {    5 4 C 5 3 4 5 5 5} -200 -500 0 0 0.25 0.25 {}
T {    C 2 5 C 4 5 1 5 3} -200 -475 0 0 0.25 0.25 {}
T {    5 4 C 4 C 5 4 5 D} -200 -450 0 0 0.25 0.25 {}
T {Each cell is a composite device. Its long units share one short top device, so ISUM ripple barely reaches the units.} -200 -425 0 0 0.25 0.25 {}
T {The unit gates take the reference through Rgate and Cgate, so the noise of the reference diode and of the bias mirror above the corner does not reach the ring current.} -200 -400 0 0 0.25 0.25 {}
C {nfet.sym} 0 4600 0 0 {name=NKa model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 20 4570 0 1 {name=lk1 lab=IBCAL}
C {lab_pin.sym} 20 4630 0 1 {name=lk2 lab=cal_ref_1}
C {lab_pin.sym} -20 4600 0 0 {name=lk3 lab=IBCAL}
C {lab_pin.sym} 20 4600 0 1 {name=lk4 lab=VSS}
T {as NRa} 60 4540 0 0 0.2 0.2 {}
C {nfet.sym} 300 4600 0 0 {name=NKb_1 model=nmos_slvt nfin=32 l=210n}
C {lab_pin.sym} 320 4570 0 1 {name=lk5 lab=cal_ref_1}
C {lab_pin.sym} 320 4630 0 1 {name=lk6 lab=cal_ref_2}
C {lab_pin.sym} 280 4600 0 0 {name=lk7 lab=IBCAL}
C {lab_pin.sym} 320 4600 0 1 {name=lk8 lab=VSS}
T {NRb as four segments of 32 fins, the same density at 16 times the area, against mismatch} 360 4540 0 0 0.2 0.2 {}
C {nfet.sym} 600 4600 0 0 {name=NKb_2 model=nmos_slvt nfin=32 l=210n}
C {lab_pin.sym} 620 4570 0 1 {name=lk9 lab=cal_ref_2}
C {lab_pin.sym} 620 4630 0 1 {name=lk10 lab=cal_ref_3}
C {lab_pin.sym} 580 4600 0 0 {name=lk11 lab=IBCAL}
C {lab_pin.sym} 620 4600 0 1 {name=lk12 lab=VSS}
C {nfet.sym} 900 4600 0 0 {name=NKb_3 model=nmos_slvt nfin=32 l=210n}
C {lab_pin.sym} 920 4570 0 1 {name=lk13 lab=cal_ref_3}
C {lab_pin.sym} 920 4630 0 1 {name=lk14 lab=cal_ref_4}
C {lab_pin.sym} 880 4600 0 0 {name=lk15 lab=IBCAL}
C {lab_pin.sym} 920 4600 0 1 {name=lk16 lab=VSS}
C {nfet.sym} 1200 4600 0 0 {name=NKb_4 model=nmos_slvt nfin=32 l=210n}
C {lab_pin.sym} 1220 4570 0 1 {name=lk17 lab=cal_ref_4}
C {lab_pin.sym} 1220 4630 0 1 {name=lk18 lab=VSS}
C {lab_pin.sym} 1180 4600 0 0 {name=lk19 lab=IBCAL}
C {lab_pin.sym} 1220 4600 0 1 {name=lk20 lab=VSS}
C {res.sym} 0 4930 0 0 {name=Rcal value=\{60k*rscale\}}
C {lab_pin.sym} 0 4900 0 1 {name=lk21 lab=IBCAL}
C {lab_pin.sym} 0 4960 0 1 {name=lk22 lab=cal_gate}
T {as Rgate and Cgate} 60 4870 0 0 0.2 0.2 {}
C {cap.sym} 300 4930 0 0 {name=Ccal value=\{10p*cscale\}}
C {lab_pin.sym} 300 4900 0 1 {name=lk23 lab=cal_gate}
C {lab_pin.sym} 300 4960 0 1 {name=lk24 lab=VSS}
C {cap.sym} 600 4930 0 0 {name=Cw_cal_gate value=\{cwire\}}
C {lab_pin.sym} 600 4900 0 1 {name=lk25 lab=cal_gate}
C {lab_pin.sym} 600 4960 0 1 {name=lk26 lab=VSS}
C {cap.sym} 900 4930 0 0 {name=Cw_cal_ref_1 value=\{cwire\}}
C {lab_pin.sym} 900 4900 0 1 {name=lk27 lab=cal_ref_1}
C {lab_pin.sym} 900 4960 0 1 {name=lk28 lab=VSS}
C {cap.sym} 1200 4930 0 0 {name=Cw_cal_ref_2 value=\{cwire\}}
C {lab_pin.sym} 1200 4900 0 1 {name=lk29 lab=cal_ref_2}
C {lab_pin.sym} 1200 4960 0 1 {name=lk30 lab=VSS}
C {cap.sym} 1500 4930 0 0 {name=Cw_cal_ref_3 value=\{cwire\}}
C {lab_pin.sym} 1500 4900 0 1 {name=lk31 lab=cal_ref_3}
C {lab_pin.sym} 1500 4960 0 1 {name=lk32 lab=VSS}
C {cap.sym} 1800 4930 0 0 {name=Cw_cal_ref_4 value=\{cwire\}}
C {lab_pin.sym} 1800 4900 0 1 {name=lk33 lab=cal_ref_4}
C {lab_pin.sym} 1800 4960 0 1 {name=lk34 lab=VSS}
T {The calibration cell mirrors IBCAL, which the bias takes from the core of its beta multiplier as it takes the pump's current, so the counted CAL step follows the pump unit over temperature.} -200 -375 0 0 0.25 0.25 {}
