v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p4 lab=OUT}
T {STAGE 1} -60 -130 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {3 fins: fanout near 3 into stage 2} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN1 model=nmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=B1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {3 fins: balances the PMOS} 90 130 0 0 0.2 0.2 {}
T {STAGE 2} 640 -130 0 0 0.2 0.2 {}
C {pfet.sym} 700 0 0 0 {name=NP2 model=pmos_slvt nfin=10 l=21n}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
T {10 fins: 20 fF with edges near 20 ps} 790 -20 0 0 0.2 0.2 {}
C {nfet.sym} 700 150 0 0 {name=NN2 model=nmos_slvt nfin=10 l=21n}
C {lab_pin.sym} 720 120 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 680 150 0 0 {name=l14 lab=B1}
C {lab_pin.sym} 720 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l16 lab=VSS}
T {10 fins: balances the PMOS} 790 130 0 0 0.2 0.2 {}
C {cap.sym} 350 300 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 350 270 0 1 {name=l17 lab=B1}
C {lab_pin.sym} 350 330 0 1 {name=l18 lab=VSS}
