# Reset held for three cycles in the middle of the band search, then a full calibration.
cycles = 2250
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
    [410, 0x10, 0x00640087], # again, since reset restores 250
]
resets = [[400, 3]]

# A DAC unit of 0.8 of nominal, so the trim must land away from its reset code of 5.
[params]
vunit = 0.065
