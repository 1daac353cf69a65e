# A DAC unit worth a quarter of the nominal VCTRL step makes the calibration step too small to trim.
cycles = 1800
writes = [
    [4, 0x10, 0x00640087],   # CAL_CONFIG: bias wait 100, windows 2^7 and 2^8
]

[params]
vunit = 0.0203
