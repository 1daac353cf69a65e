pfd block bench: UP and DN pulse widths against REF to FB offset, reset pulse, dead zone
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* SUPPLY
VDD vdd 0 {vdd}

* REF AND FB
* Both edges are 20 ps ramps behind 300 ohm. FB moves by one offset each cycle, after a first cycle at zero.
VREF refsrc 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
VFB fbsrc 0 PWL(
+ 0 0
+ 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0
+ 4900p 0 4920p {vdd} 7000p {vdd} 7020p 0
+ 8940p 0 8960p {vdd} 11000p {vdd} 11020p 0
+ 12960p 0 12980p {vdd} 15000p {vdd} 15020p 0
+ 16980p 0 17000p {vdd} 19000p {vdd} 19020p 0
+ 20990p 0 21010p {vdd} 23000p {vdd} 23020p 0
+ 24995p 0 25015p {vdd} 27000p {vdd} 27020p 0
+ 28998p 0 29018p {vdd} 31000p {vdd} 31020p 0
+ 33000p 0 33020p {vdd} 35000p {vdd} 35020p 0
+ 37002p 0 37022p {vdd} 39000p {vdd} 39020p 0
+ 41005p 0 41025p {vdd} 43000p {vdd} 43020p 0
+ 45010p 0 45030p {vdd} 47000p {vdd} 47020p 0
+ 49020p 0 49040p {vdd} 51000p {vdd} 51020p 0
+ 53040p 0 53060p {vdd} 55000p {vdd} 55020p 0
+ 57060p 0 57080p {vdd} 59000p {vdd} 59020p 0
+ 61100p 0 61120p {vdd} 63000p {vdd} 63020p 0)
RREF refsrc ref 300
RFB fbsrc fb 300

XPFD vdd 0 ref fb up upb dn dnb pfd

* PUMP SWITCH LOADS
* Each output drives the gate of one 14-fin steering switch, with its channel near VCTRL.
VCH ch 0 0.35
RCHS chs ch 10k
NLUP1 ch up chs vdd pmos_slvt nfin=14 l=21n
NLUPB1 ch upb chs vdd pmos_slvt nfin=14 l=21n
NLDN1 ch dn chs 0 nmos_slvt nfin=14 l=21n
NLDNB1 ch dnb chs 0 nmos_slvt nfin=14 l=21n

.control
tran 1p 64n
let half = v(vdd)[0] / 2
* Offsets are listed plus 100 ps because compose reads a leading minus as a subtraction.
compose shifted values 100 0 40 60 80 90 95 98 100 102 105 110 120 140 160 200
let offsets = (shifted - 100) * 1e-12
let count = length(offsets)
let width_up = offsets * 0
let width_dn = offsets * 0
let cycle = 1
while cycle < count
  let start = 4n * cycle + 0.5n
  meas tran wup trig v(up) val=$&half rise=1 td=$&start targ v(up) val=$&half fall=1 td=$&start
  meas tran wdn trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start
  meas tran skew_up trig v(up) val=$&half rise=1 td=$&start targ v(upb) val=$&half fall=1 td=$&start
  meas tran skew_dn trig v(dn) val=$&half rise=1 td=$&start targ v(dnb) val=$&half fall=1 td=$&start
  let width_up[cycle] = wup
  let width_dn[cycle] = wdn
  let ps = offsets[cycle] * 1e12
  let up_ps = wup * 1e12
  let dn_ps = wdn * 1e12
  let net_ps = (wup - wdn) * 1e12
  let skew_up_ps = skew_up * 1e12
  let skew_dn_ps = skew_dn * 1e12
  echo "offset_ps = $&ps up_ps = $&up_ps dn_ps = $&dn_ps net_ps = $&net_ps up_upb_skew_ps = $&skew_up_ps dn_dnb_skew_ps = $&skew_dn_ps"
  let cycle = cycle + 1
end

* FIGURES
* Cycle 8 is the zero offset, cycles 6 to 10 are -5, -2, 0, +2 and +5 ps.
meas tran clock_to_up trig v(ref) val=$&half rise=1 td=32.5n targ v(up) val=$&half rise=1 td=32.5n
let net = width_up - width_dn
let gain_wide = (net[15] - net[1]) / (offsets[15] - offsets[1])
let gain_5ps = (net[10] - net[6]) / (offsets[10] - offsets[6])
let gain_2ps = (net[9] - net[7]) / (offsets[9] - offsets[7])
let reset_up = width_up[8] * 1e12
let reset_dn = width_dn[8] * 1e12
let net_zero = net[8] * 1e12
let ref_to_up = clock_to_up * 1e12
echo "reset_pulse_up_ps = $&reset_up"
echo "reset_pulse_dn_ps = $&reset_dn"
echo "ref_to_up_ps = $&ref_to_up"
echo "net_width_at_zero_ps = $&net_zero"
echo "gain_100ps = $&gain_wide"
echo "gain_5ps = $&gain_5ps"
echo "gain_2ps = $&gain_2ps"
echo "pfd_tb done"
.endc
.end
