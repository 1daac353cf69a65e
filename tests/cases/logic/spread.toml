# Spread switched on after lock and off again halfway down its second triangle. Band and trim are
# overridden and the ramp shortened to 100 cycles to keep the run short.
cycles = 1350
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
    [6, 0x04, 0x00001559],   # OVERRIDE: band 25, trim 5
    [8, 0x0C, 100],          # SPREAD_PERIOD
    [800, 0x00, 0x7],        # CTRL: enable, recalibrate, spread
    [1050, 0x00, 0x3],       # CTRL: spread off
]
