* vtoi gain against 1/Rdeg over the control window, and output headroom
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* Rdeg of vtoi, for the gain normalised to 1/Rdeg
.param rdeg=4.55k
.param vctrl=0.35
.param itest=0

* The off DAC cells leave nodes with no DC path, which went singular at ss, so every node gets 100 GOhm as in the
* generated decks.
.option rshunt=1e11

* SUPPLY AND LOGIC
VDD vdd 0 {vdd}
VLO lo 0 0
VHI hi 0 {vdd}
RPD lo pd 1k
RB5 lo b5 1k
RB4 hi b4 1k
RB3 hi b3 1k
RB2 lo b2 1k
RB1 hi b1 1k
RB0 lo b0 1k
RCAL lo cal 1k

* CONTROL VOLTAGE
VC vctrl_source 0 {vctrl}
RC vctrl_source vctrl 10k

XB vdd 0 pd ibcp ibdac ibcal ibvi vmid bias
XV vdd 0 vctrl ibvi isum vring vtoi
XD 0 b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac

* COMPLIANCE COPY
* A second set at code 48 (about 4.5 mA out) with VRING forced, for the output headroom.
XB2 vdd 0 pd ibcp2 ibdac2 ibcal2 ibvi2 vmid2 bias
XV2 vdd 0 vctrl ibvi2 isum2 vforced vtoi
XD2 0 hi2 hi2 lo lo lo lo lo ibdac2 ibcal2 isum2 band_dac
RHI2 hi hi2 1k
VFORCE vforced 0 0.3
NCP2 ibcp2 ibcp2 vdd vdd pmos_slvt nfin=4 l=42n
CMID2 vmid2 0 {20p*cscale}

* LOADS
* The ring is replaced by a diode-connected slvt NMOS with its I-V near the oscillator's at tt (about 2.8 mA at 0.35 V).
VSR vring ring_load 0
NRING ring_load ring_load 0 0 nmos_slvt nfin=250 l=21n
NCP ibcp ibcp vdd vdd pmos_slvt nfin=4 l=42n
CMID vmid 0 {20p*cscale}
* Probe current into ISUM for the mirror ratio
ITEST isum 0 {itest}
VRD rdeg_node 0 {rdeg*rscale}

.control
* GAIN OVER THE WINDOW
* Kvi is the slope of the ring current divided by the mirror ratio, the same scale as the band current.
dc vc 0.15 0.55 0.01
alterparam itest=2u
reset
dc vc 0.15 0.55 0.01
let ratio_mirror = (dc2.vsr#branch - dc1.vsr#branch)/2e-6
let kvi = deriv(dc1.vsr#branch)/ratio_mirror
let kvi_norm = kvi*dc1.v(rdeg_node)
let vc = dc1.v(vctrl)

* WORST ERROR, 0.2 TO 0.5 V AND 0.2 TO 0.45 V
let n = 0
let worst_window = 0
let worst_narrow = 0
while n < length(vc)
  if vc[n] > 0.195
    if vc[n] < 0.505
      if abs(kvi_norm[n] - 1) > abs(worst_window)
        let worst_window = kvi_norm[n] - 1
      end
      if vc[n] < 0.455
        if abs(kvi_norm[n] - 1) > abs(worst_narrow)
          let worst_narrow = kvi_norm[n] - 1
        end
      end
    end
  end
  let n = n + 1
end

* TABLE EVERY 50 MV
let n = 5
while n < length(vc)
  let v = vc[n]
  let k = kvi[n]*1e6
  let e = (kvi_norm[n] - 1)*100
  let m = ratio_mirror[n]
  let ir = dc1.vsr#branch[n]*1e6
  echo "vctrl = $&v   kvi_ua_per_v = $&k   kvi_error_pct = $&e   mirror_ratio = $&m   iring_ua = $&ir"
  let n = n + 5
end
let kvi_error_window_pct = worst_window*100
let kvi_error_to_045_pct = worst_narrow*100
let kvi_ideal_ua_per_v = 1e6/dc1.v(rdeg_node)[0]
let vdegen_offset_mv = (dc1.v(xv.degen)[20] - vc[20])*1e3
print kvi_ideal_ua_per_v kvi_error_window_pct kvi_error_to_045_pct vdegen_offset_mv

* OUTPUT COMPLIANCE
* Compliance is the VRING at which the output falls 5 % below its value at 0.2 V.
dc vforce 0.2 0.7 0.005
let iout = vforce#branch
let ifloor = iout[0]*0.95
let iout_ua = iout[0]*1e6
meas dc vring_compliance_v when iout=$&ifloor fall=1
let vsup = v(vdd)[0]
let headroom_mv = (vsup - vring_compliance_v)*1e3
print iout_ua vring_compliance_v headroom_mv
.endc
.end
