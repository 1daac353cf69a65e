* banspread analog core, every block on transistors

.subckt pll vdd vss refin pd preset en hold b5 b4 b3 b2 b1 b0 cal t3 t2 t1 t0
+ sel4 sel3 sel2 sel1 sel0 rstb clkout fb ref strobe ckmux vctrl

xdetector vdd vss refin pd preset en t3 t2 t1 t0 fb vctrl ref ibdac ibcal ibvi detector
xclockgen vdd vss vctrl ibvi ibdac ibcal hold b5 b4 b3 b2 b1 b0 cal sel4 sel3 sel2 sel1 sel0 rstb clkout ckmux fb strobe clockgen

* WIRE LOAD
cw_ibdac ibdac vss {cwire}
cw_ibcal ibcal vss {cwire}
cw_ibvi ibvi vss {cwire}
cw_vctrl vctrl vss {cwire}
.ends pll
