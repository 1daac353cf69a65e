# The bias never starts, so the ring stays held and FB never toggles.
cycles = 300
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
]

[params]
tstart = 1.0
