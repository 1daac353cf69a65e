v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SQUARING CHAIN} -300 240 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=N1P model=pmos_lvt nfin=2 l=42n}
T {2 fins, long: light input load, less crowbar on slow edges} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=SQ1}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VDD}
C {nfet.sym} 400 300 0 0 {name=N1N model=nmos_lvt nfin=2 l=42n}
T {2 fins, long: light input load, less crowbar on slow edges} 460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l5 lab=SQ1}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l8 lab=VSS}
C {pfet.sym} 800 300 0 0 {name=N2P model=pmos_lvt nfin=2 l=21n}
T {2 fins: restores the first stage} 860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=SQ1}
C {lab_pin.sym} 820 330 0 1 {name=l11 lab=SQ2}
C {lab_pin.sym} 820 300 0 1 {name=l12 lab=VDD}
C {nfet.sym} 1200 300 0 0 {name=N2N model=nmos_lvt nfin=2 l=21n}
T {2 fins: restores the first stage} 1260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l13 lab=SQ2}
C {lab_pin.sym} 1180 300 0 0 {name=l14 lab=SQ1}
C {lab_pin.sym} 1220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l16 lab=VSS}
C {pfet.sym} 1600 300 0 0 {name=N3P model=pmos_lvt nfin=3 l=21n}
T {3 fins: taper toward the load} 1660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l18 lab=SQ2}
C {lab_pin.sym} 1620 330 0 1 {name=l19 lab=SQ3}
C {lab_pin.sym} 1620 300 0 1 {name=l20 lab=VDD}
C {nfet.sym} 2000 300 0 0 {name=N3N model=nmos_lvt nfin=3 l=21n}
T {3 fins: taper toward the load} 2060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 1 {name=l21 lab=SQ3}
C {lab_pin.sym} 1980 300 0 0 {name=l22 lab=SQ2}
C {lab_pin.sym} 2020 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l24 lab=VSS}
C {pfet.sym} 2400 300 0 0 {name=N4P model=pmos_lvt nfin=6 l=21n}
T {6 fins: drives pfd and logic clock} 2460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=SQ3}
C {lab_pin.sym} 2420 330 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 2420 300 0 1 {name=l28 lab=VDD}
C {nfet.sym} 2800 300 0 0 {name=N4N model=nmos_lvt nfin=6 l=21n}
T {6 fins: drives pfd and logic clock} 2860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 2780 300 0 0 {name=l30 lab=SQ3}
C {lab_pin.sym} 2820 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l32 lab=VSS}
T {WIRE LOADS} -300 500 0 0 0.4 0.4 {}
C {cap.sym} 0 560 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 530 0 1 {name=l33 lab=SQ1}
C {lab_pin.sym} 0 590 0 1 {name=l34 lab=VSS}
C {cap.sym} 400 560 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 400 530 0 1 {name=l35 lab=SQ2}
C {lab_pin.sym} 400 590 0 1 {name=l36 lab=VSS}
C {cap.sym} 800 560 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 800 530 0 1 {name=l37 lab=SQ3}
C {lab_pin.sym} 800 590 0 1 {name=l38 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUT}
