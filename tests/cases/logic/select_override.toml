# After lock SEL is overridden to 13 and then to the illegal code 31.
cycles = 1150
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
    [6, 0x04, 0x00001559],   # OVERRIDE: band 25, trim 5
    [800, 0x04, 0x002D1559], # OVERRIDE: band 25, trim 5, SEL 13
    [900, 0x04, 0x003F1559], # OVERRIDE: band 25, trim 5, SEL 31
]
