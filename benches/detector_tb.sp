detector bench: refbuf, pfd, cpump and lfilter, charge per cycle against REF to FB offset
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* SUPPLY AND LOGIC LEVELS
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* REF THROUGH REFBUF
* The reference has 150 ps edges behind 300 ohm, and refbuf also drives one logic input.
VREF refsrc 0 PULSE(0 {vdd} 1n 150p 150p 1.85n 4n)
RREF refsrc refin 300
XRB vdd 0 refin ref refbuf
NLOGP logic ref vdd vdd pmos_lvt nfin=4 l=21n
NLOGN logic ref 0 0 nmos_lvt nfin=4 l=21n
CLOGIC logic 0 2f

* REF AS A SINE
* A second refbuf takes a full-swing 250 MHz sine behind 300 ohm and drives a replica of the same loads.
VSINE sinesrc 0 SIN({vdd / 2} {vdd / 2} 250meg 0 0 -90)
RSINE sinesrc sinein 300
XRBS vdd 0 sinein sineout refbuf
NSLOGP sinelogic sineout vdd vdd pmos_lvt nfin=4 l=21n
NSLOGN sinelogic sineout 0 0 nmos_lvt nfin=4 l=21n
NSREFP sineref sineout vdd vdd pmos_lvt nfin=2 l=21n
NSREFN sineref sineout 0 0 nmos_lvt nfin=3 l=21n
CSINE sinelogic 0 2f

* FB
* A clean edge with 20 ps ramps behind 300 ohm. After 6 cycles at zero offset FB steps through
* -40, -20, 0, +20, +40 and 0 ps, nominally, and every offset is measured again at the pfd inputs.
VFB fbsrc 0 PWL(
+ 0 0
+ 1093p 0 1113p {vdd} 3093p {vdd} 3113p 0
+ 5093p 0 5113p {vdd} 7093p {vdd} 7113p 0
+ 9093p 0 9113p {vdd} 11093p {vdd} 11113p 0
+ 13093p 0 13113p {vdd} 15093p {vdd} 15113p 0
+ 17093p 0 17113p {vdd} 19093p {vdd} 19113p 0
+ 21093p 0 21113p {vdd} 23093p {vdd} 23113p 0
+ 25053p 0 25073p {vdd} 27093p {vdd} 27113p 0
+ 29073p 0 29093p {vdd} 31093p {vdd} 31113p 0
+ 33093p 0 33113p {vdd} 35093p {vdd} 35113p 0
+ 37113p 0 37133p {vdd} 39093p {vdd} 39113p 0
+ 41133p 0 41153p {vdd} 43093p {vdd} 43113p 0
+ 45093p 0 45113p {vdd} 47093p {vdd} 47113p 0)
RFB fbsrc fb 300

* DETECTOR PATH
XPFD vdd 0 ref fb up upb dn dnb pfd
XCP vdd 0 up upb dn dnb t3 t2 t1 t0 ibcp en vcp cpump
VAMM vcp vctrl 0
XLF vctrl 0 vmid preset lfilter

* BIAS AND CONTROLS
* T = 5, EN high. The bias block is stood in for by a 10 uA sink on IBCP and a VMID source behind 1 kOhm.
IBCP ibcp 0 10u
RT3 lo t3 200
RT2 hi t2 200
RT1 lo t1 200
RT0 hi t0 200
REN hi en 200
VMIDSRC vmidsrc 0 0.35
RMID vmidsrc vmid 1k
VPRESET presetsrc 0 PWL(0 {vdd} 10n {vdd} 10.02n 0)
RPRESET presetsrc preset 300

* START
* The pfd has no DC operating point, so the run starts from zero with the filter charged to VMID.
.ic v(vctrl)=0.35 v(xlf.vzero)=0.35

.control
tran 1p 49n uic
let half = v(vdd)[0] / 2
let first = 6
let count = 12
let offset = vector(count) * 0
let charge = vector(count) * 0
let rise_mv = vector(count) * 0
let fall_mv = vector(count) * 0
let cycle = 1
while cycle < count
  let start = 4n * cycle + 0.6n
  let stop = start + 4n
  meas tran skew trig v(ref) val=$&half rise=1 td=$&start targ v(fb) val=$&half rise=1 td=$&start
  meas tran qcycle integ i(vamm) from=$&start to=$&stop
  meas tran vbefore find v(vctrl) at=$&start
  meas tran vafter find v(vctrl) at=$&stop
  meas tran vpeak max v(vctrl) from=$&start to=$&stop
  meas tran vlow min v(vctrl) from=$&start to=$&stop
  meas tran wup trig v(up) val=$&half rise=1 td=$&start targ v(up) val=$&half fall=1 td=$&start
  meas tran wdn trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start
  let offset[cycle] = skew
  let charge[cycle] = qcycle
  let rise_mv[cycle] = (vpeak - vbefore) * 1e3
  let fall_mv[cycle] = (vbefore - vlow) * 1e3
  let ps = skew * 1e12
  let fc = qcycle * 1e15
  let step_mv = (vafter - vbefore) * 1e3
  let ripple_mv = (vpeak - vlow) * 1e3
  let up_ps = wup * 1e12
  let dn_ps = wdn * 1e12
  let vc = vbefore
  echo "cycle $&cycle: offset_ps = $&ps charge_fc = $&fc vctrl_v = $&vc step_mv = $&step_mv ripple_mv = $&ripple_mv up_ps = $&up_ps dn_ps = $&dn_ps"
  let cycle = cycle + 1
end

* FIGURES
* Detector gain is the least-squares slope of charge against measured offset over the five stepped cycles.
let x = offset[first,first + 4]
let y = charge[first,first + 4]
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let gain_ua = gain * 1e6
* The offsets move with the refbuf delay at each corner, so the zero-offset charge is read from the fit.
let intercept_fc = (ym - gain * xm) * 1e15
let static_offset_ps = -(ym - gain * xm) / gain * 1e12
let jump_up_mv = rise_mv[first + 4]
let jump_down_mv = fall_mv[first]
let lead_ps = offset[first + 4] * 1e12
let lag_ps = offset[first] * 1e12
meas tran refbuf_delay trig v(refin) val=$&half rise=1 td=20n targ v(ref) val=$&half rise=1 td=20n
meas tran ref_high trig v(ref) val=$&half rise=1 td=20n targ v(ref) val=$&half fall=1 td=20n
meas tran sine_high trig v(sineout) val=$&half rise=1 td=20n targ v(sineout) val=$&half fall=1 td=20n
let low10 = v(vdd)[0] * 0.1
let high90 = v(vdd)[0] * 0.9
meas tran sine_rise trig v(sineout) val=$&low10 rise=1 td=20n targ v(sineout) val=$&high90 rise=1 td=20n
meas tran ref_rise trig v(ref) val=$&low10 rise=1 td=20n targ v(ref) val=$&high90 rise=1 td=20n
let refbuf_ps = refbuf_delay * 1e12
let sine_duty_pct = sine_high / 4n * 100
let sine_rise_ps = sine_rise * 1e12
let ref_rise_ps = ref_rise * 1e12
let dummy_error = v(xcp.vdum) - v(vctrl)
meas tran dummy_high max dummy_error from=24n to=49n
meas tran dummy_low min dummy_error from=24n to=49n
let dummy_high_mv = dummy_high * 1e3
let dummy_low_mv = dummy_low * 1e3
let duty_pct = ref_high / 4n * 100
echo "detector_gain_ua = $&gain_ua"
echo "charge_at_zero_offset_fc = $&intercept_fc"
echo "static_offset_ps = $&static_offset_ps"
echo "vctrl_jump_up_mv = $&jump_up_mv at offset_ps = $&lead_ps"
echo "vctrl_jump_down_mv = $&jump_down_mv at offset_ps = $&lag_ps"
echo "refbuf_delay_ps = $&refbuf_ps"
echo "ref_duty_pct = $&duty_pct"
echo "ref_rise_ps = $&ref_rise_ps"
echo "sine_ref_duty_pct = $&sine_duty_pct"
echo "sine_ref_rise_ps = $&sine_rise_ps"
echo "dummy_minus_vctrl_max_mv = $&dummy_high_mv"
echo "dummy_minus_vctrl_min_mv = $&dummy_low_mv"
echo "detector_tb done"
.endc
.end
