Ring oscillator core at the band nearest 4 GHz, with a feed current sweep
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice
.include ../spice/oscillator.sp

.param iring=2.8m
.param tstop=6.2n

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* RING FEED
IRING 0 vring pwl(0 0 100p {iring})

* START PULSE
VHOLD holdsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
RHOLD holdsrc hold 500

* OSCILLATOR
XOSC vdd 0 vring hold p20 p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clkout oscillator

* LOADS
CCLK clkout 0 20f

* Each tap drives a 2-fin inverter in place of its phase_mux input.
NMP0 q0 p0 vddl vddl pmos_slvt nfin=2 l=21n
NMN0 q0 p0 0 0 nmos_slvt nfin=2 l=21n
CQ0 q0 0 {cwire}
NMP1 q1 p1 vddl vddl pmos_slvt nfin=2 l=21n
NMN1 q1 p1 0 0 nmos_slvt nfin=2 l=21n
CQ1 q1 0 {cwire}
NMP2 q2 p2 vddl vddl pmos_slvt nfin=2 l=21n
NMN2 q2 p2 0 0 nmos_slvt nfin=2 l=21n
CQ2 q2 0 {cwire}
NMP3 q3 p3 vddl vddl pmos_slvt nfin=2 l=21n
NMN3 q3 p3 0 0 nmos_slvt nfin=2 l=21n
CQ3 q3 0 {cwire}
NMP4 q4 p4 vddl vddl pmos_slvt nfin=2 l=21n
NMN4 q4 p4 0 0 nmos_slvt nfin=2 l=21n
CQ4 q4 0 {cwire}
NMP5 q5 p5 vddl vddl pmos_slvt nfin=2 l=21n
NMN5 q5 p5 0 0 nmos_slvt nfin=2 l=21n
CQ5 q5 0 {cwire}
NMP6 q6 p6 vddl vddl pmos_slvt nfin=2 l=21n
NMN6 q6 p6 0 0 nmos_slvt nfin=2 l=21n
CQ6 q6 0 {cwire}
NMP7 q7 p7 vddl vddl pmos_slvt nfin=2 l=21n
NMN7 q7 p7 0 0 nmos_slvt nfin=2 l=21n
CQ7 q7 0 {cwire}
NMP8 q8 p8 vddl vddl pmos_slvt nfin=2 l=21n
NMN8 q8 p8 0 0 nmos_slvt nfin=2 l=21n
CQ8 q8 0 {cwire}
NMP9 q9 p9 vddl vddl pmos_slvt nfin=2 l=21n
NMN9 q9 p9 0 0 nmos_slvt nfin=2 l=21n
CQ9 q9 0 {cwire}
NMP10 q10 p10 vddl vddl pmos_slvt nfin=2 l=21n
NMN10 q10 p10 0 0 nmos_slvt nfin=2 l=21n
CQ10 q10 0 {cwire}
NMP11 q11 p11 vddl vddl pmos_slvt nfin=2 l=21n
NMN11 q11 p11 0 0 nmos_slvt nfin=2 l=21n
CQ11 q11 0 {cwire}
NMP12 q12 p12 vddl vddl pmos_slvt nfin=2 l=21n
NMN12 q12 p12 0 0 nmos_slvt nfin=2 l=21n
CQ12 q12 0 {cwire}
NMP13 q13 p13 vddl vddl pmos_slvt nfin=2 l=21n
NMN13 q13 p13 0 0 nmos_slvt nfin=2 l=21n
CQ13 q13 0 {cwire}
NMP14 q14 p14 vddl vddl pmos_slvt nfin=2 l=21n
NMN14 q14 p14 0 0 nmos_slvt nfin=2 l=21n
CQ14 q14 0 {cwire}
NMP15 q15 p15 vddl vddl pmos_slvt nfin=2 l=21n
NMN15 q15 p15 0 0 nmos_slvt nfin=2 l=21n
CQ15 q15 0 {cwire}
NMP16 q16 p16 vddl vddl pmos_slvt nfin=2 l=21n
NMN16 q16 p16 0 0 nmos_slvt nfin=2 l=21n
CQ16 q16 0 {cwire}
NMP17 q17 p17 vddl vddl pmos_slvt nfin=2 l=21n
NMN17 q17 p17 0 0 nmos_slvt nfin=2 l=21n
CQ17 q17 0 {cwire}
NMP18 q18 p18 vddl vddl pmos_slvt nfin=2 l=21n
NMN18 q18 p18 0 0 nmos_slvt nfin=2 l=21n
CQ18 q18 0 {cwire}
NMP19 q19 p19 vddl vddl pmos_slvt nfin=2 l=21n
NMN19 q19 p19 0 0 nmos_slvt nfin=2 l=21n
CQ19 q19 0 {cwire}
NMP20 q20 p20 vddl vddl pmos_slvt nfin=2 l=21n
NMN20 q20 p20 0 0 nmos_slvt nfin=2 l=21n
CQ20 q20 0 {cwire}

.tran 1p {tstop}

.control
let fsweep = vector(8)*0
let vsweep = vector(8)*0
let isweep = vector(8)*0

* FEED SWEEP
let n = 0
while n < 8
  let isweep[n] = 1.6m + 0.5m*n
  let ival = isweep[n]
  alterparam iring = $&ival
  alterparam tstop = 5n
  reset
  run
  meas tran vs avg v(vdd)
  let vh = vs/2
  meas tran ta when v(p0)=$&vh rise=1 td=2.5n
  meas tran tb when v(p0)=$&vh rise=5 td=2.5n
  meas tran va avg v(vring) from=$&ta to=$&tb
  let fsweep[n] = 4/(tb - ta)
  let vsweep[n] = va
  let n = n + 1
end

let n = 0
while n < 8
  let iu = isweep[n]*1e6
  let fg = fsweep[n]*1e-9
  let vv = vsweep[n]
  echo "sweep_iring_ua = $&iu   f_ghz = $&fg   vring_v = $&vv"
  let n = n + 1
end

* CURRENT FOR 4 GHZ
let n = 0
let i4 = 0
let dfdi = 0
while n < 7
  if fsweep[n] <= 4e9
    if fsweep[n+1] > 4e9
      let dfdi = (fsweep[n+1] - fsweep[n])/(isweep[n+1] - isweep[n])
      let i4 = isweep[n] + (4e9 - fsweep[n])/dfdi
    end
  end
  let n = n + 1
end
let dfdi_mhz_per_ua = dfdi*1e-12
let i4_ua = i4*1e6
print dfdi_mhz_per_ua i4_ua

* RUN AT 4 GHZ
* Shell variables carry the sweep results, because vectors made after a run vanish with its plot.
set ifeed = "$&i4"
set slope = "$&dfdi_mhz_per_ua"
alterparam iring = $ifeed
alterparam tstop = 6.2n
reset
run
meas tran vsup avg v(vdd)
let vth = vsup/2
let v20 = vsup*0.2
let v80 = vsup*0.8
meas tran t1 when v(p0)=$&vth rise=1 td=3.5n
meas tran t2 when v(p0)=$&vth rise=11 td=3.5n
let period = (t2 - t1)/10
let freq_ghz = 1e-9/period
meas tran vring_v avg v(vring) from=$&t1 to=$&t2
meas tran vswing max v(xosc.n[0]) from=$&t1 to=$&t2
meas tran idd avg i(vdd) from=$&t1 to=$&t2
let i4 = $ifeed
let iring_ua = i4*1e6
let dfdi_mhz_per_ua = $slope
let power_ring_uw = vring_v*i4*1e6
let power_buffers_uw = -idd*vsup*1e6
let power_supply_uw = (i4 - idd)*vsup*1e6

meas tran tcr when v(clkout)=$&vth rise=1 td=$&t1
meas tran tcf when v(clkout)=$&vth fall=1 td=$&tcr
let clkout_duty_pct = 100*(tcf - tcr)/period
let tlow = t1 + period/2
meas tran tr20 when v(p0)=$&v20 rise=1 td=$&tlow
meas tran tr80 when v(p0)=$&v80 rise=1 td=$&tlow
let tap_rise_ps = (tr80 - tr20)*1e12
let tlow = tcr + period/2
meas tran tc20 when v(clkout)=$&v20 rise=1 td=$&tlow
meas tran tc80 when v(clkout)=$&v80 rise=1 td=$&tlow
let clkout_rise_ps = (tc80 - tc20)*1e12

* TAP PHASES AND DUTY
let phase_law_worst_lsb = 0
let duty_min_pct = 100
let duty_max_pct = 0
let s = 0
while s < 21
  set tap = "$&s"
  meas tran tr when v(p$tap)=$&vth rise=1 td=$&t1
  meas tran tf when v(p$tap)=$&vth fall=1 td=$&tr
  let duty = 100*(tf - tr)/period
  let phase = (tr - t1)/period*21
  let phase = phase - 21*floor(phase/21 + 0.5/21)
  let dev = phase - s
  if abs(dev) > abs(phase_law_worst_lsb)
    let phase_law_worst_lsb = dev
  end
  if duty < duty_min_pct
    let duty_min_pct = duty
  end
  if duty > duty_max_pct
    let duty_max_pct = duty
  end
  echo "tap = $&s   phase_steps = $&phase   phase_dev_lsb = $&dev   duty_pct = $&duty"
  let s = s + 1
end

print freq_ghz vring_v vswing iring_ua dfdi_mhz_per_ua
print duty_min_pct duty_max_pct phase_law_worst_lsb
print tap_rise_ps clkout_rise_ps clkout_duty_pct
print power_ring_uw power_buffers_uw power_supply_uw
.endc
.end
