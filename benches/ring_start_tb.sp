Ring oscillator start from wrong modes and random states, with a HOLD pulse
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice
.include ../spice/oscillator.sp

.param iring=2.8m
.param mode=8 seed=0 vic=0.4
.func frac(x) {x - floor(x)}
.func level(k) {seed > 0 ? vic*frac(sin(12.9898*k + 78.233*seed)*43758.5453) : (mode*k - 21*floor(mode*k/21) < 10.5 ? vic : 0)}

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* RING FEED
* The feed ramps over 100 ps because a current step into a ring started from .ic stalls the first time point.
IRING 0 vring pwl(0 0 100p {iring})

* START PULSE
VHOLD holdsrc 0 pwl(0 0 2n 0 2.02n {vdd} 2.5n {vdd} 2.52n 0)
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

* START STATE
* Ring node N[s] belongs to cell 2s mod 21, which a snapshot of mode p places at phase p times the cell index.
* The run skips the operating point (uic) because it failed for some random states at ff, so VRING is set too.
.ic v(vring)={vic}
.ic v(xosc.n[0])={level(0)} v(xosc.n[1])={level(2)} v(xosc.n[2])={level(4)} v(xosc.n[3])={level(6)} v(xosc.n[4])={level(8)} v(xosc.n[5])={level(10)} v(xosc.n[6])={level(12)}
.ic v(xosc.n[7])={level(14)} v(xosc.n[8])={level(16)} v(xosc.n[9])={level(18)} v(xosc.n[10])={level(20)} v(xosc.n[11])={level(1)} v(xosc.n[12])={level(3)} v(xosc.n[13])={level(5)}
.ic v(xosc.n[14])={level(7)} v(xosc.n[15])={level(9)} v(xosc.n[16])={level(11)} v(xosc.n[17])={level(13)} v(xosc.n[18])={level(15)} v(xosc.n[19])={level(17)} v(xosc.n[20])={level(19)}

.tran 1p 6n uic

.control
let modes = vector(5)*0
let seeds = vector(5)*0
let modes[0] = 8
let modes[1] = 14
let seeds[2] = 1
let seeds[3] = 2
let seeds[4] = 3

let c = 0
while c < 5
  let mval = modes[c]
  let sval = seeds[c]
  alterparam mode = $&mval
  alterparam seed = $&sval
  reset
  run
  meas tran vs avg v(vdd)
  let vh = vs/2

  * MODE BEFORE HOLD
  meas tran ta when v(p0)=$&vh rise=1 td=1n
  meas tran tb when v(p0)=$&vh rise=3 td=1n
  meas tran tm when v(p11)=$&vh rise=1 td=$&ta
  let mode_before = (tm - ta)/(tb - ta)*2*21

  * MODE AFTER HOLD
  meas tran t1 when v(p0)=$&vh rise=1 td=4.5n
  meas tran t2 when v(p0)=$&vh rise=5 td=4.5n
  let period = (t2 - t1)/4
  meas tran tm when v(p11)=$&vh rise=1 td=$&t1
  let mode_after = (tm - t1)/period*21
  let worst = 0
  let s = 1
  while s < 21
    set tap = "$&s"
    meas tran tr when v(p$tap)=$&vh rise=1 td=$&t1
    let dev = (tr - t1)/period*21 - s
    let dev = dev - 21*floor(dev/21 + 0.5)
    if abs(dev) > abs(worst)
      let worst = dev
    end
    let s = s + 1
  end
  let fg = 1e-9/period
  echo "start_case = $&c   ic_mode = $&mval   ic_seed = $&sval   mode_before = $&mode_before   mode_after = $&mode_after   freq_ghz = $&fg   phase_law_worst_lsb = $&worst"
  let c = c + 1
end
.endc
.end
