v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP FILTER} -300 240 0 0 0.4 0.4 {}
C {res.sym} 0 300 0 0 {name=R1 value=\{10k*rscale\}}
T {zero resistor} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 330 0 1 {name=l2 lab=VZERO}
C {cap.sym} 400 300 0 0 {name=C1 value=\{20p*cscale\}}
T {integrating capacitor} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 1 {name=l3 lab=VZERO}
C {lab_pin.sym} 400 330 0 1 {name=l4 lab=VSS}
C {cap.sym} 800 300 0 0 {name=C2 value=\{0.84p*cscale\}}
T {ripple capacitor} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 1 {name=l5 lab=VCTRL}
C {lab_pin.sym} 800 330 0 1 {name=l6 lab=VSS}
T {PRESET SWITCH} -300 500 0 0 0.4 0.4 {}
T {The switch charges C1 directly, so VCTRL reaches VMID through R1 without waiting on R1 C1.} -300 550 0 0 0.2 0.2 {}
C {nfet.sym} 0 820 0 0 {name=NS model=nmos_lvt nfin=8 l=21n}
T {8 fins: C1 settles to VMID in about 0.25 us} 60 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 790 0 1 {name=l7 lab=VZERO}
C {lab_pin.sym} -20 820 0 0 {name=l8 lab=PRESET}
C {lab_pin.sym} 20 850 0 1 {name=l9 lab=VMID}
C {lab_pin.sym} 20 820 0 1 {name=l10 lab=VSS}
T {WIRE LOADS} -300 1020 0 0 0.4 0.4 {}
C {cap.sym} 0 1080 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1050 0 1 {name=l11 lab=VZERO}
C {lab_pin.sym} 0 1110 0 1 {name=l12 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VMID}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=PRESET}
