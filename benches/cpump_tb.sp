cpump block bench: up and down currents against VCTRL, control window, leakage
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* SUPPLIES AND LOGIC LEVELS
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* VCTRL SWEEP
* Every pump sits on its own copy of the swept level, so each current is read from its own source.
VSWEEP vsweep 0 0.35
.subckt probe out sweep
ECOPY copy 0 sweep 0 1
VMEAS copy meter 0
RSER meter out 100
.ends

* PUMP UNDER TEST
* Arguments: up level, down level, enable level, trim bits (T3 down to T0).
.subckt bench vdd vctrl up dn en t3 t2 t1 t0 hi lo
XINV_UP up upb hi lo flip
XINV_DN dn dnb hi lo flip
RUP up upr 200
RUPB upb upbr 200
RDN dn dnr 200
RDNB dnb dnbr 200
REN en enr 200
RT3 t3 t3r 200
RT2 t2 t2r 200
RT1 t1 t1r 200
RT0 t0 t0r 200
IREF ibcp 0 10u
XPUMP vdd 0 upr upbr dnr dnbr t3r t2r t1r t0r ibcp enr vctrl cpump
.ends
.subckt flip in out hi lo
NP out in hi hi pmos_lvt nfin=2 l=21n
NN out in lo lo nmos_lvt nfin=2 l=21n
.ends

* CASES
* T = 0, 5, 15 with only UP, then only DN, then idle with EN high, then EN low with UP and DN high.
XU0 vdd vc1 hi lo hi lo lo lo lo hi lo bench
XD0 vdd vc2 lo hi hi lo lo lo lo hi lo bench
XU5 vdd vc3 hi lo hi lo hi lo hi hi lo bench
XD5 vdd vc4 lo hi hi lo hi lo hi hi lo bench
XU15 vdd vc5 hi lo hi hi hi hi hi hi lo bench
XD15 vdd vc6 lo hi hi hi hi hi hi hi lo bench
XIDLE vdd vc7 lo lo hi lo hi lo hi hi lo bench
XOFF vdd vc8 hi hi lo lo hi lo hi hi lo bench
XP1 vc1 vsweep probe
XP2 vc2 vsweep probe
XP3 vc3 vsweep probe
XP4 vc4 vsweep probe
XP5 vc5 vsweep probe
XP6 vc6 vsweep probe
XP7 vc7 vsweep probe
XP8 vc8 vsweep probe

* At ff the trim gate lines sit on off channels alone in the first iterations, and the sweep stalls.
* A 1 TOhm shunt on every node gives them a DC path and moves the leakage figures by under 1 pA.
.option rshunt=1e12

.control
dc VSWEEP 0.02 0.68 0.005
let vc = v(vsweep)

* WINDOW OF EACH TRIM CODE
let iup0 = -v.xp1.vmeas#branch
let idn0 = v.xp2.vmeas#branch
let iup5 = -v.xp3.vmeas#branch
let idn5 = v.xp4.vmeas#branch
let iup15 = -v.xp5.vmeas#branch
let idn15 = v.xp6.vmeas#branch
let ileak = -v.xp7.vmeas#branch
let ioff = -v.xp8.vmeas#branch
let count = length(vc)
foreach code 0 5 15
  let iu = iup$code
  let id = idn$code
  let match = 2 * abs(iu - id) / (iu + id)
  let best = 0
  let index = 0
  while index < count
    if match[index] < match[best]
      let best = index
    end
    let index = index + 1
  end
  let low = best
  while low > 0
    if match[low - 1] > 0.1
      break
    end
    let low = low - 1
  end
  let high = best
  while high < count - 1
    if match[high + 1] > 0.1
      break
    end
    let high = high + 1
  end
  let mid = floor(count / 2)
  let window_low = vc[low]
  let window_high = vc[high]
  let up_mid = iu[mid] * 1e6
  let down_mid = id[mid] * 1e6
  let match_mid = match[mid] * 100
  echo "window_low_v_t$code = $&window_low"
  echo "window_high_v_t$code = $&window_high"
  echo "up_ua_t$code = $&up_mid"
  echo "down_ua_t$code = $&down_mid"
  echo "mismatch_pct_t$code = $&match_mid"
end

* LEAKAGE
* Idle leakage and the current with EN low are taken over 0.2 to 0.5 V.
let mid = floor(count / 2)
let inside = (vc ge 0.2) and (vc le 0.5)
let leak_mid = abs(ileak[mid]) * 1e9
let leak_max = vecmax(abs(ileak) * inside) * 1e9
let off_max = vecmax(abs(ioff) * inside) * 1e9
let leak_pct = leak_max * 1e-9 / iup5[mid] * 100
echo "leakage_na_at_vmid = $&leak_mid"
echo "leakage_na_max = $&leak_max"
echo "leakage_pct_of_icp = $&leak_pct"
echo "disabled_na_max = $&off_max"
wrdata cpump_tb.dat iup0 idn0 iup5 idn5 iup15 idn15 ileak ioff
echo "cpump_tb done"
.endc
.end
