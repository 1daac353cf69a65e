phase_mux testbench: steps, every code, clear and power
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* DRIVERS
.subckt bench_inv a y vdd vss fins=2
N1 y a vdd vdd pmos_lvt nfin={fins} l=21n
N2 y a vss vss nmos_lvt nfin={fins} l=21n
.ends
.subckt bench_buf a y vdd vss
X1 a mid vdd vss bench_inv fins=2
X2 mid y vdd vss bench_inv fins=2
.ends

* SUPPLIES
VSUP vdd 0 {vdd}
VMUX vdd_mux 0 {vdd}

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

* SELECT, STROBE AND CLEAR
VSEL0 sel0_src 0 PWL(0 0 3100.0p {0*vdd} 3120.0p {1*vdd} 6850.0p {1*vdd} 6870.0p {0*vdd} 10600.0p {0*vdd} 10620.0p {1*vdd} 14350.0p {1*vdd} 14370.0p {0*vdd} 18100.0p {0*vdd} 18120.0p {1*vdd} 21850.0p {1*vdd} 21870.0p {0*vdd} 25600.0p {0*vdd} 25620.0p {1*vdd} 26850.0p {1*vdd} 26870.0p {0*vdd} 33100.0p {0*vdd} 33120.0p {1*vdd} 35600.0p {1*vdd} 35620.0p {0*vdd} 43100.0p {0*vdd} 43120.0p {1*vdd} 44350.0p {1*vdd} 44370.0p {0*vdd} 45600.0p {0*vdd} 45620.0p {1*vdd} 46850.0p {1*vdd} 46870.0p {0*vdd} 48100.0p {0*vdd} 48120.0p {1*vdd} 49350.0p {1*vdd} 49370.0p {0*vdd} 50600.0p {0*vdd} 50620.0p {1*vdd} 51850.0p {1*vdd} 51870.0p {0*vdd} 53100.0p {0*vdd} 53120.0p {1*vdd} 54350.0p {1*vdd} 54370.0p {0*vdd} 55600.0p {0*vdd} 55620.0p {1*vdd})
RSEL0 sel0_src sel0 {500*rscale}
CSEL0 sel0 0 {cwire}
VSEL1 sel1_src 0 PWL(0 0 1850.0p {0*vdd} 1870.0p {1*vdd} 3100.0p {1*vdd} 3120.0p {0*vdd} 4350.0p {0*vdd} 4370.0p {1*vdd} 5600.0p {1*vdd} 5620.0p {0*vdd} 8100.0p {0*vdd} 8120.0p {1*vdd} 9350.0p {1*vdd} 9370.0p {0*vdd} 10600.0p {0*vdd} 10620.0p {1*vdd} 11850.0p {1*vdd} 11870.0p {0*vdd} 13100.0p {0*vdd} 13120.0p {1*vdd} 15600.0p {1*vdd} 15620.0p {0*vdd} 16850.0p {0*vdd} 16870.0p {1*vdd} 18100.0p {1*vdd} 18120.0p {0*vdd} 19350.0p {0*vdd} 19370.0p {1*vdd} 20600.0p {1*vdd} 20620.0p {0*vdd} 23100.0p {0*vdd} 23120.0p {1*vdd} 24350.0p {1*vdd} 24370.0p {0*vdd} 25600.0p {0*vdd} 25620.0p {1*vdd} 26850.0p {1*vdd} 26870.0p {0*vdd} 28100.0p {0*vdd} 28120.0p {1*vdd} 29350.0p {1*vdd} 29370.0p {0*vdd} 31850.0p {0*vdd} 31870.0p {1*vdd} 34350.0p {1*vdd} 34370.0p {0*vdd} 35600.0p {0*vdd} 35620.0p {1*vdd} 36850.0p {1*vdd} 36870.0p {0*vdd} 38100.0p {0*vdd} 38120.0p {1*vdd} 39350.0p {1*vdd} 39370.0p {0*vdd} 40600.0p {0*vdd} 40620.0p {1*vdd} 41850.0p {1*vdd} 41870.0p {0*vdd} 44350.0p {0*vdd} 44370.0p {1*vdd} 46850.0p {1*vdd} 46870.0p {0*vdd} 49350.0p {0*vdd} 49370.0p {1*vdd} 51850.0p {1*vdd} 51870.0p {0*vdd} 54350.0p {0*vdd} 54370.0p {1*vdd})
RSEL1 sel1_src sel1 {500*rscale}
CSEL1 sel1 0 {cwire}
VSEL2 sel2_src 0 PWL(0 0 5600.0p {0*vdd} 5620.0p {1*vdd} 9350.0p {1*vdd} 9370.0p {0*vdd} 10600.0p {0*vdd} 10620.0p {1*vdd} 11850.0p {1*vdd} 11870.0p {0*vdd} 15600.0p {0*vdd} 15620.0p {1*vdd} 20600.0p {1*vdd} 20620.0p {0*vdd} 24350.0p {0*vdd} 24370.0p {1*vdd} 25600.0p {1*vdd} 25620.0p {0*vdd} 29350.0p {0*vdd} 29370.0p {1*vdd} 30600.0p {1*vdd} 30620.0p {0*vdd} 33100.0p {0*vdd} 33120.0p {1*vdd} 36850.0p {1*vdd} 36870.0p {0*vdd} 38100.0p {0*vdd} 38120.0p {1*vdd} 39350.0p {1*vdd} 39370.0p {0*vdd} 41850.0p {0*vdd} 41870.0p {1*vdd} 46850.0p {1*vdd} 46870.0p {0*vdd} 51850.0p {0*vdd} 51870.0p {1*vdd})
RSEL2 sel2_src sel2 {500*rscale}
CSEL2 sel2 0 {cwire}
VSEL3 sel3_src 0 PWL(0 0 9350.0p {0*vdd} 9370.0p {1*vdd} 10600.0p {1*vdd} 10620.0p {0*vdd} 11850.0p {0*vdd} 11870.0p {1*vdd} 20600.0p {1*vdd} 20620.0p {0*vdd} 33100.0p {0*vdd} 33120.0p {1*vdd} 36850.0p {1*vdd} 36870.0p {0*vdd} 38100.0p {0*vdd} 38120.0p {1*vdd} 39350.0p {1*vdd} 39370.0p {0*vdd} 46850.0p {0*vdd} 46870.0p {1*vdd} 56850.0p {1*vdd} 56870.0p {0*vdd})
RSEL3 sel3_src sel3 {500*rscale}
CSEL3 sel3 0 {cwire}
VSEL4 sel4_src 0 PWL(0 0 20600.0p {0*vdd} 20620.0p {1*vdd} 26850.0p {1*vdd} 26870.0p {0*vdd} 28100.0p {0*vdd} 28120.0p {1*vdd} 30600.0p {1*vdd} 30620.0p {0*vdd} 31850.0p {0*vdd} 31870.0p {1*vdd} 33100.0p {1*vdd} 33120.0p {0*vdd} 36850.0p {0*vdd} 36870.0p {1*vdd} 38100.0p {1*vdd} 38120.0p {0*vdd} 39350.0p {0*vdd} 39370.0p {1*vdd} 56850.0p {1*vdd} 56870.0p {0*vdd})
RSEL4 sel4_src sel4 {500*rscale}
CSEL4 sel4 0 {cwire}
VST strobe_src 0 PULSE(0 {vdd} 1200.0p 17p 17p 483p 1250.0p)
XST strobe_src strobe vdd 0 bench_buf
VRST rstb_src 0 PWL(0 0 600p 0 620p {vdd} 58250.0p {vdd} 58270.0p 0 59650.0p 0 59670.0p {vdd})
XRST rstb_src rstb vdd 0 bench_buf

* DEVICE UNDER TEST AND ITS LOAD
XDUT vdd_mux 0 p20 p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 sel4 sel3 sel2 sel1 sel0 strobe rstb ckmux phase_mux
* first div16 stage as a gate load
XLOAD ckmux ckmux_load vdd 0 bench_inv fins=4

.tran 1p 60650.0p
.options method=trap

.control
run
let vh = v(vdd)[0] / 2
let tck = 250e-12

* PULSES AND PERIODS OVER EVERY STEP
let t_begin = 1.5000e-09
let t_end = 5.7450e-08
let n_last = 227
let edges = vector(n_last + 1)
let falls = vector(n_last + 1)
let count = 0
let n = 1
while n <= n_last
  meas tran t_r when v(ckmux)=$&vh rise=$&n
  meas tran t_f when v(ckmux)=$&vh fall=$&n
  if t_r > t_begin
    let edges[count] = t_r
    let falls[count] = t_f
    let count = count + 1
  end
  let n = n + 1
end
let high_min = 1
let low_min = 1
let period_min = 1
let period_max = 0
let bad_periods = 0
let i = 0
while i < count - 2
  let high = falls[i] - edges[i]
  if high < 0
    let high = falls[i + 1] - edges[i]
  end
  let per = edges[i + 1] - edges[i]
  let low = per - high
  let high_min = min(high_min, high)
  let low_min = min(low_min, low)
  let period_min = min(period_min, per)
  let period_max = max(period_max, per)
  let steps = (per - tck) / (tck / 21)
  if (steps < -3.5) | (steps > 2.5)
    let bad_periods = bad_periods + 1
  end
  let i = i + 1
end
let narrowest = min(high_min, low_min)
let high_min = high_min * 1e12
let low_min = low_min * 1e12
let narrowest = narrowest * 1e12
let period_min = period_min * 1e12
let period_max = period_max * 1e12
echo "ckmux_edges_checked = $&count"
echo "narrowest_high_ps = $&high_min"
echo "narrowest_low_ps = $&low_min"
echo "narrowest_pulse_ps = $&narrowest"
echo "period_min_ps = $&period_min"
echo "period_max_ps = $&period_max"
echo "periods_out_of_range = $&bad_periods"

* PHASE OF CKMUX AGAINST THE SELECTED INPUT
let delays = vector(32)
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.2500e-09
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[0] = t_ck - t_in
let shown = delays[0] * 1e12
echo "delay_code_00_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=3.5000e-09
let t_from = t_ck - tck
meas tran t_in when v(p2)=$&vh rise=1 td=$&t_from
let delays[2] = t_ck - t_in
let shown = delays[2] * 1e12
echo "delay_code_02_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=4.7500e-09
let t_from = t_ck - tck
meas tran t_in when v(p1)=$&vh rise=1 td=$&t_from
let delays[1] = t_ck - t_in
let shown = delays[1] * 1e12
echo "delay_code_01_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=6.0000e-09
let t_from = t_ck - tck
meas tran t_in when v(p3)=$&vh rise=1 td=$&t_from
let delays[3] = t_ck - t_in
let shown = delays[3] * 1e12
echo "delay_code_03_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=7.2500e-09
let t_from = t_ck - tck
meas tran t_in when v(p5)=$&vh rise=1 td=$&t_from
let delays[5] = t_ck - t_in
let shown = delays[5] * 1e12
echo "delay_code_05_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=8.5000e-09
let t_from = t_ck - tck
meas tran t_in when v(p4)=$&vh rise=1 td=$&t_from
let delays[4] = t_ck - t_in
let shown = delays[4] * 1e12
echo "delay_code_04_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=9.7500e-09
let t_from = t_ck - tck
meas tran t_in when v(p6)=$&vh rise=1 td=$&t_from
let delays[6] = t_ck - t_in
let shown = delays[6] * 1e12
echo "delay_code_06_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.1000e-08
let t_from = t_ck - tck
meas tran t_in when v(p8)=$&vh rise=1 td=$&t_from
let delays[8] = t_ck - t_in
let shown = delays[8] * 1e12
echo "delay_code_08_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.2250e-08
let t_from = t_ck - tck
meas tran t_in when v(p7)=$&vh rise=1 td=$&t_from
let delays[7] = t_ck - t_in
let shown = delays[7] * 1e12
echo "delay_code_07_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.3500e-08
let t_from = t_ck - tck
meas tran t_in when v(p9)=$&vh rise=1 td=$&t_from
let delays[9] = t_ck - t_in
let shown = delays[9] * 1e12
echo "delay_code_09_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.4750e-08
let t_from = t_ck - tck
meas tran t_in when v(p11)=$&vh rise=1 td=$&t_from
let delays[11] = t_ck - t_in
let shown = delays[11] * 1e12
echo "delay_code_11_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.6000e-08
let t_from = t_ck - tck
meas tran t_in when v(p10)=$&vh rise=1 td=$&t_from
let delays[10] = t_ck - t_in
let shown = delays[10] * 1e12
echo "delay_code_10_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.7250e-08
let t_from = t_ck - tck
meas tran t_in when v(p12)=$&vh rise=1 td=$&t_from
let delays[12] = t_ck - t_in
let shown = delays[12] * 1e12
echo "delay_code_12_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.8500e-08
let t_from = t_ck - tck
meas tran t_in when v(p14)=$&vh rise=1 td=$&t_from
let delays[14] = t_ck - t_in
let shown = delays[14] * 1e12
echo "delay_code_14_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=1.9750e-08
let t_from = t_ck - tck
meas tran t_in when v(p13)=$&vh rise=1 td=$&t_from
let delays[13] = t_ck - t_in
let shown = delays[13] * 1e12
echo "delay_code_13_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.1000e-08
let t_from = t_ck - tck
meas tran t_in when v(p15)=$&vh rise=1 td=$&t_from
let delays[15] = t_ck - t_in
let shown = delays[15] * 1e12
echo "delay_code_15_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.2250e-08
let t_from = t_ck - tck
meas tran t_in when v(p17)=$&vh rise=1 td=$&t_from
let delays[17] = t_ck - t_in
let shown = delays[17] * 1e12
echo "delay_code_17_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.3500e-08
let t_from = t_ck - tck
meas tran t_in when v(p16)=$&vh rise=1 td=$&t_from
let delays[16] = t_ck - t_in
let shown = delays[16] * 1e12
echo "delay_code_16_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.4750e-08
let t_from = t_ck - tck
meas tran t_in when v(p18)=$&vh rise=1 td=$&t_from
let delays[18] = t_ck - t_in
let shown = delays[18] * 1e12
echo "delay_code_18_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.6000e-08
let t_from = t_ck - tck
meas tran t_in when v(p20)=$&vh rise=1 td=$&t_from
let delays[20] = t_ck - t_in
let shown = delays[20] * 1e12
echo "delay_code_20_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=2.7250e-08
let t_from = t_ck - tck
meas tran t_in when v(p19)=$&vh rise=1 td=$&t_from
let delays[19] = t_ck - t_in
let shown = delays[19] * 1e12
echo "delay_code_19_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=4.4750e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[21] = t_ck - t_in
let shown = delays[21] * 1e12
echo "delay_code_21_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=4.6000e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[22] = t_ck - t_in
let shown = delays[22] * 1e12
echo "delay_code_22_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=4.7250e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[23] = t_ck - t_in
let shown = delays[23] * 1e12
echo "delay_code_23_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=4.8500e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[24] = t_ck - t_in
let shown = delays[24] * 1e12
echo "delay_code_24_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=4.9750e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[25] = t_ck - t_in
let shown = delays[25] * 1e12
echo "delay_code_25_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.1000e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[26] = t_ck - t_in
let shown = delays[26] * 1e12
echo "delay_code_26_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.2250e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[27] = t_ck - t_in
let shown = delays[27] * 1e12
echo "delay_code_27_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.3500e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[28] = t_ck - t_in
let shown = delays[28] * 1e12
echo "delay_code_28_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.4750e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[29] = t_ck - t_in
let shown = delays[29] * 1e12
echo "delay_code_29_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.6000e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[30] = t_ck - t_in
let shown = delays[30] * 1e12
echo "delay_code_30_ps = $&shown"
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.7250e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let delays[31] = t_ck - t_in
let shown = delays[31] * 1e12
echo "delay_code_31_ps = $&shown"
let delays = delays * 1e12
let d_live = delays[0,20]
let d_mean = mean(d_live)
let d_spread = maximum(d_live) - minimum(d_live)
let d_illegal = delays[21,31]
let illegal_error = maximum(abs(d_illegal - delays[0]))
echo "mux_delay_mean_ps = $&d_mean"
echo "mux_delay_spread_ps = $&d_spread"
echo "codes_21_31_error_ps = $&illegal_error"

* CLEAR WITH CODE 7 HELD
meas tran t_ck when v(ckmux)=$&vh rise=1 td=5.9300e-08
let t_from = t_ck - tck
meas tran t_in when v(p0)=$&vh rise=1 td=$&t_from
let clear_delay = (t_ck - t_in) * 1e12
echo "delay_under_clear_ps = $&clear_delay"

* POWER
meas tran i_mux avg i(VMUX) from=1.5000e-09 to=5.7450e-08
let power = -i_mux * v(vdd)[0] * 1e6
echo "power_uw = $&power"
.endc
.end
