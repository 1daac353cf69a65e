* Oscillator tuning with bias, vtoi and band_dac: f against VCTRL and band code
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice
.include ../spice/oscillator.sp

* SEGMENT SCHEDULE
* The first run visits codes 0, 16, 32, 48 and 63. The second run works on the band nearest 4 GHz found in the first.
.param c0=0 c1=0 c2=16 c3=32 c4=48 c5=63 c6=63 c7=0 c8=0
.param v0=0.2 v1=0.35 v2=0.35 v3=0.35 v4=0.35 v5=0.35 v6=0.5 v7=0.5 v8=0.5
.param k0=0 k1=0 k2=0 k3=0 k4=0 k5=0 k6=0 k7=0 k8=0
.param tstop=42.0n

* SUPPLY
VDD vdd 0 {vdd}

* START PULSE
* HOLD rises just after the operating point, because the held ring fed from VRING has no operating point that ngspice finds.
VHOLD hold_source 0 pwl(0 0 0.02n {vdd} 0.4n {vdd} 0.42n 0)
RHOLD hold_source hold 500

* BAND CODE AND CALIBRATION
VB5 b5_source 0 pwl(0 {vdd*(floor(c0/32)-2*floor(c0/64))} 5.98n {vdd*(floor(c0/32)-2*floor(c0/64))} 6.00n {vdd*(floor(c1/32)-2*floor(c1/64))} 10.48n {vdd*(floor(c1/32)-2*floor(c1/64))} 10.50n {vdd*(floor(c2/32)-2*floor(c2/64))} 14.98n {vdd*(floor(c2/32)-2*floor(c2/64))} 15.00n {vdd*(floor(c3/32)-2*floor(c3/64))} 19.48n {vdd*(floor(c3/32)-2*floor(c3/64))} 19.50n {vdd*(floor(c4/32)-2*floor(c4/64))} 23.98n {vdd*(floor(c4/32)-2*floor(c4/64))} 24.00n {vdd*(floor(c5/32)-2*floor(c5/64))} 28.48n {vdd*(floor(c5/32)-2*floor(c5/64))} 28.50n {vdd*(floor(c6/32)-2*floor(c6/64))} 32.98n {vdd*(floor(c6/32)-2*floor(c6/64))} 33.00n {vdd*(floor(c7/32)-2*floor(c7/64))} 37.48n {vdd*(floor(c7/32)-2*floor(c7/64))} 37.50n {vdd*(floor(c8/32)-2*floor(c8/64))})
RB5 b5_source b5 1k
VB4 b4_source 0 pwl(0 {vdd*(floor(c0/16)-2*floor(c0/32))} 5.98n {vdd*(floor(c0/16)-2*floor(c0/32))} 6.00n {vdd*(floor(c1/16)-2*floor(c1/32))} 10.48n {vdd*(floor(c1/16)-2*floor(c1/32))} 10.50n {vdd*(floor(c2/16)-2*floor(c2/32))} 14.98n {vdd*(floor(c2/16)-2*floor(c2/32))} 15.00n {vdd*(floor(c3/16)-2*floor(c3/32))} 19.48n {vdd*(floor(c3/16)-2*floor(c3/32))} 19.50n {vdd*(floor(c4/16)-2*floor(c4/32))} 23.98n {vdd*(floor(c4/16)-2*floor(c4/32))} 24.00n {vdd*(floor(c5/16)-2*floor(c5/32))} 28.48n {vdd*(floor(c5/16)-2*floor(c5/32))} 28.50n {vdd*(floor(c6/16)-2*floor(c6/32))} 32.98n {vdd*(floor(c6/16)-2*floor(c6/32))} 33.00n {vdd*(floor(c7/16)-2*floor(c7/32))} 37.48n {vdd*(floor(c7/16)-2*floor(c7/32))} 37.50n {vdd*(floor(c8/16)-2*floor(c8/32))})
RB4 b4_source b4 1k
VB3 b3_source 0 pwl(0 {vdd*(floor(c0/8)-2*floor(c0/16))} 5.98n {vdd*(floor(c0/8)-2*floor(c0/16))} 6.00n {vdd*(floor(c1/8)-2*floor(c1/16))} 10.48n {vdd*(floor(c1/8)-2*floor(c1/16))} 10.50n {vdd*(floor(c2/8)-2*floor(c2/16))} 14.98n {vdd*(floor(c2/8)-2*floor(c2/16))} 15.00n {vdd*(floor(c3/8)-2*floor(c3/16))} 19.48n {vdd*(floor(c3/8)-2*floor(c3/16))} 19.50n {vdd*(floor(c4/8)-2*floor(c4/16))} 23.98n {vdd*(floor(c4/8)-2*floor(c4/16))} 24.00n {vdd*(floor(c5/8)-2*floor(c5/16))} 28.48n {vdd*(floor(c5/8)-2*floor(c5/16))} 28.50n {vdd*(floor(c6/8)-2*floor(c6/16))} 32.98n {vdd*(floor(c6/8)-2*floor(c6/16))} 33.00n {vdd*(floor(c7/8)-2*floor(c7/16))} 37.48n {vdd*(floor(c7/8)-2*floor(c7/16))} 37.50n {vdd*(floor(c8/8)-2*floor(c8/16))})
RB3 b3_source b3 1k
VB2 b2_source 0 pwl(0 {vdd*(floor(c0/4)-2*floor(c0/8))} 5.98n {vdd*(floor(c0/4)-2*floor(c0/8))} 6.00n {vdd*(floor(c1/4)-2*floor(c1/8))} 10.48n {vdd*(floor(c1/4)-2*floor(c1/8))} 10.50n {vdd*(floor(c2/4)-2*floor(c2/8))} 14.98n {vdd*(floor(c2/4)-2*floor(c2/8))} 15.00n {vdd*(floor(c3/4)-2*floor(c3/8))} 19.48n {vdd*(floor(c3/4)-2*floor(c3/8))} 19.50n {vdd*(floor(c4/4)-2*floor(c4/8))} 23.98n {vdd*(floor(c4/4)-2*floor(c4/8))} 24.00n {vdd*(floor(c5/4)-2*floor(c5/8))} 28.48n {vdd*(floor(c5/4)-2*floor(c5/8))} 28.50n {vdd*(floor(c6/4)-2*floor(c6/8))} 32.98n {vdd*(floor(c6/4)-2*floor(c6/8))} 33.00n {vdd*(floor(c7/4)-2*floor(c7/8))} 37.48n {vdd*(floor(c7/4)-2*floor(c7/8))} 37.50n {vdd*(floor(c8/4)-2*floor(c8/8))})
RB2 b2_source b2 1k
VB1 b1_source 0 pwl(0 {vdd*(floor(c0/2)-2*floor(c0/4))} 5.98n {vdd*(floor(c0/2)-2*floor(c0/4))} 6.00n {vdd*(floor(c1/2)-2*floor(c1/4))} 10.48n {vdd*(floor(c1/2)-2*floor(c1/4))} 10.50n {vdd*(floor(c2/2)-2*floor(c2/4))} 14.98n {vdd*(floor(c2/2)-2*floor(c2/4))} 15.00n {vdd*(floor(c3/2)-2*floor(c3/4))} 19.48n {vdd*(floor(c3/2)-2*floor(c3/4))} 19.50n {vdd*(floor(c4/2)-2*floor(c4/4))} 23.98n {vdd*(floor(c4/2)-2*floor(c4/4))} 24.00n {vdd*(floor(c5/2)-2*floor(c5/4))} 28.48n {vdd*(floor(c5/2)-2*floor(c5/4))} 28.50n {vdd*(floor(c6/2)-2*floor(c6/4))} 32.98n {vdd*(floor(c6/2)-2*floor(c6/4))} 33.00n {vdd*(floor(c7/2)-2*floor(c7/4))} 37.48n {vdd*(floor(c7/2)-2*floor(c7/4))} 37.50n {vdd*(floor(c8/2)-2*floor(c8/4))})
RB1 b1_source b1 1k
VB0 b0_source 0 pwl(0 {vdd*(floor(c0/1)-2*floor(c0/2))} 5.98n {vdd*(floor(c0/1)-2*floor(c0/2))} 6.00n {vdd*(floor(c1/1)-2*floor(c1/2))} 10.48n {vdd*(floor(c1/1)-2*floor(c1/2))} 10.50n {vdd*(floor(c2/1)-2*floor(c2/2))} 14.98n {vdd*(floor(c2/1)-2*floor(c2/2))} 15.00n {vdd*(floor(c3/1)-2*floor(c3/2))} 19.48n {vdd*(floor(c3/1)-2*floor(c3/2))} 19.50n {vdd*(floor(c4/1)-2*floor(c4/2))} 23.98n {vdd*(floor(c4/1)-2*floor(c4/2))} 24.00n {vdd*(floor(c5/1)-2*floor(c5/2))} 28.48n {vdd*(floor(c5/1)-2*floor(c5/2))} 28.50n {vdd*(floor(c6/1)-2*floor(c6/2))} 32.98n {vdd*(floor(c6/1)-2*floor(c6/2))} 33.00n {vdd*(floor(c7/1)-2*floor(c7/2))} 37.48n {vdd*(floor(c7/1)-2*floor(c7/2))} 37.50n {vdd*(floor(c8/1)-2*floor(c8/2))})
RB0 b0_source b0 1k
VCAL cal_source 0 pwl(0 {vdd*k0} 5.98n {vdd*k0} 6.00n {vdd*k1} 10.48n {vdd*k1} 10.50n {vdd*k2} 14.98n {vdd*k2} 15.00n {vdd*k3} 19.48n {vdd*k3} 19.50n {vdd*k4} 23.98n {vdd*k4} 24.00n {vdd*k5} 28.48n {vdd*k5} 28.50n {vdd*k6} 32.98n {vdd*k6} 33.00n {vdd*k7} 37.48n {vdd*k7} 37.50n {vdd*k8})
RCAL cal_source cal 1k
VPD pd_source 0 0
RPD pd_source pd 1k

* CONTROL VOLTAGE
VC vctrl_source 0 pwl(0 {v0} 5.98n {v0} 6.00n {v1} 10.48n {v1} 10.50n {v2} 14.98n {v2} 15.00n {v3} 19.48n {v3} 19.50n {v4} 23.98n {v4} 24.00n {v5} 28.48n {v5} 28.50n {v6} 32.98n {v6} 33.00n {v7} 37.48n {v7} 37.50n {v8})
RC vctrl_source vctrl 10k
CC vctrl 0 {cwire}

XB vdd 0 pd ibcp ibdac ibcal ibvi vmid bias
XV vdd 0 vctrl ibvi isum vring_feed vtoi
VSR vring_feed vring 0
XD 0 b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac
XOSC vdd 0 vring hold p20 p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clkout oscillator

* LOADS
* Each tap drives a 2-fin inverter in place of its mux input, and CLKOUT its 20 fF.
CCLK clkout 0 20f
NCP ibcp ibcp vdd vdd pmos_slvt nfin=4 l=42n
CMID vmid 0 {20p*cscale}
NMP0 q0 p0 vdd vdd pmos_slvt nfin=2 l=21n
NMN0 q0 p0 0 0 nmos_slvt nfin=2 l=21n
CQ0 q0 0 {cwire}
NMP1 q1 p1 vdd vdd pmos_slvt nfin=2 l=21n
NMN1 q1 p1 0 0 nmos_slvt nfin=2 l=21n
CQ1 q1 0 {cwire}
NMP2 q2 p2 vdd vdd pmos_slvt nfin=2 l=21n
NMN2 q2 p2 0 0 nmos_slvt nfin=2 l=21n
CQ2 q2 0 {cwire}
NMP3 q3 p3 vdd vdd pmos_slvt nfin=2 l=21n
NMN3 q3 p3 0 0 nmos_slvt nfin=2 l=21n
CQ3 q3 0 {cwire}
NMP4 q4 p4 vdd vdd pmos_slvt nfin=2 l=21n
NMN4 q4 p4 0 0 nmos_slvt nfin=2 l=21n
CQ4 q4 0 {cwire}
NMP5 q5 p5 vdd vdd pmos_slvt nfin=2 l=21n
NMN5 q5 p5 0 0 nmos_slvt nfin=2 l=21n
CQ5 q5 0 {cwire}
NMP6 q6 p6 vdd vdd pmos_slvt nfin=2 l=21n
NMN6 q6 p6 0 0 nmos_slvt nfin=2 l=21n
CQ6 q6 0 {cwire}
NMP7 q7 p7 vdd vdd pmos_slvt nfin=2 l=21n
NMN7 q7 p7 0 0 nmos_slvt nfin=2 l=21n
CQ7 q7 0 {cwire}
NMP8 q8 p8 vdd vdd pmos_slvt nfin=2 l=21n
NMN8 q8 p8 0 0 nmos_slvt nfin=2 l=21n
CQ8 q8 0 {cwire}
NMP9 q9 p9 vdd vdd pmos_slvt nfin=2 l=21n
NMN9 q9 p9 0 0 nmos_slvt nfin=2 l=21n
CQ9 q9 0 {cwire}
NMP10 q10 p10 vdd vdd pmos_slvt nfin=2 l=21n
NMN10 q10 p10 0 0 nmos_slvt nfin=2 l=21n
CQ10 q10 0 {cwire}
NMP11 q11 p11 vdd vdd pmos_slvt nfin=2 l=21n
NMN11 q11 p11 0 0 nmos_slvt nfin=2 l=21n
CQ11 q11 0 {cwire}
NMP12 q12 p12 vdd vdd pmos_slvt nfin=2 l=21n
NMN12 q12 p12 0 0 nmos_slvt nfin=2 l=21n
CQ12 q12 0 {cwire}
NMP13 q13 p13 vdd vdd pmos_slvt nfin=2 l=21n
NMN13 q13 p13 0 0 nmos_slvt nfin=2 l=21n
CQ13 q13 0 {cwire}
NMP14 q14 p14 vdd vdd pmos_slvt nfin=2 l=21n
NMN14 q14 p14 0 0 nmos_slvt nfin=2 l=21n
CQ14 q14 0 {cwire}
NMP15 q15 p15 vdd vdd pmos_slvt nfin=2 l=21n
NMN15 q15 p15 0 0 nmos_slvt nfin=2 l=21n
CQ15 q15 0 {cwire}
NMP16 q16 p16 vdd vdd pmos_slvt nfin=2 l=21n
NMN16 q16 p16 0 0 nmos_slvt nfin=2 l=21n
CQ16 q16 0 {cwire}
NMP17 q17 p17 vdd vdd pmos_slvt nfin=2 l=21n
NMN17 q17 p17 0 0 nmos_slvt nfin=2 l=21n
CQ17 q17 0 {cwire}
NMP18 q18 p18 vdd vdd pmos_slvt nfin=2 l=21n
NMN18 q18 p18 0 0 nmos_slvt nfin=2 l=21n
CQ18 q18 0 {cwire}
NMP19 q19 p19 vdd vdd pmos_slvt nfin=2 l=21n
NMN19 q19 p19 0 0 nmos_slvt nfin=2 l=21n
CQ19 q19 0 {cwire}
NMP20 q20 p20 vdd vdd pmos_slvt nfin=2 l=21n
NMN20 q20 p20 0 0 nmos_slvt nfin=2 l=21n
CQ20 q20 0 {cwire}

.tran 1p {tstop} 0 1p

.control
let freq1 = vector(8)
let vring1 = vector(8)
let freq2 = vector(9)
let vring2 = vector(9)
let iring1 = vector(8)
let iring2 = vector(9)
let tap1 = vector(8)
let tap2 = vector(9)
let vsup = 0
let vh = 0
let code4 = 32
let below = 31
let above = 33

* FIRST RUN
run
let vsup[0] = v(vdd)[0]
let vh[0] = vsup/2
let s = 0
while s < 8
  let td = (1.5 + 4.5*s + 2.5)*1e-9
  meas tran ta when v(p0)=$&vh rise=1 td=$&td
  meas tran tb when v(p0)=$&vh rise=5 td=$&td
  meas tran va avg v(vring) from=$&ta to=$&tb
  meas tran ia avg i(vsr) from=$&ta to=$&tb
  meas tran t1 when v(p1)=$&vh rise=1 td=$&ta
  let freq1[s] = 4/(tb - ta)
  let vring1[s] = va
  let iring1[s] = ia
  let tap1[s] = (t1 - ta)*freq1[s]*21
  let s = s + 1
end

* BAND NEAREST 4 GHZ
* Codes 0, 16, 32, 48 and 63 at 0.35 V sit in segments 1 to 5, and the 4 GHz crossing is interpolated between them.
let coarse = vector(5)
let coarse[0] = 0
let coarse[1] = 16
let coarse[2] = 32
let coarse[3] = 48
let coarse[4] = 63
if freq1[1] > 4e9
  let code4[0] = 1
end
if freq1[5] < 4e9
  let code4[0] = 62
end
let n = 1
while n < 5
  if freq1[n] <= 4e9
    if freq1[n+1] > 4e9
      let code4[0] = floor(coarse[n-1] + (4e9 - freq1[n])/(freq1[n+1] - freq1[n])*(coarse[n] - coarse[n-1]) + 0.5)
    end
  end
  let n = n + 1
end
if code4 > 62
  let code4[0] = 62
end
if code4 < 1
  let code4[0] = 1
end
let below[0] = code4 - 1
let above[0] = code4 + 1

* SECOND RUN
alterparam c0=$&code4
alterparam c1=$&code4
alterparam c2=$&code4
alterparam c3=$&code4
alterparam c4=$&code4
alterparam c5=$&code4
alterparam c6=$&below
alterparam c7=$&above
alterparam c8=$&code4
alterparam v0=0.2
alterparam v1=0.275
alterparam v2=0.35
alterparam v3=0.425
alterparam v4=0.5
alterparam v5=0.35
alterparam v6=0.35
alterparam v7=0.35
alterparam v8=0.35
alterparam k8=1
reset
run
let s = 0
while s < 9
  let td = (1.5 + 4.5*s + 2.5)*1e-9
  meas tran ta when v(p0)=$&vh rise=1 td=$&td
  meas tran tb when v(p0)=$&vh rise=5 td=$&td
  meas tran va avg v(vring) from=$&ta to=$&tb
  meas tran ia avg i(vsr) from=$&ta to=$&tb
  meas tran t1 when v(p1)=$&vh rise=1 td=$&ta
  let freq2[s] = 4/(tb - ta)
  let vring2[s] = va
  let iring2[s] = ia
  let tap2[s] = (t1 - ta)*freq2[s]*21
  let s = s + 1
end

* POINTS
let codes1 = vector(8)
let codes1[2] = 16
let codes1[3] = 32
let codes1[4] = 48
let codes1[5] = 63
let codes1[6] = 63
let codes1[7] = 0
let vctrl1 = vector(8)
let vctrl1[0] = 0.2
let s = 1
while s < 8
  let vctrl1[s] = 0.35
  let s = s + 1
end
let vctrl1[6] = 0.5
let vctrl1[7] = 0.5
let s = 0
while s < 8
  let c = codes1[s]
  let v = vctrl1[s]
  let f = freq1[s]*1e-9
  let r = vring1[s]
  let i = iring1[s]*1e6
  let p = tap1[s]
  echo "point code = $&c   vctrl = $&v   f_ghz = $&f   vring_v = $&r   iring_ua = $&i   tap1_steps = $&p"
  let s = s + 1
end
let vctrl2 = vector(9)
let vctrl2[0] = 0.2
let vctrl2[1] = 0.275
let vctrl2[2] = 0.35
let vctrl2[3] = 0.425
let vctrl2[4] = 0.5
let vctrl2[5] = 0.35
let vctrl2[6] = 0.35
let vctrl2[7] = 0.35
let vctrl2[8] = 0.35
let codes2 = vector(9)
let calflag = vector(9)*0
let calflag[8] = 1
let s = 0
while s < 9
  let codes2[s] = code4
  let s = s + 1
end
let codes2[6] = below
let codes2[7] = above
let s = 0
while s < 9
  let c = codes2[s]
  let v = vctrl2[s]
  let f = freq2[s]*1e-9
  let r = vring2[s]
  let k = calflag[s]
  let i = iring2[s]*1e6
  let p = tap2[s]
  echo "point code = $&c   cal = $&k   vctrl = $&v   f_ghz = $&f   vring_v = $&r   iring_ua = $&i   tap1_steps = $&p"
  let s = s + 1
end

* FIGURES
let band_code_4g = code4
let f_band_4g_ghz = freq2[5]*1e-9
let kvco_mhz_per_v = (freq2[3] - freq2[1])/0.15*1e-6
let kvco_window_mhz_per_v = (freq2[4] - freq2[0])/0.3*1e-6
let band_step_mhz = (freq2[7] - freq2[6])/2*1e-6
let band_span_mhz = (freq2[4] - freq2[0])*1e-6
let band_overlap_mhz = band_span_mhz - band_step_mhz
let cal_step_mhz = (freq2[8] - freq2[5])*1e-6
let cal_counts_512 = cal_step_mhz*1e6*128e-9
let f_lowest_ghz = freq1[0]*1e-9
let f_highest_ghz = freq1[6]*1e-9
let covers_3g6_to_4g4 = 0
if f_lowest_ghz le 3.6
  if f_highest_ghz ge 4.4
    let covers_3g6_to_4g4 = 1
  end
end

* VRING AT 4.4 GHZ
let vring_4g4_v = 0
let n = 1
while n < 5
  if freq1[n] <= 4.4e9
    if freq1[n+1] > 4.4e9
      let vring_4g4_v = vring1[n] + (4.4e9 - freq1[n])/(freq1[n+1] - freq1[n])*(vring1[n+1] - vring1[n])
    end
  end
  let n = n + 1
end
let headroom_4g4_mv = (vsup - vring_4g4_v)*1e3
print band_code_4g f_band_4g_ghz kvco_mhz_per_v kvco_window_mhz_per_v band_step_mhz band_span_mhz band_overlap_mhz
print cal_step_mhz cal_counts_512 f_lowest_ghz f_highest_ghz covers_3g6_to_4g4 vring_4g4_v headroom_4g4_mv
* BAND EDGES
* Bands 0, 31, 32 and 63 at both ends of 0.2 to 0.5 V, which lies inside the control window at every corner.
* Each point is a run of its own from its own operating point, because ISUM settles slowly after a code step.
* The vectors are made in the constants plot, so that they outlive the runs.
setplot const
let edge_codes = vector(8)*0
let edge_volts = vector(8)
let edge_freq = vector(8)
let edge_codes[2] = 31
let edge_codes[3] = 31
let edge_codes[4] = 32
let edge_codes[5] = 32
let edge_codes[6] = 63
let edge_codes[7] = 63
let s = 0
while s < 8
  let edge_volts[s] = 0.2 + 0.3*(s - 2*floor(s/2))
  let s = s + 1
end
alterparam tstop = 6.5n
alterparam k8 = 0
let s = 0
while s < 8
  let c = edge_codes[s]
  let v = edge_volts[s]
  alterparam c0 = $&c
  alterparam c1 = $&c
  alterparam c2 = $&c
  alterparam c3 = $&c
  alterparam c4 = $&c
  alterparam c5 = $&c
  alterparam c6 = $&c
  alterparam c7 = $&c
  alterparam c8 = $&c
  alterparam v0 = $&v
  alterparam v1 = $&v
  alterparam v2 = $&v
  alterparam v3 = $&v
  alterparam v4 = $&v
  alterparam v5 = $&v
  alterparam v6 = $&v
  alterparam v7 = $&v
  alterparam v8 = $&v
  reset
  run
  meas tran ta when v(p0)=$&vh rise=1 td=4.0n
  meas tran tb when v(p0)=$&vh rise=5 td=4.0n
  let edge_freq[s] = 4/(tb - ta)
  let f = edge_freq[s]*1e-9
  let c = edge_codes[s]
  let v = edge_volts[s]
  echo "edge code = $&c   vctrl = $&v   f_ghz = $&f"
  let s = s + 1
end
let band_0_low_ghz = edge_freq[0]*1e-9
let band_0_high_ghz = edge_freq[1]*1e-9
let band_31_low_ghz = edge_freq[2]*1e-9
let band_31_high_ghz = edge_freq[3]*1e-9
let band_32_low_ghz = edge_freq[4]*1e-9
let band_32_high_ghz = edge_freq[5]*1e-9
let band_63_low_ghz = edge_freq[6]*1e-9
let band_63_high_ghz = edge_freq[7]*1e-9
let overlap_31_32_mhz = (edge_freq[3] - edge_freq[4])*1e-6
print band_0_low_ghz band_0_high_ghz band_31_low_ghz band_31_high_ghz band_32_low_ghz band_32_high_ghz band_63_low_ghz band_63_high_ghz overlap_31_32_mhz
.endc
.end
