* The model card holds the absolute path of build/rtl/select_cosim.vvp and is written by make,
* because vvp opens the file from the run folder.
.include ../build/rtl/select_cosim.mod

.subckt select_buffer vdd vss in out
np1 mid in vdd vdd pmos_rvt nfin=2 l=21n
nn1 mid in vss vss nmos_rvt nfin=2 l=21n
np2 out mid vdd vdd pmos_rvt nfin=2 l=21n
nn2 out mid vss vss nmos_rvt nfin=2 l=21n
cw_mid mid vss {cwire}
.ends select_buffer

.subckt select_cosim vdd vss ref rstb spread sel4 sel3 sel2 sel1 sel0

* INPUT BUFFERS
xref vdd vss ref ref_in select_buffer
xrstb vdd vss rstb rstb_in select_buffer
xspread vdd vss spread spread_in select_buffer
cw_ref_in ref_in vss {cwire}
cw_rstb_in rstb_in vss {cwire}
cw_spread_in spread_in vss {cwire}

* LOGIC
ainputs [ref_in rstb_in spread_in] [ref_d rstb_d spread_d] select_adc
alogic [ref_d rstb_d spread_d] [sel4_d sel3_d sel2_d sel1_d sel0_d] select_rtl
aoutputs [sel4_d sel3_d sel2_d sel1_d sel0_d] [sel4_a sel3_a sel2_a sel1_a sel0_a] select_dac

* Bridge delays are set to a few picoseconds to avoid the XSPICE default of 1 ns.
.model select_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model select_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-11 t_fall=1e-11

* OUTPUT DRIVERS
xsel4 vdd vss sel4_a sel4 select_buffer
xsel3 vdd vss sel3_a sel3 select_buffer
xsel2 vdd vss sel2_a sel2 select_buffer
xsel1 vdd vss sel1_a sel1 select_buffer
xsel0 vdd vss sel0_a sel0 select_buffer

.ends select_cosim
