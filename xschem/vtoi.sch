v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=IBVI}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=ISUM}
C {opin.sym} -200 -100 0 0 {name=p6 lab=VRING}
C {nfet.sym} 0 0 0 0 {name=NBt model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBVI}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=bias_mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBVI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {upper device of the IBVI diode} 60 -60 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NBb model=nmos_slvt nfin=5 l=84n}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=bias_mid}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IBVI}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {5 long fins at 2 uA each} 360 -60 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=NTt model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=tail_mid}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=IBVI}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {tail at twice IBVI against the wide sense and copy gates on drive: at IBVI the ring lagged VCTRL 5.6 ns at 125 C, 0.665 V and VCTRL 0.5 V} 660 -60 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=NTb model=nmos_slvt nfin=10 l=84n}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail_mid}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=IBVI}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {10 long fins, twice NBb} 960 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NIa model=nmos_slvt nfin=16 l=42n}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=load}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=degen}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {16 fins near weak inversion keep the tail alive at VCTRL 0.2 V} 1260 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=NIb model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=drive}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VCTRL}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {matched to NIa} 1560 -60 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=NLa model=pmos_slvt nfin=16 l=84n}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=load}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=load}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VDD}
T {long load for gain; 16 fins keep NIa 0.12 V of drain above the tail at VCTRL 0.5 V, 125 C and 0.665 V (8 left 0.09 V and a slow local loop; 32 cost the window top its spread headroom)} 60 160 0 0 0.2 0.2 {}
C {pfet.sym} 300 220 0 0 {name=NLb model=pmos_slvt nfin=4 l=84n}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=drive}
C {lab_pin.sym} 280 220 0 0 {name=l31 lab=load}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=VDD}
T {matched to NLa} 360 160 0 0 0.2 0.2 {}
C {cap.sym} 600 220 0 0 {name=CG value=\{200f*cscale\}}
C {lab_pin.sym} 600 190 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 600 250 0 1 {name=l34 lab=VDD}
T {dominant pole of the local loop} 660 160 0 0 0.2 0.2 {}
C {pfet.sym} 900 220 0 0 {name=NSa model=pmos_slvt nfin=320 l=84n}
C {lab_pin.sym} 920 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 920 250 0 1 {name=l36 lab=sense_mid}
C {lab_pin.sym} 880 220 0 0 {name=l37 lab=drive}
C {lab_pin.sym} 920 220 0 1 {name=l38 lab=VDD}
T {320 long fins, near weak inversion at 120 uA} 960 160 0 0 0.2 0.2 {}
C {pfet.sym} 1200 220 0 0 {name=NSb1 model=pmos_slvt nfin=1280 l=84n}
C {lab_pin.sym} 1220 190 0 1 {name=l39 lab=sense_mid}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=degen}
C {lab_pin.sym} 1180 220 0 0 {name=l41 lab=drive}
C {lab_pin.sym} 1220 220 0 1 {name=l42 lab=VDD}
T {one of two halves of 2560 long fins, which keep the pair saturated down to 0.2 V} 1260 160 0 0 0.2 0.2 {}
C {res.sym} 1500 220 0 0 {name=Rdeg value=\{4.55k*rscale\}}
C {lab_pin.sym} 1500 190 0 1 {name=l43 lab=degen}
C {lab_pin.sym} 1500 250 0 1 {name=l44 lab=VSS}
T {4.55 kOhm gives Kvco near 670 MHz/V at VMID with the mirror ratio of 5} 1560 160 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=NCa model=pmos_slvt nfin=320 l=84n}
C {lab_pin.sym} 20 410 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l46 lab=copy_mid}
C {lab_pin.sym} -20 440 0 0 {name=l47 lab=drive}
C {lab_pin.sym} 20 440 0 1 {name=l48 lab=VDD}
T {copy of NSa} 60 380 0 0 0.2 0.2 {}
C {pfet.sym} 300 440 0 0 {name=NCb1 model=pmos_slvt nfin=1280 l=84n}
C {lab_pin.sym} 320 410 0 1 {name=l49 lab=copy_mid}
C {lab_pin.sym} 320 470 0 1 {name=l50 lab=fold}
C {lab_pin.sym} 280 440 0 0 {name=l51 lab=drive}
C {lab_pin.sym} 320 440 0 1 {name=l52 lab=VDD}
T {one of two halves, a copy of NSb} 360 380 0 0 0.2 0.2 {}
C {nfet.sym} 600 440 0 0 {name=NFt model=nmos_slvt nfin=80 l=21n}
C {lab_pin.sym} 620 410 0 1 {name=l53 lab=fold}
C {lab_pin.sym} 620 470 0 1 {name=l54 lab=fold_mid}
C {lab_pin.sym} 580 440 0 0 {name=l55 lab=fold}
C {lab_pin.sym} 620 440 0 1 {name=l56 lab=VSS}
T {upper device of the fold diode} 660 380 0 0 0.2 0.2 {}
C {nfet.sym} 900 440 0 0 {name=NFb model=nmos_slvt nfin=20 l=84n}
C {lab_pin.sym} 920 410 0 1 {name=l57 lab=fold_mid}
C {lab_pin.sym} 920 470 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 880 440 0 0 {name=l59 lab=fold}
C {lab_pin.sym} 920 440 0 1 {name=l60 lab=VSS}
T {20 long fins at 6 uA each at the top of the window} 960 380 0 0 0.2 0.2 {}
C {nfet.sym} 1200 440 0 0 {name=NGt model=nmos_slvt nfin=80 l=21n}
C {lab_pin.sym} 1220 410 0 1 {name=l61 lab=ISUM}
C {lab_pin.sym} 1220 470 0 1 {name=l62 lab=sink_mid}
C {lab_pin.sym} 1180 440 0 0 {name=l63 lab=fold}
C {lab_pin.sym} 1220 440 0 1 {name=l64 lab=VSS}
T {sinks the copy from ISUM} 1260 380 0 0 0.2 0.2 {}
C {nfet.sym} 1500 440 0 0 {name=NGb model=nmos_slvt nfin=20 l=84n}
C {lab_pin.sym} 1520 410 0 1 {name=l65 lab=sink_mid}
C {lab_pin.sym} 1520 470 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1480 440 0 0 {name=l67 lab=fold}
C {lab_pin.sym} 1520 440 0 1 {name=l68 lab=VSS}
T {matched to NFb} 1560 380 0 0 0.2 0.2 {}
C {pfet.sym} 0 660 0 0 {name=NAa model=pmos_slvt nfin=1440 l=84n}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 20 690 0 1 {name=l70 lab=input_mid}
C {lab_pin.sym} -20 660 0 0 {name=l71 lab=ISUM}
C {lab_pin.sym} 20 660 0 1 {name=l72 lab=VDD}
T {1440 long fins carry up to 1.4 mA and keep ISUM high enough for the DAC} 60 600 0 0 0.2 0.2 {}
C {pfet.sym} 300 660 0 0 {name=NAb1 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 320 630 0 1 {name=l73 lab=input_mid}
C {lab_pin.sym} 320 690 0 1 {name=l74 lab=ISUM}
C {lab_pin.sym} 280 660 0 0 {name=l75 lab=ISUM}
C {lab_pin.sym} 320 660 0 1 {name=l76 lab=VDD}
T {one of two halves of 2880 fins at 2x length, upper device of the input diode} 360 600 0 0 0.2 0.2 {}
C {cap.sym} 1200 660 0 0 {name=Cw_bias_mid value=\{cwire\}}
C {lab_pin.sym} 1200 630 0 1 {name=l85 lab=bias_mid}
C {lab_pin.sym} 1200 690 0 1 {name=l86 lab=VSS}
C {cap.sym} 1500 660 0 0 {name=Cw_copy_mid value=\{cwire\}}
C {lab_pin.sym} 1500 630 0 1 {name=l87 lab=copy_mid}
C {lab_pin.sym} 1500 690 0 1 {name=l88 lab=VSS}
C {cap.sym} 0 880 0 0 {name=Cw_degen value=\{cwire\}}
C {lab_pin.sym} 0 850 0 1 {name=l89 lab=degen}
C {lab_pin.sym} 0 910 0 1 {name=l90 lab=VSS}
C {cap.sym} 300 880 0 0 {name=Cw_drive value=\{cwire\}}
C {lab_pin.sym} 300 850 0 1 {name=l91 lab=drive}
C {lab_pin.sym} 300 910 0 1 {name=l92 lab=VSS}
C {cap.sym} 600 880 0 0 {name=Cw_fold value=\{cwire\}}
C {lab_pin.sym} 600 850 0 1 {name=l93 lab=fold}
C {lab_pin.sym} 600 910 0 1 {name=l94 lab=VSS}
C {cap.sym} 900 880 0 0 {name=Cw_fold_mid value=\{cwire\}}
C {lab_pin.sym} 900 850 0 1 {name=l95 lab=fold_mid}
C {lab_pin.sym} 900 910 0 1 {name=l96 lab=VSS}
C {cap.sym} 1200 880 0 0 {name=Cw_input_mid value=\{cwire\}}
C {lab_pin.sym} 1200 850 0 1 {name=l97 lab=input_mid}
C {lab_pin.sym} 1200 910 0 1 {name=l98 lab=VSS}
C {cap.sym} 1500 880 0 0 {name=Cw_load value=\{cwire\}}
C {lab_pin.sym} 1500 850 0 1 {name=l99 lab=load}
C {lab_pin.sym} 1500 910 0 1 {name=l100 lab=VSS}
C {cap.sym} 0 1100 0 0 {name=Cw_output_mid value=\{cwire\}}
C {lab_pin.sym} 0 1070 0 1 {name=l101 lab=output_mid}
C {lab_pin.sym} 0 1130 0 1 {name=l102 lab=VSS}
C {cap.sym} 300 1100 0 0 {name=Cw_sense_mid value=\{cwire\}}
C {lab_pin.sym} 300 1070 0 1 {name=l103 lab=sense_mid}
C {lab_pin.sym} 300 1130 0 1 {name=l104 lab=VSS}
C {cap.sym} 600 1100 0 0 {name=Cw_sink_mid value=\{cwire\}}
C {lab_pin.sym} 600 1070 0 1 {name=l105 lab=sink_mid}
C {lab_pin.sym} 600 1130 0 1 {name=l106 lab=VSS}
C {cap.sym} 900 1100 0 0 {name=Cw_tail value=\{cwire\}}
C {lab_pin.sym} 900 1070 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 900 1130 0 1 {name=l108 lab=VSS}
C {cap.sym} 1200 1100 0 0 {name=Cw_tail_mid value=\{cwire\}}
C {lab_pin.sym} 1200 1070 0 1 {name=l109 lab=tail_mid}
C {lab_pin.sym} 1200 1130 0 1 {name=l110 lab=VSS}
C {pfet.sym} 0 1340 0 0 {name=NOa1 model=pmos_slvt nfin=1440 l=84n}
C {lab_pin.sym} 20 1310 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 20 1370 0 1 {name=l301 lab=output_mid}
C {lab_pin.sym} -20 1340 0 0 {name=l302 lab=ISUM}
C {lab_pin.sym} 20 1340 0 1 {name=l303 lab=VDD}
T {a fifth of 5x NAa} 60 1280 0 0 0.2 0.2 {}
C {pfet.sym} 300 1340 0 0 {name=NOa2 model=pmos_slvt nfin=1440 l=84n}
C {lab_pin.sym} 320 1310 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 320 1370 0 1 {name=l305 lab=output_mid}
C {lab_pin.sym} 280 1340 0 0 {name=l306 lab=ISUM}
C {lab_pin.sym} 320 1340 0 1 {name=l307 lab=VDD}
T {a fifth of 5x NAa} 360 1280 0 0 0.2 0.2 {}
C {pfet.sym} 600 1340 0 0 {name=NOa3 model=pmos_slvt nfin=1440 l=84n}
C {lab_pin.sym} 620 1310 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} 620 1370 0 1 {name=l309 lab=output_mid}
C {lab_pin.sym} 580 1340 0 0 {name=l310 lab=ISUM}
C {lab_pin.sym} 620 1340 0 1 {name=l311 lab=VDD}
T {a fifth of 5x NAa} 660 1280 0 0 0.2 0.2 {}
C {pfet.sym} 900 1340 0 0 {name=NOa4 model=pmos_slvt nfin=1440 l=84n}
C {lab_pin.sym} 920 1310 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 920 1370 0 1 {name=l313 lab=output_mid}
C {lab_pin.sym} 880 1340 0 0 {name=l314 lab=ISUM}
C {lab_pin.sym} 920 1340 0 1 {name=l315 lab=VDD}
T {a fifth of 5x NAa} 960 1280 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=NOb1 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 20 1530 0 1 {name=l316 lab=output_mid}
C {lab_pin.sym} 20 1590 0 1 {name=l317 lab=VRING}
C {lab_pin.sym} -20 1560 0 0 {name=l318 lab=ISUM}
C {lab_pin.sym} 20 1560 0 1 {name=l319 lab=VDD}
T {a tenth of 5x NAb} 60 1500 0 0 0.2 0.2 {}
C {pfet.sym} 300 1560 0 0 {name=NOb2 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 320 1530 0 1 {name=l320 lab=output_mid}
C {lab_pin.sym} 320 1590 0 1 {name=l321 lab=VRING}
C {lab_pin.sym} 280 1560 0 0 {name=l322 lab=ISUM}
C {lab_pin.sym} 320 1560 0 1 {name=l323 lab=VDD}
T {a tenth of 5x NAb} 360 1500 0 0 0.2 0.2 {}
C {pfet.sym} 600 1560 0 0 {name=NOb3 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 620 1530 0 1 {name=l324 lab=output_mid}
C {lab_pin.sym} 620 1590 0 1 {name=l325 lab=VRING}
C {lab_pin.sym} 580 1560 0 0 {name=l326 lab=ISUM}
C {lab_pin.sym} 620 1560 0 1 {name=l327 lab=VDD}
T {a tenth of 5x NAb} 660 1500 0 0 0.2 0.2 {}
C {pfet.sym} 900 1560 0 0 {name=NOb4 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 920 1530 0 1 {name=l328 lab=output_mid}
C {lab_pin.sym} 920 1590 0 1 {name=l329 lab=VRING}
C {lab_pin.sym} 880 1560 0 0 {name=l330 lab=ISUM}
C {lab_pin.sym} 920 1560 0 1 {name=l331 lab=VDD}
T {a tenth of 5x NAb} 960 1500 0 0 0.2 0.2 {}
C {pfet.sym} 0 1780 0 0 {name=NSb2 model=pmos_slvt nfin=1280 l=84n}
C {lab_pin.sym} 20 1750 0 1 {name=l332 lab=sense_mid}
C {lab_pin.sym} 20 1810 0 1 {name=l333 lab=degen}
C {lab_pin.sym} -20 1780 0 0 {name=l334 lab=drive}
C {lab_pin.sym} 20 1780 0 1 {name=l335 lab=VDD}
T {one of two halves of 2560 long fins, which keep the pair saturated down to 0.2 V} 60 1720 0 0 0.2 0.2 {}
C {pfet.sym} 300 1780 0 0 {name=NCb2 model=pmos_slvt nfin=1280 l=84n}
C {lab_pin.sym} 320 1750 0 1 {name=l336 lab=copy_mid}
C {lab_pin.sym} 320 1810 0 1 {name=l337 lab=fold}
C {lab_pin.sym} 280 1780 0 0 {name=l338 lab=drive}
C {lab_pin.sym} 320 1780 0 1 {name=l339 lab=VDD}
T {one of two halves, a copy of NSb} 360 1720 0 0 0.2 0.2 {}
C {pfet.sym} 600 1780 0 0 {name=NAb2 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 620 1750 0 1 {name=l340 lab=input_mid}
C {lab_pin.sym} 620 1810 0 1 {name=l341 lab=ISUM}
C {lab_pin.sym} 580 1780 0 0 {name=l342 lab=ISUM}
C {lab_pin.sym} 620 1780 0 1 {name=l343 lab=VDD}
T {one of two halves of 2880 fins at 2x length, upper device of the input diode} 660 1720 0 0 0.2 0.2 {}
C {pfet.sym} 900 1780 0 0 {name=NOb5 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 920 1750 0 1 {name=l344 lab=output_mid}
C {lab_pin.sym} 920 1810 0 1 {name=l345 lab=VRING}
C {lab_pin.sym} 880 1780 0 0 {name=l346 lab=ISUM}
C {lab_pin.sym} 920 1780 0 1 {name=l347 lab=VDD}
T {a tenth of 5x NAb} 960 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1780 0 0 {name=NOb6 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 1220 1750 0 1 {name=l348 lab=output_mid}
C {lab_pin.sym} 1220 1810 0 1 {name=l349 lab=VRING}
C {lab_pin.sym} 1180 1780 0 0 {name=l350 lab=ISUM}
C {lab_pin.sym} 1220 1780 0 1 {name=l351 lab=VDD}
T {a tenth of 5x NAb} 1260 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1780 0 0 {name=NOb7 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 1520 1750 0 1 {name=l352 lab=output_mid}
C {lab_pin.sym} 1520 1810 0 1 {name=l353 lab=VRING}
C {lab_pin.sym} 1480 1780 0 0 {name=l354 lab=ISUM}
C {lab_pin.sym} 1520 1780 0 1 {name=l355 lab=VDD}
T {a tenth of 5x NAb} 1560 1720 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=NOb8 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 20 1970 0 1 {name=l356 lab=output_mid}
C {lab_pin.sym} 20 2030 0 1 {name=l357 lab=VRING}
C {lab_pin.sym} -20 2000 0 0 {name=l358 lab=ISUM}
C {lab_pin.sym} 20 2000 0 1 {name=l359 lab=VDD}
T {a tenth of 5x NAb} 60 1940 0 0 0.2 0.2 {}
C {pfet.sym} 300 2000 0 0 {name=NOa5 model=pmos_slvt nfin=1440 l=84n}
C {lab_pin.sym} 320 1970 0 1 {name=lo_NOa5_top lab=VDD}
C {lab_pin.sym} 320 2030 0 1 {name=lo_NOa5_bottom lab=output_mid}
C {lab_pin.sym} 280 2000 0 0 {name=lo_NOa5_g lab=ISUM}
C {lab_pin.sym} 320 2000 0 1 {name=lo_NOa5_b lab=VDD}
T {a fifth of 5x NAa} 360 1940 0 0 0.2 0.2 {}
C {pfet.sym} 600 2000 0 0 {name=NOb9 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 620 1970 0 1 {name=lo_NOb9_top lab=output_mid}
C {lab_pin.sym} 620 2030 0 1 {name=lo_NOb9_bottom lab=VRING}
C {lab_pin.sym} 580 2000 0 0 {name=lo_NOb9_g lab=ISUM}
C {lab_pin.sym} 620 2000 0 1 {name=lo_NOb9_b lab=VDD}
T {a tenth of 5x NAb} 660 1940 0 0 0.2 0.2 {}
C {pfet.sym} 900 2000 0 0 {name=NOb10 model=pmos_slvt nfin=1440 l=42n}
C {lab_pin.sym} 920 1970 0 1 {name=lo_NOb10_top lab=output_mid}
C {lab_pin.sym} 920 2030 0 1 {name=lo_NOb10_bottom lab=VRING}
C {lab_pin.sym} 880 2000 0 0 {name=lo_NOb10_g lab=ISUM}
C {lab_pin.sym} 920 2000 0 1 {name=lo_NOb10_b lab=VDD}
T {a tenth of 5x NAb} 960 1940 0 0 0.2 0.2 {}
T {Every current path uses a composite pair (a long rail device under a wide device on the same gate) in place of a cascode, so no cascode bias is needed.} -200 -475 0 0 0.25 0.25 {}
T {No device has more than 1440 fins. ngspice sent Newton to NaN on single devices of 2560 fins and more at ff, so wider ones are split into parallel halves and eighths.} -200 -400 0 0 0.25 0.25 {}
T {The amplifier holds degen at VCTRL, so Rdeg carries VCTRL/Rdeg. NC copies that current into the fold, which sinks it from ISUM beside the band current.} -200 -450 0 0 0.25 0.25 {}
T {Above VCTRL 0.48 V at tt (about 0.42 V at ss) the sense pair leaves saturation and the copy runs high, so Kvi rises.} -200 -425 0 0 0.25 0.25 {}
