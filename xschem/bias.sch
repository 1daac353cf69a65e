v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=PD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=IBCP}
C {opin.sym} -200 -120 0 0 {name=p5 lab=IBDAC}
C {opin.sym} -200 -100 0 0 {name=p6 lab=IBVI}
C {opin.sym} -200 -80 0 0 {name=p7 lab=VMID}
C {nfet.sym} 0 0 0 0 {name=NC1 model=nmos_rvt nfin=16 l=84n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ctat_drain}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ctat_sense}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {rvt near 0.3 uA a fin, so Vgs falls with temperature and moves little with current} 60 -60 0 0 0.2 0.2 {}
C {res.sym} 300 0 0 0 {name=Rctat value=\{65k*rscale\}}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=ctat_sense}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=VSS}
T {Vgs of NC1 across it, about 5.2 uA at tt} 360 -60 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=NCFa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=ctat_feed_mid}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ctat_gate}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=VDD}
T {feeds Rctat, matched to NCDa} 660 -60 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=NCFb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=ctat_sense}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=ctat_feed_mid}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=ctat_gate}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=VDD}
T {matched to NCDb} 960 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NCLa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=ctat_load_mid}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ctat_gate}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VDD}
T {load of NC1, matched to NCDa} 1260 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=NCLb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=ctat_drain}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=ctat_load_mid}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=ctat_gate}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=VDD}
T {matched to NCDb} 1560 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=NCG model=nmos_slvt nfin=8 l=84n}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=ctat_gate}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=ctat_drain}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=VSS}
T {8 fins hold ctat_drain near 0.22 V at tt, so NC1 stays saturated} 60 160 0 0 0.2 0.2 {}
C {pfet.sym} 300 220 0 0 {name=NCDa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 320 190 0 1 {name=l27 lab=ctat_diode_mid}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l29 lab=ctat_gate}
C {lab_pin.sym} 320 220 0 1 {name=l30 lab=VDD}
T {diode of the CTAT core, as the output mirrors} 360 160 0 0 0.2 0.2 {}
C {pfet.sym} 600 220 0 0 {name=NCDb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 620 190 0 1 {name=l31 lab=ctat_gate}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=ctat_diode_mid}
C {lab_pin.sym} 580 220 0 0 {name=l33 lab=ctat_gate}
C {lab_pin.sym} 620 220 0 1 {name=l34 lab=VDD}
T {wide upper device keeps NCDa near saturation} 660 160 0 0 0.2 0.2 {}
C {cap.sym} 900 220 0 0 {name=Cctat value=\{1p*cscale\}}
C {lab_pin.sym} 900 190 0 1 {name=l35 lab=ctat_drain}
C {lab_pin.sym} 900 250 0 1 {name=l36 lab=VSS}
T {dominant pole of the CTAT loop} 960 160 0 0 0.2 0.2 {}
C {pfet.sym} 1200 220 0 0 {name=NCU model=pmos_rvt nfin=1 l=840n}
C {lab_pin.sym} 1220 190 0 1 {name=l37 lab=ctat_start}
C {lab_pin.sym} 1220 250 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1180 220 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l40 lab=VDD}
T {one long rvt device, a pull-up of about 1.4 uA at tt} 1260 160 0 0 0.2 0.2 {}
C {nfet.sym} 1500 220 0 0 {name=NCK1 model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 1520 190 0 1 {name=l41 lab=ctat_start}
C {lab_pin.sym} 1520 250 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1480 220 0 0 {name=l43 lab=ctat_sense}
C {lab_pin.sym} 1520 220 0 1 {name=l44 lab=VSS}
T {overpowers the pull-up once ctat_sense is up} 1560 160 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=NCK2 model=nmos_slvt nfin=1 l=84n}
C {lab_pin.sym} 20 410 0 1 {name=l45 lab=ctat_gate}
C {lab_pin.sym} 20 470 0 1 {name=l46 lab=ctat_kick}
C {lab_pin.sym} -20 440 0 0 {name=l47 lab=ctat_start}
C {lab_pin.sym} 20 440 0 1 {name=l48 lab=VSS}
T {start kick at four times the length, since a minimum-length kick stopped the power-down release at ss on a time step too small} 60 380 0 0 0.2 0.2 {}
C {nfet.sym} 300 440 0 0 {name=NCK3 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 320 410 0 1 {name=l49 lab=ctat_kick}
C {lab_pin.sym} 320 470 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 280 440 0 0 {name=l51 lab=pdb}
C {lab_pin.sym} 320 440 0 1 {name=l52 lab=VSS}
T {opens the kick path in power-down} 360 380 0 0 0.2 0.2 {}
C {nfet.sym} 600 440 0 0 {name=NCPD model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 620 410 0 1 {name=l53 lab=ctat_drain}
C {lab_pin.sym} 620 470 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l55 lab=PD}
C {lab_pin.sym} 620 440 0 1 {name=l56 lab=VSS}
T {power-down clamp, minimum size} 660 380 0 0 0.2 0.2 {}
C {pfet.sym} 900 440 0 0 {name=NCPU model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 920 410 0 1 {name=l57 lab=ctat_gate}
C {lab_pin.sym} 920 470 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 880 440 0 0 {name=l59 lab=pdb}
C {lab_pin.sym} 920 440 0 1 {name=l60 lab=VDD}
T {power-down clamp, minimum size} 960 380 0 0 0.2 0.2 {}
C {nfet.sym} 1200 440 0 0 {name=NN1a model=nmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1220 410 0 1 {name=l61 lab=ptat_ngate_mid}
C {lab_pin.sym} 1220 470 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1180 440 0 0 {name=l63 lab=ptat_ngate}
C {lab_pin.sym} 1220 440 0 1 {name=l64 lab=VSS}
T {16 fins near 0.25 uA a fin, deep in weak inversion} 1260 380 0 0 0.2 0.2 {}
C {nfet.sym} 1500 440 0 0 {name=NN1b model=nmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 1520 410 0 1 {name=l65 lab=ptat_ngate}
C {lab_pin.sym} 1520 470 0 1 {name=l66 lab=ptat_ngate_mid}
C {lab_pin.sym} 1480 440 0 0 {name=l67 lab=ptat_ngate}
C {lab_pin.sym} 1520 440 0 1 {name=l68 lab=VSS}
T {upper device of the composite diode} 1560 380 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=NN2 model=nmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=ptat_pgate}
C {lab_pin.sym} 20 690 0 1 {name=l70 lab=ptat_source}
C {lab_pin.sym} -20 660 0 0 {name=l71 lab=ptat_ngate}
C {lab_pin.sym} 20 660 0 1 {name=l72 lab=VSS}
T {8x NN1a sets ln(8)} 60 600 0 0 0.2 0.2 {}
C {res.sym} 300 660 0 0 {name=Rbeta value=\{17.4k*rscale\}}
C {lab_pin.sym} 300 630 0 1 {name=l73 lab=ptat_source}
C {lab_pin.sym} 300 690 0 1 {name=l74 lab=VSS}
T {about 4 uA at tt} 360 600 0 0 0.2 0.2 {}
C {pfet.sym} 600 660 0 0 {name=NP1a model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 620 630 0 1 {name=l75 lab=ptat_p1_mid}
C {lab_pin.sym} 620 690 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 580 660 0 0 {name=l77 lab=ptat_pgate}
C {lab_pin.sym} 620 660 0 1 {name=l78 lab=VDD}
T {16 fins keep Vsg low at 0.665 V} 660 600 0 0 0.2 0.2 {}
C {pfet.sym} 900 660 0 0 {name=NP1b model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 920 630 0 1 {name=l79 lab=ptat_ngate}
C {lab_pin.sym} 920 690 0 1 {name=l80 lab=ptat_p1_mid}
C {lab_pin.sym} 880 660 0 0 {name=l81 lab=ptat_pgate}
C {lab_pin.sym} 920 660 0 1 {name=l82 lab=VDD}
T {wide upper device keeps NP1a near saturation} 960 600 0 0 0.2 0.2 {}
C {pfet.sym} 1200 660 0 0 {name=NP2a model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1220 630 0 1 {name=l83 lab=ptat_p2_mid}
C {lab_pin.sym} 1220 690 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1180 660 0 0 {name=l85 lab=ptat_pgate}
C {lab_pin.sym} 1220 660 0 1 {name=l86 lab=VDD}
T {matched to NP1a} 1260 600 0 0 0.2 0.2 {}
C {pfet.sym} 1500 660 0 0 {name=NP2b model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 1520 630 0 1 {name=l87 lab=ptat_pgate}
C {lab_pin.sym} 1520 690 0 1 {name=l88 lab=ptat_p2_mid}
C {lab_pin.sym} 1480 660 0 0 {name=l89 lab=ptat_pgate}
C {lab_pin.sym} 1520 660 0 1 {name=l90 lab=VDD}
T {matched to NP1b} 1560 600 0 0 0.2 0.2 {}
C {pfet.sym} 0 880 0 0 {name=NPU model=pmos_rvt nfin=1 l=840n}
C {lab_pin.sym} 20 850 0 1 {name=l91 lab=ptat_start}
C {lab_pin.sym} 20 910 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l94 lab=VDD}
T {one long rvt device, a pull-up of about 1.4 uA at tt} 60 820 0 0 0.2 0.2 {}
C {nfet.sym} 300 880 0 0 {name=NK1 model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 320 850 0 1 {name=l95 lab=ptat_start}
C {lab_pin.sym} 320 910 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 280 880 0 0 {name=l97 lab=ptat_ngate}
C {lab_pin.sym} 320 880 0 1 {name=l98 lab=VSS}
T {8 fins hold ptat_start low at ff -40 C} 360 820 0 0 0.2 0.2 {}
C {nfet.sym} 600 880 0 0 {name=NK2 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 620 850 0 1 {name=l99 lab=ptat_pgate}
C {lab_pin.sym} 620 910 0 1 {name=l100 lab=ptat_kick}
C {lab_pin.sym} 580 880 0 0 {name=l101 lab=ptat_start}
C {lab_pin.sym} 620 880 0 1 {name=l102 lab=VSS}
T {start kick} 660 820 0 0 0.2 0.2 {}
C {nfet.sym} 900 880 0 0 {name=NK3 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 920 850 0 1 {name=l103 lab=ptat_kick}
C {lab_pin.sym} 920 910 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 880 880 0 0 {name=l105 lab=pdb}
C {lab_pin.sym} 920 880 0 1 {name=l106 lab=VSS}
T {opens the kick path in power-down} 960 820 0 0 0.2 0.2 {}
C {nfet.sym} 1200 880 0 0 {name=NDN2 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1220 850 0 1 {name=l107 lab=ptat_ngate}
C {lab_pin.sym} 1220 910 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1180 880 0 0 {name=l109 lab=PD}
C {lab_pin.sym} 1220 880 0 1 {name=l110 lab=VSS}
T {power-down clamp, minimum size} 1260 820 0 0 0.2 0.2 {}
C {pfet.sym} 1500 880 0 0 {name=NDP2 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1520 850 0 1 {name=l111 lab=ptat_pgate}
C {lab_pin.sym} 1520 910 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1480 880 0 0 {name=l113 lab=pdb}
C {lab_pin.sym} 1520 880 0 1 {name=l114 lab=VDD}
T {power-down clamp, minimum size} 1560 820 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=NSPa model=nmos_slvt nfin=18 l=84n}
C {lab_pin.sym} 20 1070 0 1 {name=l115 lab=sum_ptat_mid}
C {lab_pin.sym} 20 1130 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l117 lab=ptat_ngate}
C {lab_pin.sym} 20 1100 0 1 {name=l118 lab=VSS}
T {18 fins against 16 in NN1a set a PTAT share a little under half, which splits the band drift evenly between ss and ff} 60 1040 0 0 0.2 0.2 {}
C {nfet.sym} 300 1100 0 0 {name=NSPb model=nmos_slvt nfin=72 l=21n}
C {lab_pin.sym} 320 1070 0 1 {name=l119 lab=pgate}
C {lab_pin.sym} 320 1130 0 1 {name=l120 lab=sum_ptat_mid}
C {lab_pin.sym} 280 1100 0 0 {name=l121 lab=ptat_ngate}
C {lab_pin.sym} 320 1100 0 1 {name=l122 lab=VSS}
T {4x NSPa, as in NN1b} 360 1040 0 0 0.2 0.2 {}
C {nfet.sym} 600 1100 0 0 {name=NSC model=nmos_slvt nfin=8 l=84n}
C {lab_pin.sym} 620 1070 0 1 {name=l123 lab=pgate}
C {lab_pin.sym} 620 1130 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l125 lab=ctat_drain}
C {lab_pin.sym} 620 1100 0 1 {name=l126 lab=VSS}
T {copy of NCG, the CTAT share} 660 1040 0 0 0.2 0.2 {}
C {pfet.sym} 900 1100 0 0 {name=NSDa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 920 1070 0 1 {name=l127 lab=p2_mid}
C {lab_pin.sym} 920 1130 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 880 1100 0 0 {name=l129 lab=pgate}
C {lab_pin.sym} 920 1100 0 1 {name=l130 lab=VDD}
T {diode of the sum, matched to the output mirrors} 960 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1100 0 0 {name=NSDb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 1220 1070 0 1 {name=l131 lab=pgate}
C {lab_pin.sym} 1220 1130 0 1 {name=l132 lab=p2_mid}
C {lab_pin.sym} 1180 1100 0 0 {name=l133 lab=pgate}
C {lab_pin.sym} 1220 1100 0 1 {name=l134 lab=VDD}
T {matched to NODb and NOVb} 1260 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1100 0 0 {name=NSEa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1520 1070 0 1 {name=l135 lab=sum_copy_mid}
C {lab_pin.sym} 1520 1130 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1480 1100 0 0 {name=l137 lab=pgate}
C {lab_pin.sym} 1520 1100 0 1 {name=l138 lab=VDD}
T {1x NSDa} 1560 1040 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=NSEb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 20 1290 0 1 {name=l139 lab=ngate}
C {lab_pin.sym} 20 1350 0 1 {name=l140 lab=sum_copy_mid}
C {lab_pin.sym} -20 1320 0 0 {name=l141 lab=pgate}
C {lab_pin.sym} 20 1320 0 1 {name=l142 lab=VDD}
T {1x NSDb} 60 1260 0 0 0.2 0.2 {}
C {nfet.sym} 300 1320 0 0 {name=NSNa model=nmos_slvt nfin=4 l=84n}
C {lab_pin.sym} 320 1290 0 1 {name=l143 lab=ngate_mid}
C {lab_pin.sym} 320 1350 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l145 lab=ngate}
C {lab_pin.sym} 320 1320 0 1 {name=l146 lab=VSS}
T {diode for IBCP, matched to NOCa} 360 1260 0 0 0.2 0.2 {}
C {nfet.sym} 600 1320 0 0 {name=NSNb model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 620 1290 0 1 {name=l147 lab=ngate}
C {lab_pin.sym} 620 1350 0 1 {name=l148 lab=ngate_mid}
C {lab_pin.sym} 580 1320 0 0 {name=l149 lab=ngate}
C {lab_pin.sym} 620 1320 0 1 {name=l150 lab=VSS}
T {matched to NOCb} 660 1260 0 0 0.2 0.2 {}
C {pfet.sym} 900 1320 0 0 {name=NPI model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 920 1290 0 1 {name=l151 lab=pdb}
C {lab_pin.sym} 920 1350 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 880 1320 0 0 {name=l153 lab=PD}
C {lab_pin.sym} 920 1320 0 1 {name=l154 lab=VDD}
T {inverter for PD} 960 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1320 0 0 {name=NNI model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1220 1290 0 1 {name=l155 lab=pdb}
C {lab_pin.sym} 1220 1350 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1180 1320 0 0 {name=l157 lab=PD}
C {lab_pin.sym} 1220 1320 0 1 {name=l158 lab=VSS}
T {inverter for PD} 1260 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1320 0 0 {name=NDN1 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1520 1290 0 1 {name=l159 lab=ngate}
C {lab_pin.sym} 1520 1350 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1480 1320 0 0 {name=l161 lab=PD}
C {lab_pin.sym} 1520 1320 0 1 {name=l162 lab=VSS}
T {power-down clamp, minimum size} 1560 1260 0 0 0.2 0.2 {}
C {pfet.sym} 0 1540 0 0 {name=NDP1 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 1510 0 1 {name=l163 lab=pgate}
C {lab_pin.sym} 20 1570 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l165 lab=pdb}
C {lab_pin.sym} 20 1540 0 1 {name=l166 lab=VDD}
T {power-down clamp, minimum size} 60 1480 0 0 0.2 0.2 {}
C {res.sym} 300 1540 0 0 {name=Rfp value=\{480k*rscale\}}
C {lab_pin.sym} 300 1510 0 1 {name=l167 lab=pgate}
C {lab_pin.sym} 300 1570 0 1 {name=l168 lab=pfilt}
T {with Cfp, a corner near 16 kHz at tt} 360 1480 0 0 0.2 0.2 {}
C {cap.sym} 600 1540 0 0 {name=Cfp value=\{20p*cscale\}}
C {lab_pin.sym} 600 1510 0 1 {name=l169 lab=pfilt}
C {lab_pin.sym} 600 1570 0 1 {name=l170 lab=VDD}
T {to VDD, so pfilt follows the supply and IBDAC and IBVI do not} 660 1480 0 0 0.2 0.2 {}
C {res.sym} 900 1540 0 0 {name=Rfn value=\{560k*rscale\}}
C {lab_pin.sym} 900 1510 0 1 {name=l171 lab=ngate}
C {lab_pin.sym} 900 1570 0 1 {name=l172 lab=nfilt}
T {near 190 kHz with Cfn} 960 1480 0 0 0.2 0.2 {}
C {cap.sym} 1200 1540 0 0 {name=Cfn value=\{1.5p*cscale\}}
C {lab_pin.sym} 1200 1510 0 1 {name=l173 lab=nfilt}
C {lab_pin.sym} 1200 1570 0 1 {name=l174 lab=VSS}
C {pfet.sym} 1500 1540 0 0 {name=NBP model=pmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 1520 1510 0 1 {name=l175 lab=pfilt}
C {lab_pin.sym} 1520 1570 0 1 {name=l176 lab=pgate}
C {lab_pin.sym} 1480 1540 0 0 {name=l177 lab=hold}
C {lab_pin.sym} 1520 1540 0 1 {name=l178 lab=VDD}
T {about 600 Ohm at tt, PMOS because pgate sits near VDD} 1560 1480 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=NBN model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 20 1730 0 1 {name=l179 lab=nfilt}
C {lab_pin.sym} 20 1790 0 1 {name=l180 lab=ngate}
C {lab_pin.sym} -20 1760 0 0 {name=l181 lab=bypass}
C {lab_pin.sym} 20 1760 0 1 {name=l182 lab=VSS}
T {bypass of Rfn} 60 1700 0 0 0.2 0.2 {}
C {pfet.sym} 300 1760 0 0 {name=NTS model=pmos_slvt nfin=1 l=210n}
C {lab_pin.sym} 320 1730 0 1 {name=l183 lab=settle}
C {lab_pin.sym} 320 1790 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 280 1760 0 0 {name=l185 lab=pgate}
C {lab_pin.sym} 320 1760 0 1 {name=l186 lab=VDD}
T {long device, a fraction of a microampere once the sum carries current} 360 1700 0 0 0.2 0.2 {}
C {cap.sym} 600 1760 0 0 {name=Ctimer value=\{2.5p*cscale\}}
C {lab_pin.sym} 600 1730 0 1 {name=l187 lab=settle}
C {lab_pin.sym} 600 1790 0 1 {name=l188 lab=VSS}
T {holds the bypass about 1.5 us after the cores start} 660 1700 0 0 0.2 0.2 {}
C {nfet.sym} 900 1760 0 0 {name=NTR model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 920 1730 0 1 {name=l189 lab=settle}
C {lab_pin.sym} 920 1790 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 880 1760 0 0 {name=l191 lab=PD}
C {lab_pin.sym} 920 1760 0 1 {name=l192 lab=VSS}
T {clears the timer in power-down} 960 1700 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1760 0 0 {name=NBI model=pmos_slvt nfin=1 l=42n}
C {lab_pin.sym} 1220 1730 0 1 {name=l193 lab=bypass}
C {lab_pin.sym} 1220 1790 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 1180 1760 0 0 {name=l195 lab=settle}
C {lab_pin.sym} 1220 1760 0 1 {name=l196 lab=VDD}
T {timer inverter} 1260 1700 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1760 0 0 {name=NBJ model=nmos_slvt nfin=1 l=42n}
C {lab_pin.sym} 1520 1730 0 1 {name=l197 lab=bypass}
C {lab_pin.sym} 1520 1790 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1480 1760 0 0 {name=l199 lab=settle}
C {lab_pin.sym} 1520 1760 0 1 {name=l200 lab=VSS}
T {timer inverter} 1560 1700 0 0 0.2 0.2 {}
C {pfet.sym} 0 1980 0 0 {name=NHI model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 1950 0 1 {name=l201 lab=hold}
C {lab_pin.sym} 20 2010 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l203 lab=bypass}
C {lab_pin.sym} 20 1980 0 1 {name=l204 lab=VDD}
T {gate drive of NBP} 60 1920 0 0 0.2 0.2 {}
C {nfet.sym} 300 1980 0 0 {name=NHJ model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 320 1950 0 1 {name=l205 lab=hold}
C {lab_pin.sym} 320 2010 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 280 1980 0 0 {name=l207 lab=bypass}
C {lab_pin.sym} 320 1980 0 1 {name=l208 lab=VSS}
T {gate drive of NBP} 360 1920 0 0 0.2 0.2 {}
C {pfet.sym} 600 1980 0 0 {name=NODa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 620 1950 0 1 {name=l209 lab=dac_mid}
C {lab_pin.sym} 620 2010 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 580 1980 0 0 {name=l211 lab=pfilt}
C {lab_pin.sym} 620 1980 0 1 {name=l212 lab=VDD}
T {1x NSDa} 660 1920 0 0 0.2 0.2 {}
C {pfet.sym} 900 1980 0 0 {name=NODb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 920 1950 0 1 {name=l213 lab=IBDAC}
C {lab_pin.sym} 920 2010 0 1 {name=l214 lab=dac_mid}
C {lab_pin.sym} 880 1980 0 0 {name=l215 lab=pfilt}
C {lab_pin.sym} 920 1980 0 1 {name=l216 lab=VDD}
T {1x NSDb} 960 1920 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1980 0 0 {name=NOVa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1220 1950 0 1 {name=l217 lab=vi_mid}
C {lab_pin.sym} 1220 2010 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 1180 1980 0 0 {name=l219 lab=pfilt}
C {lab_pin.sym} 1220 1980 0 1 {name=l220 lab=VDD}
T {1x NSDa} 1260 1920 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1980 0 0 {name=NOVb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 1520 1950 0 1 {name=l221 lab=IBVI}
C {lab_pin.sym} 1520 2010 0 1 {name=l222 lab=vi_mid}
C {lab_pin.sym} 1480 1980 0 0 {name=l223 lab=pfilt}
C {lab_pin.sym} 1520 1980 0 1 {name=l224 lab=VDD}
T {1x NSDb} 1560 1920 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=NOCa model=nmos_slvt nfin=4 l=84n}
C {lab_pin.sym} 20 2170 0 1 {name=l225 lab=cp_mid}
C {lab_pin.sym} 20 2230 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l227 lab=nfilt}
C {lab_pin.sym} 20 2200 0 1 {name=l228 lab=VSS}
T {1x NSNa} 60 2140 0 0 0.2 0.2 {}
C {nfet.sym} 300 2200 0 0 {name=NOCb model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 320 2170 0 1 {name=l229 lab=IBCP}
C {lab_pin.sym} 320 2230 0 1 {name=l230 lab=cp_mid}
C {lab_pin.sym} 280 2200 0 0 {name=l231 lab=nfilt}
C {lab_pin.sym} 320 2200 0 1 {name=l232 lab=VSS}
T {1x NSNb} 360 2140 0 0 0.2 0.2 {}
C {pfet.sym} 600 2200 0 0 {name=NPM model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 620 2170 0 1 {name=l233 lab=divider_top}
C {lab_pin.sym} 620 2230 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 580 2200 0 0 {name=l235 lab=PD}
C {lab_pin.sym} 620 2200 0 1 {name=l236 lab=VDD}
T {4 fins, 2 mV drop at 7 uA} 660 2140 0 0 0.2 0.2 {}
C {res.sym} 900 2200 0 0 {name=Rm1 value=\{50k*rscale\}}
C {lab_pin.sym} 900 2170 0 1 {name=l237 lab=divider_top}
C {lab_pin.sym} 900 2230 0 1 {name=l238 lab=VMID}
T {50 kOhm pair, 25 kOhm source for the preset switch} 960 2140 0 0 0.2 0.2 {}
C {res.sym} 1200 2200 0 0 {name=Rm2 value=\{50k*rscale\}}
C {lab_pin.sym} 1200 2170 0 1 {name=l239 lab=VMID}
C {lab_pin.sym} 1200 2230 0 1 {name=l240 lab=VSS}
C {cap.sym} 1500 2200 0 0 {name=Cw_bypass value=\{cwire\}}
C {lab_pin.sym} 1500 2170 0 1 {name=l241 lab=bypass}
C {lab_pin.sym} 1500 2230 0 1 {name=l242 lab=VSS}
C {cap.sym} 0 2420 0 0 {name=Cw_cp_mid value=\{cwire\}}
C {lab_pin.sym} 0 2390 0 1 {name=l243 lab=cp_mid}
C {lab_pin.sym} 0 2450 0 1 {name=l244 lab=VSS}
C {cap.sym} 300 2420 0 0 {name=Cw_ctat_diode_mid value=\{cwire\}}
C {lab_pin.sym} 300 2390 0 1 {name=l245 lab=ctat_diode_mid}
C {lab_pin.sym} 300 2450 0 1 {name=l246 lab=VSS}
C {cap.sym} 600 2420 0 0 {name=Cw_ctat_drain value=\{cwire\}}
C {lab_pin.sym} 600 2390 0 1 {name=l247 lab=ctat_drain}
C {lab_pin.sym} 600 2450 0 1 {name=l248 lab=VSS}
C {cap.sym} 900 2420 0 0 {name=Cw_ctat_feed_mid value=\{cwire\}}
C {lab_pin.sym} 900 2390 0 1 {name=l249 lab=ctat_feed_mid}
C {lab_pin.sym} 900 2450 0 1 {name=l250 lab=VSS}
C {cap.sym} 1200 2420 0 0 {name=Cw_ctat_gate value=\{cwire\}}
C {lab_pin.sym} 1200 2390 0 1 {name=l251 lab=ctat_gate}
C {lab_pin.sym} 1200 2450 0 1 {name=l252 lab=VSS}
C {cap.sym} 1500 2420 0 0 {name=Cw_ctat_kick value=\{cwire\}}
C {lab_pin.sym} 1500 2390 0 1 {name=l253 lab=ctat_kick}
C {lab_pin.sym} 1500 2450 0 1 {name=l254 lab=VSS}
C {cap.sym} 0 2640 0 0 {name=Cw_ctat_load_mid value=\{cwire\}}
C {lab_pin.sym} 0 2610 0 1 {name=l255 lab=ctat_load_mid}
C {lab_pin.sym} 0 2670 0 1 {name=l256 lab=VSS}
C {cap.sym} 300 2640 0 0 {name=Cw_ctat_sense value=\{cwire\}}
C {lab_pin.sym} 300 2610 0 1 {name=l257 lab=ctat_sense}
C {lab_pin.sym} 300 2670 0 1 {name=l258 lab=VSS}
C {cap.sym} 600 2640 0 0 {name=Cw_ctat_start value=\{cwire\}}
C {lab_pin.sym} 600 2610 0 1 {name=l259 lab=ctat_start}
C {lab_pin.sym} 600 2670 0 1 {name=l260 lab=VSS}
C {cap.sym} 900 2640 0 0 {name=Cw_dac_mid value=\{cwire\}}
C {lab_pin.sym} 900 2610 0 1 {name=l261 lab=dac_mid}
C {lab_pin.sym} 900 2670 0 1 {name=l262 lab=VSS}
C {cap.sym} 1200 2640 0 0 {name=Cw_divider_top value=\{cwire\}}
C {lab_pin.sym} 1200 2610 0 1 {name=l263 lab=divider_top}
C {lab_pin.sym} 1200 2670 0 1 {name=l264 lab=VSS}
C {cap.sym} 1500 2640 0 0 {name=Cw_hold value=\{cwire\}}
C {lab_pin.sym} 1500 2610 0 1 {name=l265 lab=hold}
C {lab_pin.sym} 1500 2670 0 1 {name=l266 lab=VSS}
C {cap.sym} 0 2860 0 0 {name=Cw_nfilt value=\{cwire\}}
C {lab_pin.sym} 0 2830 0 1 {name=l267 lab=nfilt}
C {lab_pin.sym} 0 2890 0 1 {name=l268 lab=VSS}
C {cap.sym} 300 2860 0 0 {name=Cw_ngate value=\{cwire\}}
C {lab_pin.sym} 300 2830 0 1 {name=l269 lab=ngate}
C {lab_pin.sym} 300 2890 0 1 {name=l270 lab=VSS}
C {cap.sym} 600 2860 0 0 {name=Cw_ngate_mid value=\{cwire\}}
C {lab_pin.sym} 600 2830 0 1 {name=l271 lab=ngate_mid}
C {lab_pin.sym} 600 2890 0 1 {name=l272 lab=VSS}
C {cap.sym} 900 2860 0 0 {name=Cw_p2_mid value=\{cwire\}}
C {lab_pin.sym} 900 2830 0 1 {name=l273 lab=p2_mid}
C {lab_pin.sym} 900 2890 0 1 {name=l274 lab=VSS}
C {cap.sym} 1200 2860 0 0 {name=Cw_pdb value=\{cwire\}}
C {lab_pin.sym} 1200 2830 0 1 {name=l275 lab=pdb}
C {lab_pin.sym} 1200 2890 0 1 {name=l276 lab=VSS}
C {cap.sym} 1500 2860 0 0 {name=Cw_pfilt value=\{cwire\}}
C {lab_pin.sym} 1500 2830 0 1 {name=l277 lab=pfilt}
C {lab_pin.sym} 1500 2890 0 1 {name=l278 lab=VSS}
C {cap.sym} 0 3080 0 0 {name=Cw_pgate value=\{cwire\}}
C {lab_pin.sym} 0 3050 0 1 {name=l279 lab=pgate}
C {lab_pin.sym} 0 3110 0 1 {name=l280 lab=VSS}
C {cap.sym} 300 3080 0 0 {name=Cw_ptat_kick value=\{cwire\}}
C {lab_pin.sym} 300 3050 0 1 {name=l281 lab=ptat_kick}
C {lab_pin.sym} 300 3110 0 1 {name=l282 lab=VSS}
C {cap.sym} 600 3080 0 0 {name=Cw_ptat_ngate value=\{cwire\}}
C {lab_pin.sym} 600 3050 0 1 {name=l283 lab=ptat_ngate}
C {lab_pin.sym} 600 3110 0 1 {name=l284 lab=VSS}
C {cap.sym} 900 3080 0 0 {name=Cw_ptat_ngate_mid value=\{cwire\}}
C {lab_pin.sym} 900 3050 0 1 {name=l285 lab=ptat_ngate_mid}
C {lab_pin.sym} 900 3110 0 1 {name=l286 lab=VSS}
C {cap.sym} 1200 3080 0 0 {name=Cw_ptat_p1_mid value=\{cwire\}}
C {lab_pin.sym} 1200 3050 0 1 {name=l287 lab=ptat_p1_mid}
C {lab_pin.sym} 1200 3110 0 1 {name=l288 lab=VSS}
C {cap.sym} 1500 3080 0 0 {name=Cw_ptat_p2_mid value=\{cwire\}}
C {lab_pin.sym} 1500 3050 0 1 {name=l289 lab=ptat_p2_mid}
C {lab_pin.sym} 1500 3110 0 1 {name=l290 lab=VSS}
C {cap.sym} 0 3300 0 0 {name=Cw_ptat_pgate value=\{cwire\}}
C {lab_pin.sym} 0 3270 0 1 {name=l291 lab=ptat_pgate}
C {lab_pin.sym} 0 3330 0 1 {name=l292 lab=VSS}
C {cap.sym} 300 3300 0 0 {name=Cw_ptat_source value=\{cwire\}}
C {lab_pin.sym} 300 3270 0 1 {name=l293 lab=ptat_source}
C {lab_pin.sym} 300 3330 0 1 {name=l294 lab=VSS}
C {cap.sym} 600 3300 0 0 {name=Cw_ptat_start value=\{cwire\}}
C {lab_pin.sym} 600 3270 0 1 {name=l295 lab=ptat_start}
C {lab_pin.sym} 600 3330 0 1 {name=l296 lab=VSS}
C {cap.sym} 900 3300 0 0 {name=Cw_settle value=\{cwire\}}
C {lab_pin.sym} 900 3270 0 1 {name=l297 lab=settle}
C {lab_pin.sym} 900 3330 0 1 {name=l298 lab=VSS}
C {cap.sym} 1200 3300 0 0 {name=Cw_sum_copy_mid value=\{cwire\}}
C {lab_pin.sym} 1200 3270 0 1 {name=l299 lab=sum_copy_mid}
C {lab_pin.sym} 1200 3330 0 1 {name=l300 lab=VSS}
C {cap.sym} 1500 3300 0 0 {name=Cw_sum_ptat_mid value=\{cwire\}}
C {lab_pin.sym} 1500 3270 0 1 {name=l301 lab=sum_ptat_mid}
C {lab_pin.sym} 1500 3330 0 1 {name=l302 lab=VSS}
C {cap.sym} 0 3520 0 0 {name=Cw_vi_mid value=\{cwire\}}
C {lab_pin.sym} 0 3490 0 1 {name=l303 lab=vi_mid}
C {lab_pin.sym} 0 3550 0 1 {name=l304 lab=VSS}
T {Two self-biased cores and their sum. Vgs of NC1 across Rctat gives a current that falls with temperature, and the beta multiplier gives nVt ln(8) / Rbeta, which rises. Both currents meet in the diode NSDa and NSDb, so the sum goes about as 1/R and rises about 19 % from -40 to 125 C. The device-loaded ring runs about 8 % faster cold at equal current, so that rise holds the band at a fixed code.} -200 -525 0 0 0.25 0.25 {}
T {The CTAT loop closes through NC1, NCG and the diode. Cctat on ctat_drain sets its dominant pole.} -200 -500 0 0 0.25 0.25 {}
T {Each core also rests at zero current. A weak pull-up raises its start node in that state, and a kick device pulls the core's PMOS gate down until the sense node carries current. NK3 and NCK3 open the kick paths in power-down, so the clamps never fight the kick.} -200 -475 0 0 0.25 0.25 {}
T {Cfp returns to VDD and Cfn to VSS, the rail that each mirror gate follows, so supply ripple above the filter corner leaves the mirror currents alone. Both are plain capacitors, so no leakage crosses the filter resistors.} -200 -450 0 0 0.25 0.25 {}
T {NTS charges settle once the sum carries current. Until settle crosses the inverter threshold, NBP and NBN short Rfp and Rfn, so the filter capacitors follow the cores after PD falls. In power-down they also carry the clamps to pfilt and nfilt, which have no clamp of their own because its leakage would cross the filter resistor.} -200 -425 0 0 0.25 0.25 {}
