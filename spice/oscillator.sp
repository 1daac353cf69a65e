.subckt oscillator VDD VSS VRING HOLD
+ P[20] P[19] P[18] P[17] P[16] P[15] P[14] P[13] P[12] P[11] P[10]
+ P[9] P[8] P[7] P[6] P[5] P[4] P[3] P[2] P[1] P[0] CLKOUT

* RING
XRING VRING VSS HOLD
+ N[20] N[19] N[18] N[17] N[16] N[15] N[14] N[13] N[12] N[11] N[10]
+ N[9] N[8] N[7] N[6] N[5] N[4] N[3] N[2] N[1] N[0] ring

* TAP BUFFERS
XTAP0 VDD VSS VRING N[0] P[0] tapbuf
XTAP1 VDD VSS VRING N[1] P[1] tapbuf
XTAP2 VDD VSS VRING N[2] P[2] tapbuf
XTAP3 VDD VSS VRING N[3] P[3] tapbuf
XTAP4 VDD VSS VRING N[4] P[4] tapbuf
XTAP5 VDD VSS VRING N[5] P[5] tapbuf
XTAP6 VDD VSS VRING N[6] P[6] tapbuf
XTAP7 VDD VSS VRING N[7] P[7] tapbuf
XTAP8 VDD VSS VRING N[8] P[8] tapbuf
XTAP9 VDD VSS VRING N[9] P[9] tapbuf
XTAP10 VDD VSS VRING N[10] P[10] tapbuf
XTAP11 VDD VSS VRING N[11] P[11] tapbuf
XTAP12 VDD VSS VRING N[12] P[12] tapbuf
XTAP13 VDD VSS VRING N[13] P[13] tapbuf
XTAP14 VDD VSS VRING N[14] P[14] tapbuf
XTAP15 VDD VSS VRING N[15] P[15] tapbuf
XTAP16 VDD VSS VRING N[16] P[16] tapbuf
XTAP17 VDD VSS VRING N[17] P[17] tapbuf
XTAP18 VDD VSS VRING N[18] P[18] tapbuf
XTAP19 VDD VSS VRING N[19] P[19] tapbuf
XTAP20 VDD VSS VRING N[20] P[20] tapbuf

* OUTPUT BUFFER
XOUT0 VDD VSS P[0] CLKOUT outbuf

* DUMMY OUTPUT BUFFERS
* Taps 1 to 20 each drive an unloaded outbuf, so every tap carries the same load as tap 0.
XOUT1 VDD VSS P[1] D[1] outbuf
XOUT2 VDD VSS P[2] D[2] outbuf
XOUT3 VDD VSS P[3] D[3] outbuf
XOUT4 VDD VSS P[4] D[4] outbuf
XOUT5 VDD VSS P[5] D[5] outbuf
XOUT6 VDD VSS P[6] D[6] outbuf
XOUT7 VDD VSS P[7] D[7] outbuf
XOUT8 VDD VSS P[8] D[8] outbuf
XOUT9 VDD VSS P[9] D[9] outbuf
XOUT10 VDD VSS P[10] D[10] outbuf
XOUT11 VDD VSS P[11] D[11] outbuf
XOUT12 VDD VSS P[12] D[12] outbuf
XOUT13 VDD VSS P[13] D[13] outbuf
XOUT14 VDD VSS P[14] D[14] outbuf
XOUT15 VDD VSS P[15] D[15] outbuf
XOUT16 VDD VSS P[16] D[16] outbuf
XOUT17 VDD VSS P[17] D[17] outbuf
XOUT18 VDD VSS P[18] D[18] outbuf
XOUT19 VDD VSS P[19] D[19] outbuf
XOUT20 VDD VSS P[20] D[20] outbuf

* WIRE LOADS
CD1 D[1] VSS {cwire}
CD2 D[2] VSS {cwire}
CD3 D[3] VSS {cwire}
CD4 D[4] VSS {cwire}
CD5 D[5] VSS {cwire}
CD6 D[6] VSS {cwire}
CD7 D[7] VSS {cwire}
CD8 D[8] VSS {cwire}
CD9 D[9] VSS {cwire}
CD10 D[10] VSS {cwire}
CD11 D[11] VSS {cwire}
CD12 D[12] VSS {cwire}
CD13 D[13] VSS {cwire}
CD14 D[14] VSS {cwire}
CD15 D[15] VSS {cwire}
CD16 D[16] VSS {cwire}
CD17 D[17] VSS {cwire}
CD18 D[18] VSS {cwire}
CD19 D[19] VSS {cwire}
CD20 D[20] VSS {cwire}

.ends oscillator
