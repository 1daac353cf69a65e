* V-to-I, band DAC, ring with its buffers, phase mux and divider

.subckt clockgen vdd vss vctrl ibvi ibdac ibcal hold b5 b4 b3 b2 b1 b0 cal sel4 sel3 sel2 sel1 sel0 rstb clkout ckmux fb strobe

* OSCILLATOR
xvtoi vdd vss vctrl ibvi isum vring vtoi
xdac vss b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac
xosc vdd vss vring hold p20 p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clkout oscillator

* FRACTIONAL DIVIDER
xmux vdd vss p20 p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ sel4 sel3 sel2 sel1 sel0 strobe rstb ckmux phase_mux
xdiv vdd vss ckmux fb strobe div16

* WIRE LOAD
cw_isum isum vss {cwire}
cw_vring vring vss {cwire}
cw_ckmux ckmux vss {cwire}
cw_strobe strobe vss {cwire}
cw_fb fb vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_p4 p4 vss {cwire}
cw_p5 p5 vss {cwire}
cw_p6 p6 vss {cwire}
cw_p7 p7 vss {cwire}
cw_p8 p8 vss {cwire}
cw_p9 p9 vss {cwire}
cw_p10 p10 vss {cwire}
cw_p11 p11 vss {cwire}
cw_p12 p12 vss {cwire}
cw_p13 p13 vss {cwire}
cw_p14 p14 vss {cwire}
cw_p15 p15 vss {cwire}
cw_p16 p16 vss {cwire}
cw_p17 p17 vss {cwire}
cw_p18 p18 vss {cwire}
cw_p19 p19 vss {cwire}
cw_p20 p20 vss {cwire}
.ends clockgen
