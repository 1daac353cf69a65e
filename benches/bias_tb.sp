* bias start-up, output currents and VMID
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

.param tramp=1u

* SUPPLY AND POWER-DOWN
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VPD pd_source 0 pwl(0 0 7u 0 7.02u {vdd} 8u {vdd} 8.02u 0)
RPD pd_source pd 1k
CPD pd 0 1f

XB vdd 0 pd ibcp ibdac ibcal ibvi vmid bias

* LOADS
* Replicas of the diodes that take each current in cpump, band_dac (units and CAL cell) and vtoi.
VSCP vdd cp_diode 0
NCP ibcp ibcp cp_diode cp_diode pmos_slvt nfin=4 l=42n
VSDAC ibdac dac_in 0
NDT dac_in dac_in dac_mid 0 nmos_slvt nfin=4 l=21n
NDB dac_mid dac_in 0 0 nmos_slvt nfin=8 l=210n
VSCAL ibcal cal_in 0
NCT cal_in cal_in cal_mid 0 nmos_slvt nfin=4 l=21n
NCB cal_mid cal_in 0 0 nmos_slvt nfin=8 l=210n
VSVI ibvi vi_in 0
NVT vi_in vi_in vi_mid 0 nmos_slvt nfin=8 l=21n
NVB vi_mid vi_in 0 0 nmos_slvt nfin=5 l=84n
CMID vmid 0 {20p*cscale}

* The step is held to 20 ps, since longer steps stop ASAP7 with a timestep error at the PD edges (0.1 ns fails at ff).
.tran 2n 14u 0 0.02n

.control
run
let ivdd = -i(vdd)

* SETTLED OUTPUTS
meas tran ibcp_ua find i(vscp) at=6.5u
meas tran ibdac_ua find i(vsdac) at=6.5u
meas tran ibcal_ua find i(vscal) at=6.5u
meas tran ibvi_ua find i(vsvi) at=6.5u
meas tran vmid_v find v(vmid) at=6.5u
meas tran vdd_v find v(vdd) at=6.5u
meas tran ivdd_ua find ivdd at=6.5u

* START TIME AND POWER-DOWN
let threshold = 0.9*ibvi_ua
let low_band = 0.99*ibvi_ua
let half_supply = vdd_v/2
meas tran start_us when i(vsvi)=$&threshold rise=1
meas tran settle_us when i(vsvi)=$&low_band rise=1
meas tran bypass_us when v(xb.bypass)=$&half_supply fall=1
meas tran restart_us when i(vsvi)=$&low_band td=8.02u cross=last
meas tran rebypass_us when v(xb.bypass)=$&half_supply td=8.02u fall=1
meas tran ibvi_pd_na find i(vsvi) at=7.9u
meas tran ibcp_pd_na find i(vscp) at=7.9u
meas tran ivdd_pd_na find ivdd at=7.9u
meas tran ibvi_restart_ua find i(vsvi) at=14u

* FIGURES
let ibcp_ua = ibcp_ua*1e6
let ibdac_ua = ibdac_ua*1e6
let ibcal_ua = ibcal_ua*1e6
let ibvi_ua = ibvi_ua*1e6
let bias_power_uw = vdd_v*(ivdd_ua*1e6 - ibdac_ua - ibcal_ua - ibvi_ua)
let vmid_over_vdd = vmid_v/vdd_v
let start_us = start_us*1e6
let settle_us = settle_us*1e6
let bypass_us = bypass_us*1e6
let restart_us = restart_us*1e6 - 8.02
let rebypass_us = rebypass_us*1e6 - 8.02
let ibvi_pd_na = ibvi_pd_na*1e9
let ibcp_pd_na = ibcp_pd_na*1e9
let ivdd_pd_na = ivdd_pd_na*1e9
let ibvi_restart_ua = ibvi_restart_ua*1e6
print ibcp_ua ibdac_ua ibcal_ua ibvi_ua vmid_v vmid_over_vdd bias_power_uw start_us settle_us bypass_us
print ibvi_pd_na ibcp_pd_na ivdd_pd_na ibvi_restart_ua restart_us rebypass_us
.endc
.end
