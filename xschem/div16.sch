v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=CKMUX}
C {opin.sym} -400 -140 0 0 {name=p4 lab=FB}
C {opin.sym} -400 -120 0 0 {name=p5 lab=STROBE}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=half1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=t1_a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {pfet.sym} 0 200 0 0 {name=N2 model=pmos_lvt nfin=2 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=t1_a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=CKMUX}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=t1_x}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
C {nfet.sym} 0 400 0 0 {name=N3 model=nmos_lvt nfin=2 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=t1_x}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=half1}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {pfet.sym} 0 600 0 0 {name=N4 model=pmos_lvt nfin=2 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=CKMUX}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=t1_y}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
C {nfet.sym} 0 800 0 0 {name=N5 model=nmos_lvt nfin=4 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=t1_y}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=t1_x}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=t1_b}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
C {nfet.sym} 0 1000 0 0 {name=N6 model=nmos_lvt nfin=4 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=t1_b}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=CKMUX}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
C {pfet.sym} 0 1200 0 0 {name=N7 model=pmos_lvt nfin=2 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=t1_y}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=half1}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDD}
C {nfet.sym} 0 1400 0 0 {name=N8 model=nmos_lvt nfin=4 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=half1}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=t1_y}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=t1_c}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
C {nfet.sym} 0 1600 0 0 {name=N9 model=nmos_lvt nfin=4 l=21n}
T {2 fins: first stage runs at 4 GHz} 140 1590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=t1_c}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=CKMUX}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
C {pfet.sym} 0 1800 0 0 {name=N10 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 2 GHz stage, light load} 140 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=half2}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=t2_a}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
C {pfet.sym} 0 2000 0 0 {name=N11 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 2 GHz stage, light load} 140 1990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=t2_a}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=half1}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=t2_x}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VDD}
C {nfet.sym} 0 2200 0 0 {name=N12 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 2 GHz stage, light load} 140 2190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=t2_x}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=half2}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
C {pfet.sym} 0 2400 0 0 {name=N13 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 2 GHz stage, light load} 140 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=half1}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=t2_y}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VDD}
C {nfet.sym} 0 2600 0 0 {name=N14 model=nmos_lvt nfin=2 l=21n}
T {1 fin: 2 GHz stage, light load} 140 2590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=t2_y}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=t2_x}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=t2_b}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VSS}
C {nfet.sym} 0 2800 0 0 {name=N15 model=nmos_lvt nfin=2 l=21n}
T {1 fin: 2 GHz stage, light load} 140 2790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=t2_b}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=half1}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VSS}
C {pfet.sym} 0 3000 0 0 {name=N16 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 2 GHz stage, light load} 140 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2970 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l62 lab=t2_y}
C {lab_pin.sym} 20 3030 0 1 {name=l63 lab=half2}
C {lab_pin.sym} 20 3000 0 1 {name=l64 lab=VDD}
C {nfet.sym} 0 3200 0 0 {name=N17 model=nmos_lvt nfin=2 l=21n}
T {1 fin: 2 GHz stage, light load} 140 3190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3170 0 1 {name=l65 lab=half2}
C {lab_pin.sym} -20 3200 0 0 {name=l66 lab=t2_y}
C {lab_pin.sym} 20 3230 0 1 {name=l67 lab=t2_c}
C {lab_pin.sym} 20 3200 0 1 {name=l68 lab=VSS}
C {nfet.sym} 0 3400 0 0 {name=N18 model=nmos_lvt nfin=2 l=21n}
T {1 fin: 2 GHz stage, light load} 140 3390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3370 0 1 {name=l69 lab=t2_c}
C {lab_pin.sym} -20 3400 0 0 {name=l70 lab=half1}
C {lab_pin.sym} 20 3430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l72 lab=VSS}
C {pfet.sym} 0 3600 0 0 {name=N19 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l74 lab=half2}
C {lab_pin.sym} 20 3630 0 1 {name=l75 lab=s3_ckb}
C {lab_pin.sym} 20 3600 0 1 {name=l76 lab=VDD}
C {nfet.sym} 0 3800 0 0 {name=N20 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 3790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=s3_ckb}
C {lab_pin.sym} -20 3800 0 0 {name=l78 lab=half2}
C {lab_pin.sym} 20 3830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l80 lab=VSS}
C {nfet.sym} 0 4000 0 0 {name=N21 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 3990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3970 0 1 {name=l81 lab=s3_master}
C {lab_pin.sym} -20 4000 0 0 {name=l82 lab=s3_ckb}
C {lab_pin.sym} 20 4030 0 1 {name=l83 lab=s3_slave}
C {lab_pin.sym} 20 4000 0 1 {name=l84 lab=VSS}
C {pfet.sym} 0 4200 0 0 {name=N22 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 4190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4170 0 1 {name=l85 lab=s3_slave}
C {lab_pin.sym} -20 4200 0 0 {name=l86 lab=half2}
C {lab_pin.sym} 20 4230 0 1 {name=l87 lab=s3_master}
C {lab_pin.sym} 20 4200 0 1 {name=l88 lab=VDD}
C {pfet.sym} 0 4400 0 0 {name=N23 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 4390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 4400 0 0 {name=l90 lab=s3_master}
C {lab_pin.sym} 20 4430 0 1 {name=l91 lab=s3_masterb}
C {lab_pin.sym} 20 4400 0 1 {name=l92 lab=VDD}
C {nfet.sym} 0 4600 0 0 {name=N24 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 4590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4570 0 1 {name=l93 lab=s3_masterb}
C {lab_pin.sym} -20 4600 0 0 {name=l94 lab=s3_master}
C {lab_pin.sym} 20 4630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l96 lab=VSS}
C {pfet.sym} 0 4800 0 0 {name=N25 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 4790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4770 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 4800 0 0 {name=l98 lab=s3_masterb}
C {lab_pin.sym} 20 4830 0 1 {name=l99 lab=s3_mp}
C {lab_pin.sym} 20 4800 0 1 {name=l100 lab=VDD}
C {pfet.sym} 0 5000 0 0 {name=N26 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 4990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4970 0 1 {name=l101 lab=s3_mp}
C {lab_pin.sym} -20 5000 0 0 {name=l102 lab=s3_ckb}
C {lab_pin.sym} 20 5030 0 1 {name=l103 lab=s3_master}
C {lab_pin.sym} 20 5000 0 1 {name=l104 lab=VDD}
C {nfet.sym} 0 5200 0 0 {name=N27 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 5190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5170 0 1 {name=l105 lab=s3_master}
C {lab_pin.sym} -20 5200 0 0 {name=l106 lab=half2}
C {lab_pin.sym} 20 5230 0 1 {name=l107 lab=s3_mn}
C {lab_pin.sym} 20 5200 0 1 {name=l108 lab=VSS}
C {nfet.sym} 0 5400 0 0 {name=N28 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 5390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5370 0 1 {name=l109 lab=s3_mn}
C {lab_pin.sym} -20 5400 0 0 {name=l110 lab=s3_masterb}
C {lab_pin.sym} 20 5430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 5400 0 1 {name=l112 lab=VSS}
C {nfet.sym} 0 5600 0 0 {name=N29 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 5590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5570 0 1 {name=l113 lab=s3_slave}
C {lab_pin.sym} -20 5600 0 0 {name=l114 lab=half2}
C {lab_pin.sym} 20 5630 0 1 {name=l115 lab=s3_masterb}
C {lab_pin.sym} 20 5600 0 1 {name=l116 lab=VSS}
C {pfet.sym} 0 5800 0 0 {name=N30 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 140 5790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5770 0 1 {name=l117 lab=s3_masterb}
C {lab_pin.sym} -20 5800 0 0 {name=l118 lab=s3_ckb}
C {lab_pin.sym} 20 5830 0 1 {name=l119 lab=s3_slave}
C {lab_pin.sym} 20 5800 0 1 {name=l120 lab=VDD}
C {pfet.sym} 600 0 0 0 {name=N31 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l122 lab=s3_slave}
C {lab_pin.sym} 620 30 0 1 {name=l123 lab=half3}
C {lab_pin.sym} 620 0 0 1 {name=l124 lab=VDD}
C {nfet.sym} 600 200 0 0 {name=N32 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 1 {name=l125 lab=half3}
C {lab_pin.sym} 580 200 0 0 {name=l126 lab=s3_slave}
C {lab_pin.sym} 620 230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l128 lab=VSS}
C {pfet.sym} 600 400 0 0 {name=N33 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l130 lab=half3}
C {lab_pin.sym} 620 430 0 1 {name=l131 lab=s3_sp}
C {lab_pin.sym} 620 400 0 1 {name=l132 lab=VDD}
C {pfet.sym} 600 600 0 0 {name=N34 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 1 {name=l133 lab=s3_sp}
C {lab_pin.sym} 580 600 0 0 {name=l134 lab=half2}
C {lab_pin.sym} 620 630 0 1 {name=l135 lab=s3_slave}
C {lab_pin.sym} 620 600 0 1 {name=l136 lab=VDD}
C {nfet.sym} 600 800 0 0 {name=N35 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 770 0 1 {name=l137 lab=s3_slave}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=s3_ckb}
C {lab_pin.sym} 620 830 0 1 {name=l139 lab=s3_sn}
C {lab_pin.sym} 620 800 0 1 {name=l140 lab=VSS}
C {nfet.sym} 600 1000 0 0 {name=N36 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 970 0 1 {name=l141 lab=s3_sn}
C {lab_pin.sym} 580 1000 0 0 {name=l142 lab=half3}
C {lab_pin.sym} 620 1030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l144 lab=VSS}
C {pfet.sym} 600 1200 0 0 {name=N37 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l146 lab=half3}
C {lab_pin.sym} 620 1230 0 1 {name=l147 lab=s4_ckb}
C {lab_pin.sym} 620 1200 0 1 {name=l148 lab=VDD}
C {nfet.sym} 600 1400 0 0 {name=N38 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1370 0 1 {name=l149 lab=s4_ckb}
C {lab_pin.sym} 580 1400 0 0 {name=l150 lab=half3}
C {lab_pin.sym} 620 1430 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l152 lab=VSS}
C {nfet.sym} 600 1600 0 0 {name=N39 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 1590 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1570 0 1 {name=l153 lab=s4_master}
C {lab_pin.sym} 580 1600 0 0 {name=l154 lab=s4_ckb}
C {lab_pin.sym} 620 1630 0 1 {name=l155 lab=s4_slave}
C {lab_pin.sym} 620 1600 0 1 {name=l156 lab=VSS}
C {pfet.sym} 600 1800 0 0 {name=N40 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1770 0 1 {name=l157 lab=s4_slave}
C {lab_pin.sym} 580 1800 0 0 {name=l158 lab=half3}
C {lab_pin.sym} 620 1830 0 1 {name=l159 lab=s4_master}
C {lab_pin.sym} 620 1800 0 1 {name=l160 lab=VDD}
C {pfet.sym} 600 2000 0 0 {name=N41 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 1990 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1970 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 580 2000 0 0 {name=l162 lab=s4_master}
C {lab_pin.sym} 620 2030 0 1 {name=l163 lab=s4_masterb}
C {lab_pin.sym} 620 2000 0 1 {name=l164 lab=VDD}
C {nfet.sym} 600 2200 0 0 {name=N42 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 2190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2170 0 1 {name=l165 lab=s4_masterb}
C {lab_pin.sym} 580 2200 0 0 {name=l166 lab=s4_master}
C {lab_pin.sym} 620 2230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l168 lab=VSS}
C {pfet.sym} 600 2400 0 0 {name=N43 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2370 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 580 2400 0 0 {name=l170 lab=s4_masterb}
C {lab_pin.sym} 620 2430 0 1 {name=l171 lab=s4_mp}
C {lab_pin.sym} 620 2400 0 1 {name=l172 lab=VDD}
C {pfet.sym} 600 2600 0 0 {name=N44 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 2590 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2570 0 1 {name=l173 lab=s4_mp}
C {lab_pin.sym} 580 2600 0 0 {name=l174 lab=s4_ckb}
C {lab_pin.sym} 620 2630 0 1 {name=l175 lab=s4_master}
C {lab_pin.sym} 620 2600 0 1 {name=l176 lab=VDD}
C {nfet.sym} 600 2800 0 0 {name=N45 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 2790 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2770 0 1 {name=l177 lab=s4_master}
C {lab_pin.sym} 580 2800 0 0 {name=l178 lab=half3}
C {lab_pin.sym} 620 2830 0 1 {name=l179 lab=s4_mn}
C {lab_pin.sym} 620 2800 0 1 {name=l180 lab=VSS}
C {nfet.sym} 600 3000 0 0 {name=N46 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2970 0 1 {name=l181 lab=s4_mn}
C {lab_pin.sym} 580 3000 0 0 {name=l182 lab=s4_masterb}
C {lab_pin.sym} 620 3030 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 620 3000 0 1 {name=l184 lab=VSS}
C {nfet.sym} 600 3200 0 0 {name=N47 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 3190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3170 0 1 {name=l185 lab=s4_slave}
C {lab_pin.sym} 580 3200 0 0 {name=l186 lab=half3}
C {lab_pin.sym} 620 3230 0 1 {name=l187 lab=s4_masterb}
C {lab_pin.sym} 620 3200 0 1 {name=l188 lab=VSS}
C {pfet.sym} 600 3400 0 0 {name=N48 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 3390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3370 0 1 {name=l189 lab=s4_masterb}
C {lab_pin.sym} 580 3400 0 0 {name=l190 lab=s4_ckb}
C {lab_pin.sym} 620 3430 0 1 {name=l191 lab=s4_slave}
C {lab_pin.sym} 620 3400 0 1 {name=l192 lab=VDD}
C {pfet.sym} 600 3600 0 0 {name=N49 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3570 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 580 3600 0 0 {name=l194 lab=s4_slave}
C {lab_pin.sym} 620 3630 0 1 {name=l195 lab=half4}
C {lab_pin.sym} 620 3600 0 1 {name=l196 lab=VDD}
C {nfet.sym} 600 3800 0 0 {name=N50 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 3790 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3770 0 1 {name=l197 lab=half4}
C {lab_pin.sym} 580 3800 0 0 {name=l198 lab=s4_slave}
C {lab_pin.sym} 620 3830 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 620 3800 0 1 {name=l200 lab=VSS}
C {pfet.sym} 600 4000 0 0 {name=N51 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 3990 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3970 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 580 4000 0 0 {name=l202 lab=half4}
C {lab_pin.sym} 620 4030 0 1 {name=l203 lab=s4_sp}
C {lab_pin.sym} 620 4000 0 1 {name=l204 lab=VDD}
C {pfet.sym} 600 4200 0 0 {name=N52 model=pmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 4190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4170 0 1 {name=l205 lab=s4_sp}
C {lab_pin.sym} 580 4200 0 0 {name=l206 lab=half3}
C {lab_pin.sym} 620 4230 0 1 {name=l207 lab=s4_slave}
C {lab_pin.sym} 620 4200 0 1 {name=l208 lab=VDD}
C {nfet.sym} 600 4400 0 0 {name=N53 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 4390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4370 0 1 {name=l209 lab=s4_slave}
C {lab_pin.sym} 580 4400 0 0 {name=l210 lab=s4_ckb}
C {lab_pin.sym} 620 4430 0 1 {name=l211 lab=s4_sn}
C {lab_pin.sym} 620 4400 0 1 {name=l212 lab=VSS}
C {nfet.sym} 600 4600 0 0 {name=N54 model=nmos_lvt nfin=1 l=21n}
T {1 fin: 1 GHz and slower, static hold} 740 4590 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4570 0 1 {name=l213 lab=s4_sn}
C {lab_pin.sym} 580 4600 0 0 {name=l214 lab=half4}
C {lab_pin.sym} 620 4630 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 620 4600 0 1 {name=l216 lab=VSS}
C {pfet.sym} 600 4800 0 0 {name=N55 model=pmos_lvt nfin=2 l=21n}
T {2 fins: splits FB and STROBE} 740 4790 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4770 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 580 4800 0 0 {name=l218 lab=half4}
C {lab_pin.sym} 620 4830 0 1 {name=l219 lab=count_b}
C {lab_pin.sym} 620 4800 0 1 {name=l220 lab=VDD}
C {nfet.sym} 600 5000 0 0 {name=N56 model=nmos_lvt nfin=2 l=21n}
T {2 fins: splits FB and STROBE} 740 4990 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4970 0 1 {name=l221 lab=count_b}
C {lab_pin.sym} 580 5000 0 0 {name=l222 lab=half4}
C {lab_pin.sym} 620 5030 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 620 5000 0 1 {name=l224 lab=VSS}
C {pfet.sym} 600 5200 0 0 {name=N57 model=pmos_lvt nfin=4 l=21n}
T {4 fins: drives the pfd and a logic input} 740 5190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 5170 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 580 5200 0 0 {name=l226 lab=count_b}
C {lab_pin.sym} 620 5230 0 1 {name=l227 lab=FB}
C {lab_pin.sym} 620 5200 0 1 {name=l228 lab=VDD}
C {nfet.sym} 600 5400 0 0 {name=N58 model=nmos_lvt nfin=4 l=21n}
T {4 fins: drives the pfd and a logic input} 740 5390 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 5370 0 1 {name=l229 lab=FB}
C {lab_pin.sym} 580 5400 0 0 {name=l230 lab=count_b}
C {lab_pin.sym} 620 5430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 620 5400 0 1 {name=l232 lab=VSS}
C {pfet.sym} 600 5600 0 0 {name=N59 model=pmos_lvt nfin=2 l=21n}
T {2 fins: drives the select register clock} 740 5590 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 5570 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 580 5600 0 0 {name=l234 lab=half4}
C {lab_pin.sym} 620 5630 0 1 {name=l235 lab=STROBE}
C {lab_pin.sym} 620 5600 0 1 {name=l236 lab=VDD}
C {nfet.sym} 600 5800 0 0 {name=N60 model=nmos_lvt nfin=2 l=21n}
T {2 fins: drives the select register clock} 740 5790 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 5770 0 1 {name=l237 lab=STROBE}
C {lab_pin.sym} 580 5800 0 0 {name=l238 lab=half4}
C {lab_pin.sym} 620 5830 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 620 5800 0 1 {name=l240 lab=VSS}
T {DIVIDE-BY-TWO STAGES} -40 -90 0 0 0.3 0.3 {}
T {OUTPUT BUFFERS} 560 4710 0 0 0.3 0.3 {}
T {Stages 3 and 4 are static, because a TSPC node that floats
for 0.5 to 1 ns leaks away at 125 C.} -40 3540 0 0 0.2 0.2 {}
C {cap.sym} 1200 0 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 1200 -30 0 1 {name=l241 lab=t1_a}
C {lab_pin.sym} 1200 30 0 1 {name=l242 lab=VSS}
C {cap.sym} 1200 200 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 1200 170 0 1 {name=l243 lab=half1}
C {lab_pin.sym} 1200 230 0 1 {name=l244 lab=VSS}
C {cap.sym} 1200 400 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 1200 370 0 1 {name=l245 lab=t1_x}
C {lab_pin.sym} 1200 430 0 1 {name=l246 lab=VSS}
C {cap.sym} 1200 600 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 1200 570 0 1 {name=l247 lab=t1_y}
C {lab_pin.sym} 1200 630 0 1 {name=l248 lab=VSS}
C {cap.sym} 1200 800 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 1200 770 0 1 {name=l249 lab=t1_b}
C {lab_pin.sym} 1200 830 0 1 {name=l250 lab=VSS}
C {cap.sym} 1200 1000 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 1200 970 0 1 {name=l251 lab=t1_c}
C {lab_pin.sym} 1200 1030 0 1 {name=l252 lab=VSS}
C {cap.sym} 1200 1200 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 1200 1170 0 1 {name=l253 lab=t2_a}
C {lab_pin.sym} 1200 1230 0 1 {name=l254 lab=VSS}
C {cap.sym} 1200 1400 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 1200 1370 0 1 {name=l255 lab=half2}
C {lab_pin.sym} 1200 1430 0 1 {name=l256 lab=VSS}
C {cap.sym} 1200 1600 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1200 1570 0 1 {name=l257 lab=t2_x}
C {lab_pin.sym} 1200 1630 0 1 {name=l258 lab=VSS}
C {cap.sym} 1200 1800 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 1200 1770 0 1 {name=l259 lab=t2_y}
C {lab_pin.sym} 1200 1830 0 1 {name=l260 lab=VSS}
C {cap.sym} 1200 2000 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1200 1970 0 1 {name=l261 lab=t2_b}
C {lab_pin.sym} 1200 2030 0 1 {name=l262 lab=VSS}
C {cap.sym} 1200 2200 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 1200 2170 0 1 {name=l263 lab=t2_c}
C {lab_pin.sym} 1200 2230 0 1 {name=l264 lab=VSS}
C {cap.sym} 1200 2400 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 1200 2370 0 1 {name=l265 lab=s3_ckb}
C {lab_pin.sym} 1200 2430 0 1 {name=l266 lab=VSS}
C {cap.sym} 1200 2600 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 1200 2570 0 1 {name=l267 lab=s3_master}
C {lab_pin.sym} 1200 2630 0 1 {name=l268 lab=VSS}
C {cap.sym} 1200 2800 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 1200 2770 0 1 {name=l269 lab=s3_slave}
C {lab_pin.sym} 1200 2830 0 1 {name=l270 lab=VSS}
C {cap.sym} 1200 3000 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 1200 2970 0 1 {name=l271 lab=s3_masterb}
C {lab_pin.sym} 1200 3030 0 1 {name=l272 lab=VSS}
C {cap.sym} 1200 3200 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 1200 3170 0 1 {name=l273 lab=s3_mp}
C {lab_pin.sym} 1200 3230 0 1 {name=l274 lab=VSS}
C {cap.sym} 1200 3400 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 1200 3370 0 1 {name=l275 lab=s3_mn}
C {lab_pin.sym} 1200 3430 0 1 {name=l276 lab=VSS}
C {cap.sym} 1200 3600 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 1200 3570 0 1 {name=l277 lab=half3}
C {lab_pin.sym} 1200 3630 0 1 {name=l278 lab=VSS}
C {cap.sym} 1200 3800 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 1200 3770 0 1 {name=l279 lab=s3_sp}
C {lab_pin.sym} 1200 3830 0 1 {name=l280 lab=VSS}
C {cap.sym} 1200 4000 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 1200 3970 0 1 {name=l281 lab=s3_sn}
C {lab_pin.sym} 1200 4030 0 1 {name=l282 lab=VSS}
C {cap.sym} 1200 4200 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 1200 4170 0 1 {name=l283 lab=s4_ckb}
C {lab_pin.sym} 1200 4230 0 1 {name=l284 lab=VSS}
C {cap.sym} 1200 4400 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 1200 4370 0 1 {name=l285 lab=s4_master}
C {lab_pin.sym} 1200 4430 0 1 {name=l286 lab=VSS}
C {cap.sym} 1200 4600 0 0 {name=C24 value=\{cwire\}}
C {lab_pin.sym} 1200 4570 0 1 {name=l287 lab=s4_slave}
C {lab_pin.sym} 1200 4630 0 1 {name=l288 lab=VSS}
C {cap.sym} 1200 4800 0 0 {name=C25 value=\{cwire\}}
C {lab_pin.sym} 1200 4770 0 1 {name=l289 lab=s4_masterb}
C {lab_pin.sym} 1200 4830 0 1 {name=l290 lab=VSS}
C {cap.sym} 1200 5000 0 0 {name=C26 value=\{cwire\}}
C {lab_pin.sym} 1200 4970 0 1 {name=l291 lab=s4_mp}
C {lab_pin.sym} 1200 5030 0 1 {name=l292 lab=VSS}
C {cap.sym} 1200 5200 0 0 {name=C27 value=\{cwire\}}
C {lab_pin.sym} 1200 5170 0 1 {name=l293 lab=s4_mn}
C {lab_pin.sym} 1200 5230 0 1 {name=l294 lab=VSS}
C {cap.sym} 1200 5400 0 0 {name=C28 value=\{cwire\}}
C {lab_pin.sym} 1200 5370 0 1 {name=l295 lab=half4}
C {lab_pin.sym} 1200 5430 0 1 {name=l296 lab=VSS}
C {cap.sym} 1200 5600 0 0 {name=C29 value=\{cwire\}}
C {lab_pin.sym} 1200 5570 0 1 {name=l297 lab=s4_sp}
C {lab_pin.sym} 1200 5630 0 1 {name=l298 lab=VSS}
C {cap.sym} 1200 5800 0 0 {name=C30 value=\{cwire\}}
C {lab_pin.sym} 1200 5770 0 1 {name=l299 lab=s4_sn}
C {lab_pin.sym} 1200 5830 0 1 {name=l300 lab=VSS}
T {BLEEDERS} 8000 -120 0 0 0.3 0.3 {}
T {100 MOhm to VSS on every node that can float between off devices: the TSPC stages hold their state on a node charge, and with a DC path each node has one operating point at every corner. Each draws under 8 nA and discharges its node over microseconds, far slower than a 4 GHz clock.} 8000 -80 0 0 0.2 0.2 {}
C {res.sym} 8000 0 0 0 {name=RB1 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 -30 0 1 {name=l1000 lab=t1_a}
C {lab_pin.sym} 8000 30 0 1 {name=l1001 lab=VSS}
C {res.sym} 8000 200 0 0 {name=RB2 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 170 0 1 {name=l1002 lab=half1}
C {lab_pin.sym} 8000 230 0 1 {name=l1003 lab=VSS}
C {res.sym} 8000 400 0 0 {name=RB3 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 370 0 1 {name=l1004 lab=t1_x}
C {lab_pin.sym} 8000 430 0 1 {name=l1005 lab=VSS}
C {res.sym} 8000 600 0 0 {name=RB4 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 570 0 1 {name=l1006 lab=t1_y}
C {lab_pin.sym} 8000 630 0 1 {name=l1007 lab=VSS}
C {res.sym} 8000 800 0 0 {name=RB5 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 770 0 1 {name=l1008 lab=t1_b}
C {lab_pin.sym} 8000 830 0 1 {name=l1009 lab=VSS}
C {res.sym} 8000 1000 0 0 {name=RB6 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 970 0 1 {name=l1010 lab=t1_c}
C {lab_pin.sym} 8000 1030 0 1 {name=l1011 lab=VSS}
C {res.sym} 8000 1200 0 0 {name=RB7 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 1170 0 1 {name=l1012 lab=t2_a}
C {lab_pin.sym} 8000 1230 0 1 {name=l1013 lab=VSS}
C {res.sym} 8000 1400 0 0 {name=RB8 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 1370 0 1 {name=l1014 lab=half2}
C {lab_pin.sym} 8000 1430 0 1 {name=l1015 lab=VSS}
C {res.sym} 8000 1600 0 0 {name=RB9 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 1570 0 1 {name=l1016 lab=t2_x}
C {lab_pin.sym} 8000 1630 0 1 {name=l1017 lab=VSS}
C {res.sym} 8000 1800 0 0 {name=RB10 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 1770 0 1 {name=l1018 lab=t2_y}
C {lab_pin.sym} 8000 1830 0 1 {name=l1019 lab=VSS}
C {res.sym} 8000 2000 0 0 {name=RB11 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 1970 0 1 {name=l1020 lab=t2_b}
C {lab_pin.sym} 8000 2030 0 1 {name=l1021 lab=VSS}
C {res.sym} 8000 2200 0 0 {name=RB12 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 2170 0 1 {name=l1022 lab=t2_c}
C {lab_pin.sym} 8000 2230 0 1 {name=l1023 lab=VSS}
C {res.sym} 8000 2400 0 0 {name=RB13 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 2370 0 1 {name=l1024 lab=s3_master}
C {lab_pin.sym} 8000 2430 0 1 {name=l1025 lab=VSS}
C {res.sym} 8000 2600 0 0 {name=RB14 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 2570 0 1 {name=l1026 lab=s3_slave}
C {lab_pin.sym} 8000 2630 0 1 {name=l1027 lab=VSS}
C {res.sym} 8000 2800 0 0 {name=RB15 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 2770 0 1 {name=l1028 lab=s3_mp}
C {lab_pin.sym} 8000 2830 0 1 {name=l1029 lab=VSS}
C {res.sym} 8000 3000 0 0 {name=RB16 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 2970 0 1 {name=l1030 lab=s3_mn}
C {lab_pin.sym} 8000 3030 0 1 {name=l1031 lab=VSS}
C {res.sym} 8000 3200 0 0 {name=RB17 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 3170 0 1 {name=l1032 lab=s3_sp}
C {lab_pin.sym} 8000 3230 0 1 {name=l1033 lab=VSS}
C {res.sym} 8000 3400 0 0 {name=RB18 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 3370 0 1 {name=l1034 lab=s3_sn}
C {lab_pin.sym} 8000 3430 0 1 {name=l1035 lab=VSS}
C {res.sym} 8000 3600 0 0 {name=RB19 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 3570 0 1 {name=l1036 lab=s4_master}
C {lab_pin.sym} 8000 3630 0 1 {name=l1037 lab=VSS}
C {res.sym} 8000 3800 0 0 {name=RB20 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 3770 0 1 {name=l1038 lab=s4_slave}
C {lab_pin.sym} 8000 3830 0 1 {name=l1039 lab=VSS}
C {res.sym} 8000 4000 0 0 {name=RB21 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 3970 0 1 {name=l1040 lab=s4_mp}
C {lab_pin.sym} 8000 4030 0 1 {name=l1041 lab=VSS}
C {res.sym} 8000 4200 0 0 {name=RB22 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 4170 0 1 {name=l1042 lab=s4_mn}
C {lab_pin.sym} 8000 4230 0 1 {name=l1043 lab=VSS}
C {res.sym} 8000 4400 0 0 {name=RB23 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 4370 0 1 {name=l1044 lab=s4_sp}
C {lab_pin.sym} 8000 4430 0 1 {name=l1045 lab=VSS}
C {res.sym} 8000 4600 0 0 {name=RB24 value=\{100meg*rscale\}}
C {lab_pin.sym} 8000 4570 0 1 {name=l1046 lab=s4_sn}
C {lab_pin.sym} 8000 4630 0 1 {name=l1047 lab=VSS}
C {cap.sym} 1350 0 0 0 {name=C31 value=\{cwire\}}
C {lab_pin.sym} 1350 -30 0 1 {name=l301 lab=count_b}
C {lab_pin.sym} 1350 30 0 1 {name=l302 lab=VSS}
