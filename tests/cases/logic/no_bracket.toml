# Every band runs below 3.99 GHz, so no band brackets the target and the search ends at the top band.
cycles = 1250
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
]

[params]
f0 = 1.2e9
