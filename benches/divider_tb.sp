divider testbench: phase_mux and div16 stepped by k = -3 to +2
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* DRIVERS
.subckt bench_inv a y vdd vss fins=2
N1 y a vdd vdd pmos_lvt nfin={fins} l=21n
N2 y a vss vss nmos_lvt nfin={fins} l=21n
.ends

* SUPPLIES
VSUP vdd 0 {vdd}
VMUX vdd_mux 0 {vdd}
VDIV vdd_div 0 {vdd}

* PHASES
VP0 p0_src 0 PULSE(0 {vdd} 100.0p 17p 17p 108.0p 250p)
RP0 p0_src p0 {300*rscale}
VP1 p1_src 0 PULSE(0 {vdd} 111.9p 17p 17p 108.0p 250p)
RP1 p1_src p1 {300*rscale}
VP2 p2_src 0 PULSE(0 {vdd} 123.8p 17p 17p 108.0p 250p)
RP2 p2_src p2 {300*rscale}
VP3 p3_src 0 PULSE(0 {vdd} 135.7p 17p 17p 108.0p 250p)
RP3 p3_src p3 {300*rscale}
VP4 p4_src 0 PULSE(0 {vdd} 147.6p 17p 17p 108.0p 250p)
RP4 p4_src p4 {300*rscale}
VP5 p5_src 0 PULSE(0 {vdd} 159.5p 17p 17p 108.0p 250p)
RP5 p5_src p5 {300*rscale}
VP6 p6_src 0 PULSE(0 {vdd} 171.4p 17p 17p 108.0p 250p)
RP6 p6_src p6 {300*rscale}
VP7 p7_src 0 PULSE(0 {vdd} 183.3p 17p 17p 108.0p 250p)
RP7 p7_src p7 {300*rscale}
VP8 p8_src 0 PULSE(0 {vdd} 195.2p 17p 17p 108.0p 250p)
RP8 p8_src p8 {300*rscale}
VP9 p9_src 0 PULSE(0 {vdd} 207.1p 17p 17p 108.0p 250p)
RP9 p9_src p9 {300*rscale}
VP10 p10_src 0 PULSE(0 {vdd} 219.0p 17p 17p 108.0p 250p)
RP10 p10_src p10 {300*rscale}
VP11 p11_src 0 PULSE(0 {vdd} 231.0p 17p 17p 108.0p 250p)
RP11 p11_src p11 {300*rscale}
VP12 p12_src 0 PULSE(0 {vdd} 242.9p 17p 17p 108.0p 250p)
RP12 p12_src p12 {300*rscale}
VP13 p13_src 0 PULSE(0 {vdd} 254.8p 17p 17p 108.0p 250p)
RP13 p13_src p13 {300*rscale}
VP14 p14_src 0 PULSE(0 {vdd} 266.7p 17p 17p 108.0p 250p)
RP14 p14_src p14 {300*rscale}
VP15 p15_src 0 PULSE(0 {vdd} 278.6p 17p 17p 108.0p 250p)
RP15 p15_src p15 {300*rscale}
VP16 p16_src 0 PULSE(0 {vdd} 290.5p 17p 17p 108.0p 250p)
RP16 p16_src p16 {300*rscale}
VP17 p17_src 0 PULSE(0 {vdd} 302.4p 17p 17p 108.0p 250p)
RP17 p17_src p17 {300*rscale}
VP18 p18_src 0 PULSE(0 {vdd} 314.3p 17p 17p 108.0p 250p)
RP18 p18_src p18 {300*rscale}
VP19 p19_src 0 PULSE(0 {vdd} 326.2p 17p 17p 108.0p 250p)
RP19 p19_src p19 {300*rscale}
VP20 p20_src 0 PULSE(0 {vdd} 338.1p 17p 17p 108.0p 250p)
RP20 p20_src p20 {300*rscale}

* SELECT AND CLEAR
* Each move lands 1 ns into its count, as the logic moves SEL just after the REF edge.
VSEL0 sel0_src 0 PWL(0 0 17250.0p {0*vdd} 17270.0p {1*vdd} 21250.0p {1*vdd} 21270.0p {0*vdd})
RSEL0 sel0_src sel0 {500*rscale}
CSEL0 sel0 0 {cwire}
VSEL1 sel1_src 0 PWL(0 0 9250.0p {0*vdd} 9270.0p {1*vdd} 13250.0p {1*vdd} 13270.0p {0*vdd} 17250.0p {0*vdd} 17270.0p {1*vdd} 21250.0p {1*vdd} 21270.0p {0*vdd} 25250.0p {0*vdd} 25270.0p {1*vdd})
RSEL1 sel1_src sel1 {500*rscale}
CSEL1 sel1 0 {cwire}
VSEL2 sel2_src 0 PWL(0 0 17250.0p {0*vdd} 17270.0p {1*vdd} 21250.0p {1*vdd} 21270.0p {0*vdd})
RSEL2 sel2_src sel2 {500*rscale}
CSEL2 sel2 0 {cwire}
VSEL3 sel3_src 0 PWL(0 0 17250.0p {0*vdd} 17270.0p {1*vdd} 21250.0p {1*vdd} 21270.0p {0*vdd})
RSEL3 sel3_src sel3 {500*rscale}
CSEL3 sel3 0 {cwire}
VSEL4 sel4_src 0 PWL(0 0 9250.0p {0*vdd} 9270.0p {1*vdd} 17250.0p {1*vdd} 17270.0p {0*vdd} 21250.0p {0*vdd} 21270.0p {1*vdd})
RSEL4 sel4_src sel4 {500*rscale}
CSEL4 sel4 0 {cwire}
VRST rstb_src 0 PWL(0 0 500p 0 520p {vdd})
RRST rstb_src rstb {500*rscale}
CRST rstb 0 {cwire}

* DIVIDER PATH
XMUX vdd_mux 0 p20 p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 sel4 sel3 sel2 sel1 sel0 strobe rstb ckmux phase_mux
XDIV vdd_div 0 ckmux fb strobe div16
* pfd and logic inputs on FB
XFB1 fb fb_pfd vdd 0 bench_inv fins=4
XFB2 fb fb_logic vdd 0 bench_inv fins=1

* START STATE
* The run starts from these values with uic, because the floating TSPC nodes leave the operating point singular at ff.
* FB edges are counted from 50 ps on, after the start-up settles.
.ic v(xdiv.half1)=0 v(xdiv.half2)=0 v(xdiv.half3)=0 v(xdiv.half4)=0
.ic v(xdiv.s3_slave)={vdd} v(xdiv.s3_master)={vdd} v(xdiv.s3_masterb)=0 v(xdiv.s3_ckb)={vdd}
.ic v(xdiv.s4_slave)={vdd} v(xdiv.s4_master)={vdd} v(xdiv.s4_masterb)=0 v(xdiv.s4_ckb)={vdd}

.tran 1p 32550.0p uic
.options method=trap

.control
run
let vh = v(vdd)[0] / 2
let tck = 250e-12
meas tran fb_first when v(fb)=$&vh rise=1 td=50p
let shown = fb_first * 1e9
echo "first_fb_rise_ns = $&shown"

* RATIO OF EVERY COUNT
let worst = 0
meas tran fb_a when v(fb)=$&vh rise=2 td=50p
meas tran fb_b when v(fb)=$&vh rise=3 td=50p
meas tran st when v(strobe)=$&vh rise=1 td=$&fb_a
let ratio = (fb_b - fb_a) / tck
let error = (ratio - (16 + (0) / 21)) * 21
let worst = max(worst, abs(error))
let sel_time = 5.2500e-09
let margin = (st - sel_time) * 1e9
meas tran t_load when v(xmux.load)=$&vh rise=1 td=$&st
let t_from = t_load - tck
meas tran t_old when v(p0)=$&vh rise=1 td=$&t_from
let opening = (t_load - t_old) * 1e12
echo "window_after_old_rise_ps_k_p0 = $&opening"
echo "ratio_k_p0 = $&ratio"
echo "strobe_after_sel_ns_k_p0 = $&margin"
meas tran fb_a when v(fb)=$&vh rise=3 td=50p
meas tran fb_b when v(fb)=$&vh rise=4 td=50p
meas tran st when v(strobe)=$&vh rise=1 td=$&fb_a
let ratio = (fb_b - fb_a) / tck
let error = (ratio - (16 + (-3) / 21)) * 21
let worst = max(worst, abs(error))
let sel_time = 9.2500e-09
let margin = (st - sel_time) * 1e9
meas tran t_load when v(xmux.load)=$&vh rise=1 td=$&st
let t_from = t_load - tck
meas tran t_old when v(p0)=$&vh rise=1 td=$&t_from
let opening = (t_load - t_old) * 1e12
echo "window_after_old_rise_ps_k_m3 = $&opening"
echo "ratio_k_m3 = $&ratio"
echo "strobe_after_sel_ns_k_m3 = $&margin"
meas tran fb_a when v(fb)=$&vh rise=4 td=50p
meas tran fb_b when v(fb)=$&vh rise=5 td=50p
meas tran st when v(strobe)=$&vh rise=1 td=$&fb_a
let ratio = (fb_b - fb_a) / tck
let error = (ratio - (16 + (-2) / 21)) * 21
let worst = max(worst, abs(error))
let sel_time = 1.3250e-08
let margin = (st - sel_time) * 1e9
meas tran t_load when v(xmux.load)=$&vh rise=1 td=$&st
let t_from = t_load - tck
meas tran t_old when v(p18)=$&vh rise=1 td=$&t_from
let opening = (t_load - t_old) * 1e12
echo "window_after_old_rise_ps_k_m2 = $&opening"
echo "ratio_k_m2 = $&ratio"
echo "strobe_after_sel_ns_k_m2 = $&margin"
meas tran fb_a when v(fb)=$&vh rise=5 td=50p
meas tran fb_b when v(fb)=$&vh rise=6 td=50p
meas tran st when v(strobe)=$&vh rise=1 td=$&fb_a
let ratio = (fb_b - fb_a) / tck
let error = (ratio - (16 + (-1) / 21)) * 21
let worst = max(worst, abs(error))
let sel_time = 1.7250e-08
let margin = (st - sel_time) * 1e9
meas tran t_load when v(xmux.load)=$&vh rise=1 td=$&st
let t_from = t_load - tck
meas tran t_old when v(p16)=$&vh rise=1 td=$&t_from
let opening = (t_load - t_old) * 1e12
echo "window_after_old_rise_ps_k_m1 = $&opening"
echo "ratio_k_m1 = $&ratio"
echo "strobe_after_sel_ns_k_m1 = $&margin"
meas tran fb_a when v(fb)=$&vh rise=6 td=50p
meas tran fb_b when v(fb)=$&vh rise=7 td=50p
meas tran st when v(strobe)=$&vh rise=1 td=$&fb_a
let ratio = (fb_b - fb_a) / tck
let error = (ratio - (16 + (1) / 21)) * 21
let worst = max(worst, abs(error))
let sel_time = 2.1250e-08
let margin = (st - sel_time) * 1e9
meas tran t_load when v(xmux.load)=$&vh rise=1 td=$&st
let t_from = t_load - tck
meas tran t_old when v(p15)=$&vh rise=1 td=$&t_from
let opening = (t_load - t_old) * 1e12
echo "window_after_old_rise_ps_k_p1 = $&opening"
echo "ratio_k_p1 = $&ratio"
echo "strobe_after_sel_ns_k_p1 = $&margin"
meas tran fb_a when v(fb)=$&vh rise=7 td=50p
meas tran fb_b when v(fb)=$&vh rise=8 td=50p
meas tran st when v(strobe)=$&vh rise=1 td=$&fb_a
let ratio = (fb_b - fb_a) / tck
let error = (ratio - (16 + (2) / 21)) * 21
let worst = max(worst, abs(error))
let sel_time = 2.5250e-08
let margin = (st - sel_time) * 1e9
meas tran t_load when v(xmux.load)=$&vh rise=1 td=$&st
let t_from = t_load - tck
meas tran t_old when v(p16)=$&vh rise=1 td=$&t_from
let opening = (t_load - t_old) * 1e12
echo "window_after_old_rise_ps_k_p2 = $&opening"
echo "ratio_k_p2 = $&ratio"
echo "strobe_after_sel_ns_k_p2 = $&margin"
echo "worst_ratio_error_lsb = $&worst"

* DELAY CKMUX TO FB
meas tran fb_last when v(fb)=$&vh rise=3 td=50p
let t_from = fb_last - tck
meas tran ck_last when v(ckmux)=$&vh rise=1 td=$&t_from
let delay_ck_fb = (fb_last - ck_last) * 1e12
echo "delay_ckmux_fb_ps = $&delay_ck_fb"

* POWER
meas tran i_mux avg i(VMUX) from=1n to=$&fb_b
meas tran i_div avg i(VDIV) from=1n to=$&fb_b
let p_mux = -i_mux * v(vdd)[0] * 1e6
let p_div = -i_div * v(vdd)[0] * 1e6
echo "power_mux_uw = $&p_mux"
echo "power_div_uw = $&p_div"
.endc
.end
