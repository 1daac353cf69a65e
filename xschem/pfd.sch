v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REF FLIP-FLOP} -300 240 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=NU1 model=pmos_slvt nfin=2 l=21n}
T {2 fins: precharge of X in one phase} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=UCLK}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VDD}
C {pfet.sym} 400 300 0 0 {name=NU2 model=pmos_slvt nfin=2 l=21n}
T {2 fins: series with the clock device} 460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l5 lab=UCLK}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 420 330 0 1 {name=l7 lab=XU}
C {lab_pin.sym} 420 300 0 1 {name=l8 lab=VDD}
C {nfet.sym} 800 300 0 0 {name=NU3 model=nmos_slvt nfin=2 l=21n}
T {2 fins: reset must beat the keeper} 860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l9 lab=XU}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 820 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l12 lab=VSS}
C {pfet.sym} 1200 300 0 0 {name=NU4 model=pmos_slvt nfin=2 l=21n}
T {2 fins: restores Y at reset} 1260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l14 lab=XU}
C {lab_pin.sym} 1220 330 0 1 {name=l15 lab=YU}
C {lab_pin.sym} 1220 300 0 1 {name=l16 lab=VDD}
C {nfet.sym} 1600 300 0 0 {name=NU5 model=nmos_slvt nfin=3 l=21n}
T {3 fins: fast clock edge to Y} 1660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 1 {name=l17 lab=YU}
C {lab_pin.sym} 1580 300 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 1620 330 0 1 {name=l19 lab=USTACK}
C {lab_pin.sym} 1620 300 0 1 {name=l20 lab=VSS}
C {nfet.sym} 2000 300 0 0 {name=NU6 model=nmos_slvt nfin=3 l=21n}
T {3 fins: matches the clock device} 2060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 1 {name=l21 lab=USTACK}
C {lab_pin.sym} 1980 300 0 0 {name=l22 lab=XU}
C {lab_pin.sym} 2020 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l24 lab=VSS}
C {pfet.sym} 2400 300 0 0 {name=NU7 model=pmos_slvt nfin=1 l=42n}
T {1 fin long: weak keeper of X high} 2460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=YU}
C {lab_pin.sym} 2420 330 0 1 {name=l27 lab=XU}
C {lab_pin.sym} 2420 300 0 1 {name=l28 lab=VDD}
C {pfet.sym} 2800 300 0 0 {name=NU8 model=pmos_slvt nfin=1 l=42n}
T {1 fin long: weak keeper of Y high} 2860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l30 lab=UPI}
C {lab_pin.sym} 2820 330 0 1 {name=l31 lab=YU}
C {lab_pin.sym} 2820 300 0 1 {name=l32 lab=VDD}
C {nfet.sym} 3200 300 0 0 {name=NU9 model=nmos_slvt nfin=1 l=42n}
T {1 fin long: weak keeper of Y low, off through the stack at reset} 3260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 270 0 1 {name=l301 lab=YU}
C {lab_pin.sym} 3180 300 0 0 {name=l302 lab=UPI}
C {lab_pin.sym} 3220 330 0 1 {name=l303 lab=USTACK}
C {lab_pin.sym} 3220 300 0 1 {name=l304 lab=VSS}
C {nfet.sym} 3600 300 0 0 {name=NUKA model=nmos_slvt nfin=1 l=84n}
T {1 fin, 84 nm: holds X low after reset while the clock is high, against off-state leakage at ff and 125 C} 3660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 270 0 1 {name=l401 lab=XU}
C {lab_pin.sym} 3580 300 0 0 {name=l402 lab=YU}
C {lab_pin.sym} 3620 330 0 1 {name=l403 lab=UKEEP}
C {lab_pin.sym} 3620 300 0 1 {name=l404 lab=VSS}
C {nfet.sym} 4000 300 0 0 {name=NUKB model=nmos_slvt nfin=1 l=84n}
T {1 fin, 84 nm: opens the hold while X precharges} 4060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 270 0 1 {name=l405 lab=UKEEP}
C {lab_pin.sym} 3980 300 0 0 {name=l406 lab=REF}
C {lab_pin.sym} 4020 330 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 4020 300 0 1 {name=l408 lab=VSS}
C {pfet.sym} 0 560 0 0 {name=NUAP model=pmos_slvt nfin=2 l=21n}
T {2 fins: drives reset gate and output stage} 60 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=YU}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=UPI}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VDD}
C {nfet.sym} 400 560 0 0 {name=NUAN model=nmos_slvt nfin=2 l=21n}
T {2 fins: drives reset gate and output stage} 460 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 530 0 1 {name=l37 lab=UPI}
C {lab_pin.sym} 380 560 0 0 {name=l38 lab=YU}
C {lab_pin.sym} 420 590 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 560 0 1 {name=l40 lab=VSS}
C {nfet.sym} 800 560 0 0 {name=NUTN model=nmos_slvt nfin=1 l=42n}
T {1 fin, long: UP rises just after UPB falls} 860 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 530 0 1 {name=l41 lab=YU}
C {lab_pin.sym} 780 560 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 590 0 1 {name=l43 lab=YUT}
C {lab_pin.sym} 820 560 0 1 {name=l44 lab=VSS}
C {pfet.sym} 1200 560 0 0 {name=NUTP model=pmos_slvt nfin=1 l=42n}
T {1 fin, long: UP rises just after UPB falls} 1260 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 530 0 1 {name=l45 lab=YU}
C {lab_pin.sym} 1180 560 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 590 0 1 {name=l47 lab=YUT}
C {lab_pin.sym} 1220 560 0 1 {name=l48 lab=VDD}
C {pfet.sym} 1600 560 0 0 {name=NUBP model=pmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 1660 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 530 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 560 0 0 {name=l50 lab=YUT}
C {lab_pin.sym} 1620 590 0 1 {name=l51 lab=UP}
C {lab_pin.sym} 1620 560 0 1 {name=l52 lab=VDD}
C {nfet.sym} 2000 560 0 0 {name=NUBN model=nmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 2060 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 530 0 1 {name=l53 lab=UP}
C {lab_pin.sym} 1980 560 0 0 {name=l54 lab=YUT}
C {lab_pin.sym} 2020 590 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 560 0 1 {name=l56 lab=VSS}
C {pfet.sym} 2400 560 0 0 {name=NUCP model=pmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 2460 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 530 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2380 560 0 0 {name=l58 lab=UPI}
C {lab_pin.sym} 2420 590 0 1 {name=l59 lab=UPB}
C {lab_pin.sym} 2420 560 0 1 {name=l60 lab=VDD}
C {nfet.sym} 2800 560 0 0 {name=NUCN model=nmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 2860 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 530 0 1 {name=l61 lab=UPB}
C {lab_pin.sym} 2780 560 0 0 {name=l62 lab=UPI}
C {lab_pin.sym} 2820 590 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 560 0 1 {name=l64 lab=VSS}
C {pfet.sym} 0 820 0 0 {name=NUK1P model=pmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 60 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 790 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 820 0 0 {name=l66 lab=UP}
C {lab_pin.sym} 20 850 0 1 {name=l67 lab=UPB}
C {lab_pin.sym} 20 820 0 1 {name=l68 lab=VDD}
C {nfet.sym} 400 820 0 0 {name=NUK1N model=nmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 460 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 790 0 1 {name=l69 lab=UPB}
C {lab_pin.sym} 380 820 0 0 {name=l70 lab=UP}
C {lab_pin.sym} 420 850 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 820 0 1 {name=l72 lab=VSS}
C {pfet.sym} 800 820 0 0 {name=NUK2P model=pmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 860 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 790 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 780 820 0 0 {name=l74 lab=UPB}
C {lab_pin.sym} 820 850 0 1 {name=l75 lab=UP}
C {lab_pin.sym} 820 820 0 1 {name=l76 lab=VDD}
C {nfet.sym} 1200 820 0 0 {name=NUK2N model=nmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 1260 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 790 0 1 {name=l77 lab=UP}
C {lab_pin.sym} 1180 820 0 0 {name=l78 lab=UPB}
C {lab_pin.sym} 1220 850 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 820 0 1 {name=l80 lab=VSS}
T {FB FLIP-FLOP} -300 1020 0 0 0.4 0.4 {}
C {pfet.sym} 0 1080 0 0 {name=ND1 model=pmos_slvt nfin=2 l=21n}
T {2 fins: precharge of X in one phase} 60 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1050 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l82 lab=FB}
C {lab_pin.sym} 20 1110 0 1 {name=l83 lab=DCLK}
C {lab_pin.sym} 20 1080 0 1 {name=l84 lab=VDD}
C {pfet.sym} 400 1080 0 0 {name=ND2 model=pmos_slvt nfin=2 l=21n}
T {2 fins: series with the clock device} 460 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1050 0 1 {name=l85 lab=DCLK}
C {lab_pin.sym} 380 1080 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 420 1110 0 1 {name=l87 lab=XD}
C {lab_pin.sym} 420 1080 0 1 {name=l88 lab=VDD}
C {nfet.sym} 800 1080 0 0 {name=ND3 model=nmos_slvt nfin=2 l=21n}
T {2 fins: reset must beat the keeper} 860 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1050 0 1 {name=l89 lab=XD}
C {lab_pin.sym} 780 1080 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 820 1110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 1080 0 1 {name=l92 lab=VSS}
C {pfet.sym} 1200 1080 0 0 {name=ND4 model=pmos_slvt nfin=2 l=21n}
T {2 fins: restores Y at reset} 1260 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1050 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 1080 0 0 {name=l94 lab=XD}
C {lab_pin.sym} 1220 1110 0 1 {name=l95 lab=YD}
C {lab_pin.sym} 1220 1080 0 1 {name=l96 lab=VDD}
C {nfet.sym} 1600 1080 0 0 {name=ND5 model=nmos_slvt nfin=3 l=21n}
T {3 fins: fast clock edge to Y} 1660 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1050 0 1 {name=l97 lab=YD}
C {lab_pin.sym} 1580 1080 0 0 {name=l98 lab=FB}
C {lab_pin.sym} 1620 1110 0 1 {name=l99 lab=DSTACK}
C {lab_pin.sym} 1620 1080 0 1 {name=l100 lab=VSS}
C {nfet.sym} 2000 1080 0 0 {name=ND6 model=nmos_slvt nfin=3 l=21n}
T {3 fins: matches the clock device} 2060 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1050 0 1 {name=l101 lab=DSTACK}
C {lab_pin.sym} 1980 1080 0 0 {name=l102 lab=XD}
C {lab_pin.sym} 2020 1110 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 1080 0 1 {name=l104 lab=VSS}
C {pfet.sym} 2400 1080 0 0 {name=ND7 model=pmos_slvt nfin=1 l=42n}
T {1 fin long: weak keeper of X high} 2460 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1050 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2380 1080 0 0 {name=l106 lab=YD}
C {lab_pin.sym} 2420 1110 0 1 {name=l107 lab=XD}
C {lab_pin.sym} 2420 1080 0 1 {name=l108 lab=VDD}
C {pfet.sym} 2800 1080 0 0 {name=ND8 model=pmos_slvt nfin=1 l=42n}
T {1 fin long: weak keeper of Y high} 2860 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1050 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2780 1080 0 0 {name=l110 lab=DNI}
C {lab_pin.sym} 2820 1110 0 1 {name=l111 lab=YD}
C {lab_pin.sym} 2820 1080 0 1 {name=l112 lab=VDD}
C {nfet.sym} 3200 1080 0 0 {name=ND9 model=nmos_slvt nfin=1 l=42n}
T {1 fin long: weak keeper of Y low, off through the stack at reset} 3260 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1050 0 1 {name=l305 lab=YD}
C {lab_pin.sym} 3180 1080 0 0 {name=l306 lab=DNI}
C {lab_pin.sym} 3220 1110 0 1 {name=l307 lab=DSTACK}
C {lab_pin.sym} 3220 1080 0 1 {name=l308 lab=VSS}
C {nfet.sym} 3600 1080 0 0 {name=NDKA model=nmos_slvt nfin=1 l=84n}
T {1 fin, 84 nm: holds X low after reset while the clock is high, against off-state leakage at ff and 125 C} 3660 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 1050 0 1 {name=l411 lab=XD}
C {lab_pin.sym} 3580 1080 0 0 {name=l412 lab=YD}
C {lab_pin.sym} 3620 1110 0 1 {name=l413 lab=DKEEP}
C {lab_pin.sym} 3620 1080 0 1 {name=l414 lab=VSS}
C {nfet.sym} 4000 1080 0 0 {name=NDKB model=nmos_slvt nfin=1 l=84n}
T {1 fin, 84 nm: opens the hold while X precharges} 4060 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 1050 0 1 {name=l415 lab=DKEEP}
C {lab_pin.sym} 3980 1080 0 0 {name=l416 lab=FB}
C {lab_pin.sym} 4020 1110 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 4020 1080 0 1 {name=l418 lab=VSS}
C {pfet.sym} 0 1340 0 0 {name=NDAP model=pmos_slvt nfin=2 l=21n}
T {2 fins: drives reset gate and output stage} 60 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1310 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1340 0 0 {name=l114 lab=YD}
C {lab_pin.sym} 20 1370 0 1 {name=l115 lab=DNI}
C {lab_pin.sym} 20 1340 0 1 {name=l116 lab=VDD}
C {nfet.sym} 400 1340 0 0 {name=NDAN model=nmos_slvt nfin=2 l=21n}
T {2 fins: drives reset gate and output stage} 460 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1310 0 1 {name=l117 lab=DNI}
C {lab_pin.sym} 380 1340 0 0 {name=l118 lab=YD}
C {lab_pin.sym} 420 1370 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 420 1340 0 1 {name=l120 lab=VSS}
C {nfet.sym} 800 1340 0 0 {name=NDTN model=nmos_slvt nfin=2 l=21n}
T {2 fins: DN rises just before DNB falls} 860 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1310 0 1 {name=l121 lab=YD}
C {lab_pin.sym} 780 1340 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 820 1370 0 1 {name=l123 lab=YDT}
C {lab_pin.sym} 820 1340 0 1 {name=l124 lab=VSS}
C {pfet.sym} 1200 1340 0 0 {name=NDTP model=pmos_slvt nfin=2 l=21n}
T {2 fins: DN rises just before DNB falls} 1260 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1310 0 1 {name=l125 lab=YD}
C {lab_pin.sym} 1180 1340 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1220 1370 0 1 {name=l127 lab=YDT}
C {lab_pin.sym} 1220 1340 0 1 {name=l128 lab=VDD}
C {pfet.sym} 1600 1340 0 0 {name=NDBP model=pmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 1660 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1310 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1580 1340 0 0 {name=l130 lab=YDT}
C {lab_pin.sym} 1620 1370 0 1 {name=l131 lab=DN}
C {lab_pin.sym} 1620 1340 0 1 {name=l132 lab=VDD}
C {nfet.sym} 2000 1340 0 0 {name=NDBN model=nmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 2060 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1310 0 1 {name=l133 lab=DN}
C {lab_pin.sym} 1980 1340 0 0 {name=l134 lab=YDT}
C {lab_pin.sym} 2020 1370 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1340 0 1 {name=l136 lab=VSS}
C {pfet.sym} 2400 1340 0 0 {name=NDCP model=pmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 2460 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1310 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2380 1340 0 0 {name=l138 lab=DNI}
C {lab_pin.sym} 2420 1370 0 1 {name=l139 lab=DNB}
C {lab_pin.sym} 2420 1340 0 1 {name=l140 lab=VDD}
C {nfet.sym} 2800 1340 0 0 {name=NDCN model=nmos_slvt nfin=4 l=21n}
T {4 fins: drives the pump switch gates} 2860 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1310 0 1 {name=l141 lab=DNB}
C {lab_pin.sym} 2780 1340 0 0 {name=l142 lab=DNI}
C {lab_pin.sym} 2820 1370 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2820 1340 0 1 {name=l144 lab=VSS}
C {pfet.sym} 0 1600 0 0 {name=NDK1P model=pmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 60 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l146 lab=DN}
C {lab_pin.sym} 20 1630 0 1 {name=l147 lab=DNB}
C {lab_pin.sym} 20 1600 0 1 {name=l148 lab=VDD}
C {nfet.sym} 400 1600 0 0 {name=NDK1N model=nmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 460 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l149 lab=DNB}
C {lab_pin.sym} 380 1600 0 0 {name=l150 lab=DN}
C {lab_pin.sym} 420 1630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 420 1600 0 1 {name=l152 lab=VSS}
C {pfet.sym} 800 1600 0 0 {name=NDK2P model=pmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 860 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l154 lab=DNB}
C {lab_pin.sym} 820 1630 0 1 {name=l155 lab=DN}
C {lab_pin.sym} 820 1600 0 1 {name=l156 lab=VDD}
C {nfet.sym} 1200 1600 0 0 {name=NDK2N model=nmos_slvt nfin=1 l=42n}
T {1 fin: pulls the output pair into line} 1260 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l157 lab=DN}
C {lab_pin.sym} 1180 1600 0 0 {name=l158 lab=DNB}
C {lab_pin.sym} 1220 1630 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l160 lab=VSS}
T {RESET} -300 1800 0 0 0.4 0.4 {}
T {The reset pulse is the loop delay through this NAND, the resistor, its inverter and the flip-flop, which is long enough against the dead zone without a delay line. Every device is slvt and the resistor adds part of the delay, because both spread less from ff to ss than lvt logic: with lvt alone the pulse ran 29.5 to 50.9 ps, wider than the 30 to 50 ps window.} -300 1850 0 0 0.2 0.2 {}
C {pfet.sym} 0 2120 0 0 {name=NR1P model=pmos_slvt nfin=2 l=21n}
T {2 fins: reset gate pull-up} 60 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2090 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -20 2120 0 0 {name=l162 lab=UPI}
C {lab_pin.sym} 20 2150 0 1 {name=l163 lab=RSTB0}
C {lab_pin.sym} 20 2120 0 1 {name=l164 lab=VDD}
C {pfet.sym} 400 2120 0 0 {name=NR2P model=pmos_slvt nfin=2 l=21n}
T {2 fins: reset gate pull-up} 460 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2090 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 380 2120 0 0 {name=l166 lab=DNI}
C {lab_pin.sym} 420 2150 0 1 {name=l167 lab=RSTB0}
C {lab_pin.sym} 420 2120 0 1 {name=l168 lab=VDD}
C {nfet.sym} 800 2120 0 0 {name=NR1N model=nmos_slvt nfin=2 l=21n}
T {2 fins: reset gate stack} 860 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2090 0 1 {name=l169 lab=RSTB0}
C {lab_pin.sym} 780 2120 0 0 {name=l170 lab=UPI}
C {lab_pin.sym} 820 2150 0 1 {name=l171 lab=RSTS}
C {lab_pin.sym} 820 2120 0 1 {name=l172 lab=VSS}
C {nfet.sym} 1200 2120 0 0 {name=NR2N model=nmos_slvt nfin=2 l=21n}
T {2 fins: reset gate stack} 1260 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2090 0 1 {name=l173 lab=RSTS}
C {lab_pin.sym} 1180 2120 0 0 {name=l174 lab=DNI}
C {lab_pin.sym} 1220 2150 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 2120 0 1 {name=l176 lab=VSS}
C {pfet.sym} 1600 2120 0 0 {name=NR3P model=pmos_slvt nfin=3 l=21n}
T {3 fins: drives both reset inputs} 1660 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2090 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1580 2120 0 0 {name=l178 lab=RSLOW}
C {lab_pin.sym} 1620 2150 0 1 {name=l179 lab=RST}
C {lab_pin.sym} 1620 2120 0 1 {name=l180 lab=VDD}
C {nfet.sym} 2000 2120 0 0 {name=NR3N model=nmos_slvt nfin=3 l=21n}
T {3 fins: drives both reset inputs} 2060 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2090 0 1 {name=l181 lab=RST}
C {lab_pin.sym} 1980 2120 0 0 {name=l182 lab=RSLOW}
C {lab_pin.sym} 2020 2150 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 2120 0 1 {name=l184 lab=VSS}
C {res.sym} 2400 2120 0 0 {name=RSL value=\{6.3k*rscale\}}
C {lab_pin.sym} 2400 2090 0 1 {name=l215 lab=RSTB0}
C {lab_pin.sym} 2400 2150 0 1 {name=l216 lab=RSLOW}
T {6.3 kOhm: centres the pulse in its window at ss and ff} 2460 2060 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 2320 0 0 0.4 0.4 {}
C {cap.sym} 0 2380 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 2350 0 1 {name=l185 lab=DCLK}
C {lab_pin.sym} 0 2410 0 1 {name=l186 lab=VSS}
C {cap.sym} 400 2380 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 400 2350 0 1 {name=l187 lab=DNI}
C {lab_pin.sym} 400 2410 0 1 {name=l188 lab=VSS}
C {cap.sym} 800 2380 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 800 2350 0 1 {name=l189 lab=DSTACK}
C {lab_pin.sym} 800 2410 0 1 {name=l190 lab=VSS}
C {cap.sym} 1200 2380 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1200 2350 0 1 {name=l191 lab=RST}
C {lab_pin.sym} 1200 2410 0 1 {name=l192 lab=VSS}
C {cap.sym} 1600 2380 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1600 2350 0 1 {name=l193 lab=RSTB0}
C {lab_pin.sym} 1600 2410 0 1 {name=l194 lab=VSS}
C {cap.sym} 2000 2380 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 2000 2350 0 1 {name=l195 lab=RSTS}
C {lab_pin.sym} 2000 2410 0 1 {name=l196 lab=VSS}
C {cap.sym} 2400 2380 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 2400 2350 0 1 {name=l197 lab=UCLK}
C {lab_pin.sym} 2400 2410 0 1 {name=l198 lab=VSS}
C {cap.sym} 2800 2380 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2800 2350 0 1 {name=l199 lab=UPI}
C {lab_pin.sym} 2800 2410 0 1 {name=l200 lab=VSS}
C {cap.sym} 0 2640 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 0 2610 0 1 {name=l201 lab=USTACK}
C {lab_pin.sym} 0 2670 0 1 {name=l202 lab=VSS}
C {cap.sym} 400 2640 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 400 2610 0 1 {name=l203 lab=XD}
C {lab_pin.sym} 400 2670 0 1 {name=l204 lab=VSS}
C {cap.sym} 800 2640 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 800 2610 0 1 {name=l205 lab=XU}
C {lab_pin.sym} 800 2670 0 1 {name=l206 lab=VSS}
C {cap.sym} 1200 2640 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1200 2610 0 1 {name=l207 lab=YD}
C {lab_pin.sym} 1200 2670 0 1 {name=l208 lab=VSS}
C {cap.sym} 1600 2640 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1600 2610 0 1 {name=l209 lab=YDT}
C {lab_pin.sym} 1600 2670 0 1 {name=l210 lab=VSS}
C {cap.sym} 2000 2640 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 2000 2610 0 1 {name=l211 lab=YU}
C {lab_pin.sym} 2000 2670 0 1 {name=l212 lab=VSS}
C {cap.sym} 2400 2640 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 2400 2610 0 1 {name=l213 lab=YUT}
C {lab_pin.sym} 2400 2670 0 1 {name=l214 lab=VSS}
C {cap.sym} 2800 2640 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 2800 2610 0 1 {name=l217 lab=RSLOW}
C {lab_pin.sym} 2800 2670 0 1 {name=l218 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=FB}
C {opin.sym} -400 -320 0 0 {name=p5 lab=UP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=UPB}
C {opin.sym} -400 -280 0 0 {name=p7 lab=DN}
C {opin.sym} -400 -260 0 0 {name=p8 lab=DNB}
