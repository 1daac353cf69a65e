v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VRING}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=OUT}
T {The first stage runs from VRING, so its threshold follows the ring swing at every band.} -400 -180 0 0 0.2 0.2 {}
T {The second stage is skewed to a low threshold, so it switches on the lowest band swing (VRING near 0.3 V).} -400 -160 0 0 0.2 0.2 {}
T {STAGE 1} -60 -130 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VRING}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRING}
T {16 fins, so the threshold sigma is 6 mV against the ring edge} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN1 model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=A1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {16 fins: matches the PMOS} 90 130 0 0 0.2 0.2 {}
C {cap.sym} 350 300 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 350 270 0 1 {name=l9 lab=A1}
C {lab_pin.sym} 350 330 0 1 {name=l10 lab=VSS}
T {STAGE 2} 640 -130 0 0 0.2 0.2 {}
C {pfet.sym} 700 0 0 0 {name=NP2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=A1}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=A2}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=VDD}
T {2 fins rvt: weak pull-up, threshold near 0.23 V} 790 -20 0 0 0.2 0.2 {}
C {nfet.sym} 700 150 0 0 {name=NN2 model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 720 120 0 1 {name=l15 lab=A2}
C {lab_pin.sym} 680 150 0 0 {name=l16 lab=A1}
C {lab_pin.sym} 720 180 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l18 lab=VSS}
T {6 fins: strong pull-down, threshold near 0.23 V} 790 130 0 0 0.2 0.2 {}
C {cap.sym} 1050 300 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 1050 270 0 1 {name=l19 lab=A2}
C {lab_pin.sym} 1050 330 0 1 {name=l20 lab=VSS}
T {STAGE 3} 1340 -130 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=NP3 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=A2}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=A3}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=VDD}
T {1 fin: light load on stage 2} 1490 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1400 150 0 0 {name=NN3 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1420 120 0 1 {name=l25 lab=A3}
C {lab_pin.sym} 1380 150 0 0 {name=l26 lab=A2}
C {lab_pin.sym} 1420 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l28 lab=VSS}
T {1 fin: matches the PMOS} 1490 130 0 0 0.2 0.2 {}
C {cap.sym} 1750 300 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 1750 270 0 1 {name=l29 lab=A3}
C {lab_pin.sym} 1750 330 0 1 {name=l30 lab=VSS}
T {STAGE 4} 2040 -130 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=NP4 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=A3}
C {lab_pin.sym} 2120 30 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 2120 0 0 1 {name=l34 lab=VDD}
T {2 fins: drives outbuf and the mux input} 2190 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2100 150 0 0 {name=NN4 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 2120 120 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 2080 150 0 0 {name=l36 lab=A3}
C {lab_pin.sym} 2120 180 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l38 lab=VSS}
T {2 fins: balances the PMOS} 2190 130 0 0 0.2 0.2 {}
