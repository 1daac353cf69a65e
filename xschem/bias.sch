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
C {nfet.sym} 0 0 0 0 {name=NN1a model=nmos_slvt nfin=4 l=84n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ngate_mid}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ngate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {diode, 4 fins at 4x length} 60 -60 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NN1b model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ngate}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ngate_mid}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {upper device of the composite diode} 360 -60 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=NN2 model=nmos_slvt nfin=32 l=84n}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=beta_source}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {8x NN1a sets ln(8)} 660 -60 0 0 0.2 0.2 {}
C {res.sym} 900 0 0 0 {name=Rbeta value=\{11.3k*rscale\}}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=beta_source}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=VSS}
T {sets about 10 uA at tt} 960 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NP1a model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=p1_mid}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VDD}
T {16 fins keep Vsg low at 0.665 V} 1260 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=NP1b model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=ngate}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=p1_mid}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=VDD}
T {wide upper device keeps NP1a near saturation} 1560 -60 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=NP2a model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=p2_mid}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=VDD}
T {matched to NP1a} 60 160 0 0 0.2 0.2 {}
C {pfet.sym} 300 220 0 0 {name=NP2b model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 320 190 0 1 {name=l27 lab=pgate}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=p2_mid}
C {lab_pin.sym} 280 220 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 320 220 0 1 {name=l30 lab=VDD}
T {matched to NP1b} 360 160 0 0 0.2 0.2 {}
C {pfet.sym} 600 220 0 0 {name=NPU model=pmos_rvt nfin=1 l=840n}
C {lab_pin.sym} 620 190 0 1 {name=l31 lab=start}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 580 220 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l34 lab=VDD}
T {one long rvt device, a pull-up of about 1.4 uA at tt} 660 160 0 0 0.2 0.2 {}
C {nfet.sym} 900 220 0 0 {name=NK1 model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 920 190 0 1 {name=l35 lab=start}
C {lab_pin.sym} 920 250 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 880 220 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} 920 220 0 1 {name=l38 lab=VSS}
T {overpowers the pull-up once ngate is up} 960 160 0 0 0.2 0.2 {}
C {nfet.sym} 1200 220 0 0 {name=NK2 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1220 190 0 1 {name=l39 lab=pgate}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=kick}
C {lab_pin.sym} 1180 220 0 0 {name=l41 lab=start}
C {lab_pin.sym} 1220 220 0 1 {name=l42 lab=VSS}
T {start kick} 1260 160 0 0 0.2 0.2 {}
C {nfet.sym} 1500 220 0 0 {name=NK3 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1520 190 0 1 {name=l43 lab=kick}
C {lab_pin.sym} 1520 250 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1480 220 0 0 {name=l45 lab=pdb}
C {lab_pin.sym} 1520 220 0 1 {name=l46 lab=VSS}
T {opens the kick path in power-down} 1560 160 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=NPI model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=pdb}
C {lab_pin.sym} 20 470 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=VDD}
T {inverter for PD} 60 380 0 0 0.2 0.2 {}
C {nfet.sym} 300 440 0 0 {name=NNI model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 320 410 0 1 {name=l51 lab=pdb}
C {lab_pin.sym} 320 470 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 280 440 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 320 440 0 1 {name=l54 lab=VSS}
T {inverter for PD} 360 380 0 0 0.2 0.2 {}
C {nfet.sym} 600 440 0 0 {name=NDN1 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 620 410 0 1 {name=l55 lab=ngate}
C {lab_pin.sym} 620 470 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l57 lab=PD}
C {lab_pin.sym} 620 440 0 1 {name=l58 lab=VSS}
T {power-down clamp, minimum size} 660 380 0 0 0.2 0.2 {}
C {pfet.sym} 900 440 0 0 {name=NDP1 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 920 410 0 1 {name=l59 lab=pgate}
C {lab_pin.sym} 920 470 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 880 440 0 0 {name=l61 lab=pdb}
C {lab_pin.sym} 920 440 0 1 {name=l62 lab=VDD}
T {power-down clamp, minimum size} 960 380 0 0 0.2 0.2 {}
C {res.sym} 1200 440 0 0 {name=Rfp value=\{480k*rscale\}}
C {lab_pin.sym} 1200 410 0 1 {name=l63 lab=pgate}
C {lab_pin.sym} 1200 470 0 1 {name=l64 lab=pfilt}
T {with Cfp, a corner near 16 kHz at tt} 1260 380 0 0 0.2 0.2 {}
C {cap.sym} 1500 440 0 0 {name=Cfp value=\{20p*cscale\}}
C {lab_pin.sym} 1500 410 0 1 {name=l65 lab=pfilt}
C {lab_pin.sym} 1500 470 0 1 {name=l66 lab=VDD}
T {to VDD, so pfilt follows the supply and IBDAC and IBVI do not} 1560 380 0 0 0.2 0.2 {}
C {res.sym} 1200 660 0 0 {name=Rfn value=\{560k*rscale\}}
C {lab_pin.sym} 1200 630 0 1 {name=l81 lab=ngate}
C {lab_pin.sym} 1200 690 0 1 {name=l82 lab=nfilt}
T {near 190 kHz with Cfn} 1260 600 0 0 0.2 0.2 {}
C {cap.sym} 1500 660 0 0 {name=Cfn value=\{1.5p*cscale\}}
C {lab_pin.sym} 1500 630 0 1 {name=l83 lab=nfilt}
C {lab_pin.sym} 1500 690 0 1 {name=l84 lab=VSS}
C {pfet.sym} 0 880 0 0 {name=NBP model=pmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 20 850 0 1 {name=l85 lab=pfilt}
C {lab_pin.sym} 20 910 0 1 {name=l86 lab=pgate}
C {lab_pin.sym} -20 880 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 20 880 0 1 {name=l88 lab=VDD}
T {about 600 Ohm at tt, PMOS because pgate sits near VDD} 60 820 0 0 0.2 0.2 {}
C {nfet.sym} 300 880 0 0 {name=NBN model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 320 850 0 1 {name=l89 lab=nfilt}
C {lab_pin.sym} 320 910 0 1 {name=l90 lab=ngate}
C {lab_pin.sym} 280 880 0 0 {name=l91 lab=bypass}
C {lab_pin.sym} 320 880 0 1 {name=l92 lab=VSS}
T {bypass of Rfn} 360 820 0 0 0.2 0.2 {}
C {pfet.sym} 600 880 0 0 {name=NTS model=pmos_slvt nfin=1 l=210n}
C {lab_pin.sym} 620 850 0 1 {name=l93 lab=settle}
C {lab_pin.sym} 620 910 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l95 lab=pgate}
C {lab_pin.sym} 620 880 0 1 {name=l96 lab=VDD}
T {long device, a fraction of a microampere once the core runs} 660 820 0 0 0.2 0.2 {}
C {cap.sym} 900 880 0 0 {name=Ctimer value=\{2.5p*cscale\}}
C {lab_pin.sym} 900 850 0 1 {name=l97 lab=settle}
C {lab_pin.sym} 900 910 0 1 {name=l98 lab=VSS}
T {holds the bypass about 1.5 us after the core starts} 960 820 0 0 0.2 0.2 {}
C {nfet.sym} 1200 880 0 0 {name=NTR model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1220 850 0 1 {name=l101 lab=settle}
C {lab_pin.sym} 1220 910 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1180 880 0 0 {name=l103 lab=PD}
C {lab_pin.sym} 1220 880 0 1 {name=l104 lab=VSS}
T {clears the timer in power-down} 1260 820 0 0 0.2 0.2 {}
C {pfet.sym} 1500 880 0 0 {name=NBI model=pmos_slvt nfin=1 l=42n}
C {lab_pin.sym} 1520 850 0 1 {name=l105 lab=bypass}
C {lab_pin.sym} 1520 910 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1480 880 0 0 {name=l107 lab=settle}
C {lab_pin.sym} 1520 880 0 1 {name=l108 lab=VDD}
T {timer inverter} 1560 820 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=NBJ model=nmos_slvt nfin=1 l=42n}
C {lab_pin.sym} 20 1070 0 1 {name=l109 lab=bypass}
C {lab_pin.sym} 20 1130 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l111 lab=settle}
C {lab_pin.sym} 20 1100 0 1 {name=l112 lab=VSS}
T {timer inverter} 60 1040 0 0 0.2 0.2 {}
C {pfet.sym} 300 1100 0 0 {name=NHI model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 320 1070 0 1 {name=l113 lab=hold}
C {lab_pin.sym} 320 1130 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l115 lab=bypass}
C {lab_pin.sym} 320 1100 0 1 {name=l116 lab=VDD}
T {gate drive of NBP} 360 1040 0 0 0.2 0.2 {}
C {nfet.sym} 600 1100 0 0 {name=NHJ model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 620 1070 0 1 {name=l117 lab=hold}
C {lab_pin.sym} 620 1130 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l119 lab=bypass}
C {lab_pin.sym} 620 1100 0 1 {name=l120 lab=VSS}
T {gate drive of NBP} 660 1040 0 0 0.2 0.2 {}
C {pfet.sym} 900 1100 0 0 {name=NODa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 920 1070 0 1 {name=l121 lab=dac_mid}
C {lab_pin.sym} 920 1130 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 880 1100 0 0 {name=l123 lab=pfilt}
C {lab_pin.sym} 920 1100 0 1 {name=l124 lab=VDD}
T {1x NP2a} 960 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1100 0 0 {name=NODb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 1220 1070 0 1 {name=l125 lab=IBDAC}
C {lab_pin.sym} 1220 1130 0 1 {name=l126 lab=dac_mid}
C {lab_pin.sym} 1180 1100 0 0 {name=l127 lab=pfilt}
C {lab_pin.sym} 1220 1100 0 1 {name=l128 lab=VDD}
T {1x NP2b} 1260 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1100 0 0 {name=NOVa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 1520 1070 0 1 {name=l129 lab=vi_mid}
C {lab_pin.sym} 1520 1130 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1480 1100 0 0 {name=l131 lab=pfilt}
C {lab_pin.sym} 1520 1100 0 1 {name=l132 lab=VDD}
T {1x NP2a} 1560 1040 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=NOVb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 20 1290 0 1 {name=l133 lab=IBVI}
C {lab_pin.sym} 20 1350 0 1 {name=l134 lab=vi_mid}
C {lab_pin.sym} -20 1320 0 0 {name=l135 lab=pfilt}
C {lab_pin.sym} 20 1320 0 1 {name=l136 lab=VDD}
T {1x NP2b} 60 1260 0 0 0.2 0.2 {}
C {nfet.sym} 300 1320 0 0 {name=NOCa model=nmos_slvt nfin=4 l=84n}
C {lab_pin.sym} 320 1290 0 1 {name=l137 lab=cp_mid}
C {lab_pin.sym} 320 1350 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l139 lab=nfilt}
C {lab_pin.sym} 320 1320 0 1 {name=l140 lab=VSS}
T {1x NN1a} 360 1260 0 0 0.2 0.2 {}
C {nfet.sym} 600 1320 0 0 {name=NOCb model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 620 1290 0 1 {name=l141 lab=IBCP}
C {lab_pin.sym} 620 1350 0 1 {name=l142 lab=cp_mid}
C {lab_pin.sym} 580 1320 0 0 {name=l143 lab=nfilt}
C {lab_pin.sym} 620 1320 0 1 {name=l144 lab=VSS}
T {1x NN1b} 660 1260 0 0 0.2 0.2 {}
C {pfet.sym} 900 1320 0 0 {name=NPM model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 920 1290 0 1 {name=l145 lab=divider_top}
C {lab_pin.sym} 920 1350 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 880 1320 0 0 {name=l147 lab=PD}
C {lab_pin.sym} 920 1320 0 1 {name=l148 lab=VDD}
T {4 fins, 2 mV drop at 7 uA} 960 1260 0 0 0.2 0.2 {}
C {res.sym} 1200 1320 0 0 {name=Rm1 value=\{50k*rscale\}}
C {lab_pin.sym} 1200 1290 0 1 {name=l149 lab=divider_top}
C {lab_pin.sym} 1200 1350 0 1 {name=l150 lab=VMID}
T {50 kOhm pair, 25 kOhm source for the preset switch} 1260 1260 0 0 0.2 0.2 {}
C {res.sym} 1500 1320 0 0 {name=Rm2 value=\{50k*rscale\}}
C {lab_pin.sym} 1500 1290 0 1 {name=l151 lab=VMID}
C {lab_pin.sym} 1500 1350 0 1 {name=l152 lab=VSS}
C {cap.sym} 0 1540 0 0 {name=Cw_beta_source value=\{cwire\}}
C {lab_pin.sym} 0 1510 0 1 {name=l153 lab=beta_source}
C {lab_pin.sym} 0 1570 0 1 {name=l154 lab=VSS}
C {cap.sym} 300 1540 0 0 {name=Cw_bypass value=\{cwire\}}
C {lab_pin.sym} 300 1510 0 1 {name=l155 lab=bypass}
C {lab_pin.sym} 300 1570 0 1 {name=l156 lab=VSS}
C {cap.sym} 600 1540 0 0 {name=Cw_cp_mid value=\{cwire\}}
C {lab_pin.sym} 600 1510 0 1 {name=l157 lab=cp_mid}
C {lab_pin.sym} 600 1570 0 1 {name=l158 lab=VSS}
C {cap.sym} 900 1540 0 0 {name=Cw_dac_mid value=\{cwire\}}
C {lab_pin.sym} 900 1510 0 1 {name=l159 lab=dac_mid}
C {lab_pin.sym} 900 1570 0 1 {name=l160 lab=VSS}
C {cap.sym} 1200 1540 0 0 {name=Cw_divider_top value=\{cwire\}}
C {lab_pin.sym} 1200 1510 0 1 {name=l161 lab=divider_top}
C {lab_pin.sym} 1200 1570 0 1 {name=l162 lab=VSS}
C {cap.sym} 1500 1540 0 0 {name=Cw_hold value=\{cwire\}}
C {lab_pin.sym} 1500 1510 0 1 {name=l163 lab=hold}
C {lab_pin.sym} 1500 1570 0 1 {name=l164 lab=VSS}
C {cap.sym} 0 1760 0 0 {name=Cw_kick value=\{cwire\}}
C {lab_pin.sym} 0 1730 0 1 {name=l165 lab=kick}
C {lab_pin.sym} 0 1790 0 1 {name=l166 lab=VSS}
C {cap.sym} 600 1760 0 0 {name=Cw_nfilt value=\{cwire\}}
C {lab_pin.sym} 600 1730 0 1 {name=l169 lab=nfilt}
C {lab_pin.sym} 600 1790 0 1 {name=l170 lab=VSS}
C {cap.sym} 900 1760 0 0 {name=Cw_ngate value=\{cwire\}}
C {lab_pin.sym} 900 1730 0 1 {name=l171 lab=ngate}
C {lab_pin.sym} 900 1790 0 1 {name=l172 lab=VSS}
C {cap.sym} 1200 1760 0 0 {name=Cw_ngate_mid value=\{cwire\}}
C {lab_pin.sym} 1200 1730 0 1 {name=l173 lab=ngate_mid}
C {lab_pin.sym} 1200 1790 0 1 {name=l174 lab=VSS}
C {cap.sym} 1500 1760 0 0 {name=Cw_p1_mid value=\{cwire\}}
C {lab_pin.sym} 1500 1730 0 1 {name=l175 lab=p1_mid}
C {lab_pin.sym} 1500 1790 0 1 {name=l176 lab=VSS}
C {cap.sym} 0 1980 0 0 {name=Cw_p2_mid value=\{cwire\}}
C {lab_pin.sym} 0 1950 0 1 {name=l177 lab=p2_mid}
C {lab_pin.sym} 0 2010 0 1 {name=l178 lab=VSS}
C {cap.sym} 300 1980 0 0 {name=Cw_pdb value=\{cwire\}}
C {lab_pin.sym} 300 1950 0 1 {name=l179 lab=pdb}
C {lab_pin.sym} 300 2010 0 1 {name=l180 lab=VSS}
C {cap.sym} 600 1980 0 0 {name=Cw_pfilt value=\{cwire\}}
C {lab_pin.sym} 600 1950 0 1 {name=l181 lab=pfilt}
C {lab_pin.sym} 600 2010 0 1 {name=l182 lab=VSS}
C {cap.sym} 900 1980 0 0 {name=Cw_pgate value=\{cwire\}}
C {lab_pin.sym} 900 1950 0 1 {name=l183 lab=pgate}
C {lab_pin.sym} 900 2010 0 1 {name=l184 lab=VSS}
C {cap.sym} 1200 1980 0 0 {name=Cw_settle value=\{cwire\}}
C {lab_pin.sym} 1200 1950 0 1 {name=l185 lab=settle}
C {lab_pin.sym} 1200 2010 0 1 {name=l186 lab=VSS}
C {cap.sym} 1500 1980 0 0 {name=Cw_start value=\{cwire\}}
C {lab_pin.sym} 1500 1950 0 1 {name=l187 lab=start}
C {lab_pin.sym} 1500 2010 0 1 {name=l188 lab=VSS}
C {cap.sym} 0 2200 0 0 {name=Cw_vi_mid value=\{cwire\}}
C {lab_pin.sym} 0 2170 0 1 {name=l189 lab=vi_mid}
C {lab_pin.sym} 0 2230 0 1 {name=l190 lab=VSS}
T {Beta multiplier in weak inversion, so I = n kT/q ln(8) / Rbeta (10 uA at tt). Every output copies its rail line through an RC filter.} -200 -525 0 0 0.25 0.25 {}
T {The multiplier also rests at zero current. A weak pull-up raises start in that state and NK2 pulls pgate down until ngate carries current.} -200 -500 0 0 0.25 0.25 {}
T {NK3 opens the kick path in power-down, so the clamps never fight the kick.} -200 -475 0 0 0.25 0.25 {}
T {Cfp returns to VDD and Cfn to VSS, the rail that each mirror gate follows, so supply ripple above the filter corner leaves the mirror currents alone. Both are plain capacitors, so no leakage crosses the filter resistors.} -200 -450 0 0 0.25 0.25 {}
T {NTS charges settle once the core carries current. Until settle crosses the inverter threshold, NBP and NBN short Rfp and Rfn, so the filter capacitors follow the core after PD falls. In power-down they also carry the clamps to pfilt and nfilt, which have no clamp of their own because its leakage would cross the filter resistor.} -200 -425 0 0 0.25 0.25 {}
