div16 testbench: count, STROBE position, delay, power and highest clock
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

.param fck=4g
.param tck={1/fck}

* DRIVERS AND LOADS
.subckt bench_inv a y vdd vss fins=2
N1 y a vdd vdd pmos_lvt nfin={fins} l=21n
N2 y a vss vss nmos_lvt nfin={fins} l=21n
.ends

* SUPPLIES
VSUP vdd 0 {vdd}
VDIV vdd_div 0 {vdd}

* CLOCK
VCK ck_src 0 PULSE(0 {vdd} 50p 17p 17p {tck/2-17p} {tck})
XCK1 ck_src ck_mid vdd 0 bench_inv fins=2
XCK2 ck_mid ckmux vdd 0 bench_inv fins=4
CCK ckmux 0 {cwire}

* DEVICE UNDER TEST
XDUT vdd_div 0 ckmux fb strobe div16

* pfd and logic inputs on FB, select register clock and load window on STROBE
XFB1 fb fb_pfd vdd 0 bench_inv fins=4
XFB2 fb fb_logic vdd 0 bench_inv fins=1
XST1 strobe strobe_reg vdd 0 bench_inv fins=1
XST2 strobe strobe_win vdd 0 bench_inv fins=1

.tran 1p 13n
.options method=trap

.control
let vh = 0
set fmax = 0
set stop = 0

* NOMINAL CLOCK
run
let vh = v(vdd)[0] / 2
meas tran fb_rise1 when v(fb)=$&vh rise=2
meas tran fb_rise2 when v(fb)=$&vh rise=3
meas tran fb_fall2 when v(fb)=$&vh fall=1 td=$&fb_rise2
meas tran st_rise when v(strobe)=$&vh rise=1 td=$&fb_rise2
meas tran ck_first when v(ckmux)=$&vh rise=1
meas tran idiv avg i(VDIV) from=fb_rise1 to=fb_rise2
let tck = 1 / 4e9
let fb_period = fb_rise2 - fb_rise1
let count = fb_period / tck
let duty = (fb_fall2 - fb_rise2) / fb_period
let strobe_ns = st_rise - fb_rise2
if strobe_ns < 0
  let strobe_ns = strobe_ns + fb_period
end
let strobe_fraction = strobe_ns / fb_period
let edges = floor((fb_rise2 - ck_first) / tck)
let delay_ck_fb = (fb_rise2 - (ck_first + edges * tck)) * 1e12
let power = -idiv * v(vdd)[0] * 1e6
echo "count = $&count"
echo "fb_duty = $&duty"
echo "strobe_after_fb_fraction = $&strobe_fraction"
echo "delay_ckmux_fb_ps = $&delay_ck_fb"
echo "power_uw = $&power"

* HIGHEST CLOCK
foreach fnow 6e9 8e9 10e9 12e9 14e9 16e9 18e9 20e9
  if $stop = 0
    alterparam fck = $fnow
    reset
    tran 0.5p 8n
    let vh = v(vdd)[0] / 2
    meas tran fr1 when v(fb)=$&vh rise=2
    meas tran fr2 when v(fb)=$&vh rise=3
    let ratio = (fr2 - fr1) * $fnow
    echo "count_at_$fnow = $&ratio"
    if abs(ratio - 16) < 0.2
      set fmax = $fnow
    else
      set stop = 1
    end
  end
end
echo "fmax_hz = $fmax"
.endc
.end
