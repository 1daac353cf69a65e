* bias output current noise into the DAC and vtoi input mirrors
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice

* SUPPLY AND POWER-DOWN
VDD vdd 0 dc {vdd} ac 1
VPD pd_source 0 0
RPD pd_source pd 1k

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


* CURRENT PROBES
* Each probe reads the current through a zero-volt source as 1 V per ampere on a node that nothing else loads.
HDAC dac_probe 0 VSDAC 1
RDAC dac_probe 0 1g
HVI vi_probe 0 VSVI 1
RVI vi_probe 0 1g

.control
op
let ibdac_ua = i(vsdac)*1e6
let ibvi_ua = i(vsvi)*1e6
print ibdac_ua ibvi_ua

* SUPPLY REJECTION
* Percent of each current for 10 mV on VDD.
ac dec 10 100k 1g
let dac_pct = mag(i(vsdac))*0.01/op1.ibdac_ua*1e8
let vi_pct = mag(i(vsvi))*0.01/op1.ibvi_ua*1e8
let ibdac_100k_pct = dac_pct[0]
let ibdac_1m_pct = dac_pct[10]
let ibdac_10m_pct = dac_pct[20]
let ibdac_50m_pct = dac_pct[27]
let ibdac_1g_pct = dac_pct[40]
let ibdac_worst_pct = vecmax(dac_pct)
let ibvi_100k_pct = vi_pct[0]
let ibvi_1m_pct = vi_pct[10]
let ibvi_10m_pct = vi_pct[20]
let ibvi_50m_pct = vi_pct[27]
let ibvi_1g_pct = vi_pct[40]
let ibvi_worst_pct = vecmax(vi_pct)
print ibdac_100k_pct ibdac_1m_pct ibdac_10m_pct ibdac_50m_pct ibdac_1g_pct ibdac_worst_pct
print ibvi_100k_pct ibvi_1m_pct ibvi_10m_pct ibvi_50m_pct ibvi_1g_pct ibvi_worst_pct
setplot op1

* IBDAC NOISE
noise v(dac_probe) vdd dec 10 100k 100meg
setplot noise1
let dac_pa = onoise_spectrum*1e12
let ibdac_100k_pa = dac_pa[0]
let ibdac_1m_pa = dac_pa[10]
let ibdac_10m_pa = dac_pa[20]
let ibdac_100m_pa = dac_pa[30]
let ibdac_rms_na = noise2.onoise_total*1e9
let ibdac_rms_ppm = ibdac_rms_na/op1.ibdac_ua*1e3
print ibdac_100k_pa ibdac_1m_pa ibdac_10m_pa ibdac_100m_pa ibdac_rms_na ibdac_rms_ppm
wrdata bias_noise_ibdac.txt dac_pa

* IBVI NOISE
noise v(vi_probe) vdd dec 10 100k 100meg
setplot noise3
let vi_pa = onoise_spectrum*1e12
let ibvi_100k_pa = vi_pa[0]
let ibvi_1m_pa = vi_pa[10]
let ibvi_10m_pa = vi_pa[20]
let ibvi_100m_pa = vi_pa[30]
let ibvi_rms_na = noise4.onoise_total*1e9
let ibvi_rms_ppm = ibvi_rms_na/op1.ibvi_ua*1e3
print ibvi_100k_pa ibvi_1m_pa ibvi_10m_pa ibvi_100m_pa ibvi_rms_na ibvi_rms_ppm
wrdata bias_noise_ibvi.txt vi_pa
.endc
.end
