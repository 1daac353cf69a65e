# Every band runs above 3.99 GHz, so no band brackets the target and the search ends at band 0.
cycles = 1500
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
]

[params]
f0 = 6.0e9
