v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=P}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ROW}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=ROWB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=BUS}
T {PULL DOWN} 0 -120 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=2 l=21n}
T {2 fins: row switch next to the bus, so an idle slice adds one drain} 140 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BUS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ROW}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pull_down}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt nfin=2 l=21n}
T {2 fins: same as the row switch, light load on the tap} 140 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=pull_down}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=P}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {PULL UP} 500 -120 0 0 0.3 0.3 {}
C {pfet.sym} 500 0 0 0 {name=N3 model=pmos_lvt nfin=2 l=21n}
T {2 fins: matches the pull-down so both edges track} 640 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=pull_up}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=ROWB}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=BUS}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
C {pfet.sym} 500 200 0 0 {name=N4 model=pmos_lvt nfin=2 l=21n}
T {2 fins: equal gate load on every tap} 640 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=P}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=pull_up}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VDD}
T {BLEEDERS} 1000 -120 0 0 0.3 0.3 {}
T {100 MOhm to VSS on every local node. At ff and -40 C the nodes between off devices leak too little for ngspice to find the operating point, and each bleeder draws under 8 nA.} 1000 -80 0 0 0.2 0.2 {}
C {res.sym} 1000 0 0 0 {name=R1 value=\{100meg*rscale\}}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 lab=pull_down}
C {lab_pin.sym} 1000 30 0 1 {name=l18 lab=VSS}
C {res.sym} 1000 200 0 0 {name=R2 value=\{100meg*rscale\}}
C {lab_pin.sym} 1000 170 0 1 {name=l19 lab=pull_up}
C {lab_pin.sym} 1000 230 0 1 {name=l20 lab=VSS}
T {WIRE LOAD} 1500 -120 0 0 0.3 0.3 {}
C {cap.sym} 1500 0 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 1500 -30 0 1 {name=l21 lab=pull_down}
C {lab_pin.sym} 1500 30 0 1 {name=l22 lab=VSS}
C {cap.sym} 1500 200 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 1500 170 0 1 {name=l23 lab=pull_up}
C {lab_pin.sym} 1500 230 0 1 {name=l24 lab=VSS}
