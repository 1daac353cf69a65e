* Reference path, detector, pump, filter and bias: the part of the loop that stays on transistors in the settling run

.subckt detector vdd vss refin pd preset en t3 t2 t1 t0 fb vctrl ref ibdac ibcal ibvi

* REFERENCE AND DETECTOR
xrefbuf vdd vss refin ref refbuf
xpfd vdd vss ref fb up upb dn dnb pfd
xcpump vdd vss up upb dn dnb t3 t2 t1 t0 ibcp en vctrl cpump
xlfilter vctrl vss vmid preset lfilter

* BIAS
xbias vdd vss pd ibcp ibdac ibcal ibvi vmid bias

* WIRE LOAD
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_ibcp ibcp vss {cwire}
cw_vmid vmid vss {cwire}
cw_ref ref vss {cwire}
.ends detector
