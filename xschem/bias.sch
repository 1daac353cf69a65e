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
C {cap.sym} 0 3520 0 0 {name=Cw_vi_mid value=\{cwire\}}
C {lab_pin.sym} 0 3490 0 1 {name=l303 lab=vi_mid}
C {lab_pin.sym} 0 3550 0 1 {name=l304 lab=VSS}
T {Cfp returns to VDD and Cfn to VSS, the rail that each mirror gate follows, so supply ripple above the filter corner leaves the mirror currents alone. Both are plain capacitors, so no leakage crosses the filter resistors.} -200 -450 0 0 0.25 0.25 {}
T {NTS charges settle once the sum carries current. Until settle crosses the inverter threshold, NBP and NBN short Rfp and Rfn, so the filter capacitors follow the cores after PD falls. In power-down they also carry the clamps to pfilt and nfilt, which have no clamp of their own because its leakage would cross the filter resistor.} -200 -425 0 0 0.25 0.25 {}
C {pfet.sym} 0 0 0 0 {name=NWa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 20 -30 0 1 {name=l_NWa_t lab=w_mid}
C {lab_pin.sym} 20 30 0 1 {name=l_NWa_b lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_NWa_g lab=ptat_pgate}
C {lab_pin.sym} 20 0 0 1 {name=l_NWa_k lab=VDD}
T {copy of the beta multiplier, 1x NP2a} 60 -60 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=NWb model=pmos_slvt nfin=128 l=84n}
C {lab_pin.sym} 320 -30 0 1 {name=l_NWb_t lab=w_top}
C {lab_pin.sym} 320 30 0 1 {name=l_NWb_b lab=w_mid}
C {lab_pin.sym} 280 0 0 0 {name=l_NWb_g lab=ptat_pgate}
C {lab_pin.sym} 320 0 0 1 {name=l_NWb_k lab=VDD}
T {1x NP2b} 360 -60 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=NPW model=pmos_rvt nfin=12 l=84n}
C {lab_pin.sym} 620 -30 0 1 {name=l_NPW_t lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l_NPW_b lab=w_top}
C {lab_pin.sym} 580 0 0 0 {name=l_NPW_g lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l_NPW_k lab=VDD}
T {12 fins near 0.3 uA a fin, deep in weak inversion; an rvt PMOS, whose Vsg moves with process far less than the threshold of NX} 660 -60 0 0 0.2 0.2 {}
C {res.sym} 900 0 0 0 {name=Ra value=\{53.3k*rscale\}}
C {lab_pin.sym} 900 -30 0 1 {name=l_Ra_t lab=w_top}
C {lab_pin.sym} 900 30 0 1 {name=l_Ra_b lab=vg_x}
T {with Rb, passes 0.77 of the Vsg of NPW to vg_x} 960 -60 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=Rb value=\{176k*rscale\}}
C {lab_pin.sym} 1200 -30 0 1 {name=l_Rb_t lab=vg_x}
C {lab_pin.sym} 1200 30 0 1 {name=l_Rb_b lab=VSS}
T {divider ratio, not value, sets vg_x; about 1.4 uA} 1260 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=NKS model=nmos_slvt nfin=1 l=84n}
C {lab_pin.sym} 1520 -30 0 1 {name=l_NKS_t lab=vg_x}
C {lab_pin.sym} 1520 30 0 1 {name=l_NKS_b lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l_NKS_g lab=ptat_ngate}
C {lab_pin.sym} 1520 0 0 1 {name=l_NKS_k lab=VSS}
T {1/16 of NN1a, a PTAT pull on vg_x through Ra parallel Rb, so vg_x falls about 46 mV from -40 to 125 C} 1560 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=NX model=nmos_slvt nfin=5 l=42n}
C {lab_pin.sym} 20 190 0 1 {name=l_NX_t lab=pgate}
C {lab_pin.sym} 20 250 0 1 {name=l_NX_b lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l_NX_g lab=vg_x}
C {lab_pin.sym} 20 220 0 1 {name=l_NX_k lab=VSS}
T {about 6.5 uA at tt, two thirds of the reference; slvt at the ring's 42 nm in weak inversion, so its current rises faster with temperature the higher its threshold} 60 160 0 0 0.2 0.2 {}
C {cap.sym} 300 220 0 0 {name=Cw_w_mid value=\{cwire\}}
C {lab_pin.sym} 300 190 0 1 {name=l_Cw_w_mid_t lab=w_mid}
C {lab_pin.sym} 300 250 0 1 {name=l_Cw_w_mid_b lab=VSS}
C {cap.sym} 600 220 0 0 {name=Cw_w_top value=\{cwire\}}
C {lab_pin.sym} 600 190 0 1 {name=l_Cw_w_top_t lab=w_top}
C {lab_pin.sym} 600 250 0 1 {name=l_Cw_w_top_b lab=VSS}
C {cap.sym} 900 220 0 0 {name=Cw_vg_x value=\{cwire\}}
C {lab_pin.sym} 900 190 0 1 {name=l_Cw_vg_x_t lab=vg_x}
C {lab_pin.sym} 900 250 0 1 {name=l_Cw_vg_x_b lab=VSS}
C {nfet.sym} 0 440 0 0 {name=NSPa model=nmos_slvt nfin=12 l=84n}
C {lab_pin.sym} 20 410 0 1 {name=l_NSPa_t lab=share_mid}
C {lab_pin.sym} 20 470 0 1 {name=l_NSPa_b lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l_NSPa_g lab=ptat_ngate}
C {lab_pin.sym} 20 440 0 1 {name=l_NSPa_k lab=VSS}
T {3/4 of NN1a, a PTAT share of about 2.9 uA at tt whose size does not follow process} 60 380 0 0 0.2 0.2 {}
C {nfet.sym} 300 440 0 0 {name=NSPb model=nmos_slvt nfin=48 l=21n}
C {lab_pin.sym} 320 410 0 1 {name=l_NSPb_t lab=pgate}
C {lab_pin.sym} 320 470 0 1 {name=l_NSPb_b lab=share_mid}
C {lab_pin.sym} 280 440 0 0 {name=l_NSPb_g lab=ptat_ngate}
C {lab_pin.sym} 320 440 0 1 {name=l_NSPb_k lab=VSS}
T {3/4 of NN1b, the upper device of the composite} 360 380 0 0 0.2 0.2 {}
C {cap.sym} 600 440 0 0 {name=Cw_share_mid value=\{cwire\}}
C {lab_pin.sym} 600 410 0 1 {name=l_Cw_share_mid_t lab=share_mid}
C {lab_pin.sym} 600 470 0 1 {name=l_Cw_share_mid_b lab=VSS}
T {The reference is the drain current of NX, an slvt NMOS in weak inversion, and a PTAT share mirrored from the beta multiplier (NSPa, NSPb). The gate of NX, vg_x, is 0.77 of the Vsg of the rvt PMOS diode NPW less a PTAT drop, so vg_x falls with temperature and barely moves with process. The current of NX then rises from -40 to 125 C by more when its threshold is high and by less when it is low, and its size spreads with process too. The PTAT share does not spread with process, so it narrows the sum's spread (IBDAC 6.36 uA at ss against 14.5 uA at ff), while its own rise is made up by a higher vg_x. The sum rises about 28 % at ss, 21 % at tt and 15 % at ff from -40 to 125 C, and the device-loaded ring needs about 28 %, 21 % and 13 % to hold a band in temperature. The bias of NPW and the PTAT share go as 1/R, so the rise grows a little as R falls.} -200 -525 0 0 0.25 0.25 {}
T {The beta multiplier gives nVt ln(8) / Rbeta, which biases NPW and NKS. It also rests at zero current. A weak pull-up raises ptat_start in that state, and NK2 pulls ptat_pgate down until ptat_ngate carries current. NK3 opens the kick path in power-down, so the clamps never fight the kick.} -200 -500 0 0 0.25 0.25 {}
