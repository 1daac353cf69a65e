# After lock the ring's supply sags 48 mV with a supply gain of 1 GHz/V, and VCTRL can gain only
# 10 mV above its lock point, so the ring ends 1 % slow with the loop closed.
cycles = 1250
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
    [6, 0x04, 0x00001559],   # OVERRIDE: band 25, trim 5
    [8, 0x00, 0x1],          # CTRL: enable, no recalibration
]
ring_supply = [[3.4e-6, -0.048, 100e-9]]

[params]
kvdd = 1e9
vmax = 0.441
