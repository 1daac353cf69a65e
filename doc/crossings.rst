Blocks bench at the crossings
=============================

The whole blocks bench was run on the schematic at the crossings of the corner ranges below, each with a
header written for it in place of signoff's and 4 crossings side by side (``make crossings-record`` at
commit 3eed6b9). Each figure is judged against the blocks bench's rows, which are locked at the three
corners only, so a row not met here is a finding and not a sign-off failure.

ss_hot: ss devices, 125 C, 0.665 V, R x1.2, C x1.2
--------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 2.88794
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 4.79963
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 80.9335
     - met
     - at least 0 %
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - 5.39099
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ss_hot on band 23, 0.42 % drift charged
   * - spread_headroom_structure_mhz
     - 14.1463
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 23, the same drift charged
   * - preset_transient_ghz
     - 3.98775
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 23 with VCTRL preset to VMID
   * - run_band_code
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 23
   * - cal_on_transient_ghz
     - 4.41855
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 23 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.89712
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 23 at VCTRL 0.0852 V
   * - band_top_transient_ghz
     - 4.06218
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 23 at VCTRL 0.5136 V
   * - cal_step_counts
     - 55.1413
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 23, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - 0.42284
     - no row
     - 
     - schematic, ring runs on band 23 with VCTRL preset to VMID: 4.0046 GHz at -40 C against 3.9878 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 0.42284
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.85678
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.79379
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_32_low_ghz
     - 4.18009
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.16265
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_31_high_ghz
     - 4.35007
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.3002
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_63_high_ghz
     - 4.81161
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 4.81296
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_fit_error_mhz
     - 62.987
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0852092
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 12
   * - window_high_v
     - 0.513619
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 12
   * - vmid_v
     - 0.325614
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot
   * - band_code
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.00619
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 34.2563
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 918.582
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per volt at VMID
   * - dac_unit_ua
     - 69.9422
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.62178
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ss_hot that bracket 4 GHz
   * - cal_step_structure_counts
     - 56.8186
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 23, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 12.4865
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 87.3176
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 12
   * - icp_down_ua
     - 88.9801
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 12
   * - kvdd_ghz_per_v
     - 0.589057
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0354311
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 46.5459
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 2.58235
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot: ring on band 22, VCTRL stepped 20 mV across 0.396 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 22
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 12
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.536
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1887)
   * - spread_record_us
     - 53.446
     - no row
     - 
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493607
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8899
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.180581
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.387597
     - no row
     - 
     - model, fitted law on band 22
   * - kvco_mhz_per_v
     - 442.618
     - no row
     - 
     - model, fitted law on band 22
   * - bandwidth_mhz
     - 4.29038
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.58 ns
   * - phase_margin_deg
     - 58.2127
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.58 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 61.3018
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.58 ns
   * - closed_loop_3db_mhz
     - 7.11287
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.58 ns
   * - supply_jitter_pp_ps
     - 5.06617
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 22
   * - random_jitter_ps
     - 2.12142
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.02282
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.997006
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.45193
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.467109
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.354704
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0764588
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0432405
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.221051
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00133627
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.97811
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 841.262
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.8723
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 33
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.476884
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_hot
   * - vtoi_compliance_v
     - 0.487605
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_hot, output current 5 % down on band 33 at VCTRL 0.541 V
   * - vtoi_headroom_mv
     - 10.7203
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00625
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 440.814
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -63.6831
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_v0_v
     - 0.325614
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vunit_mv
     - 76.1415
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 23
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.589057
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_fit_error_mhz
     - 4.87834
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (16, 20, 22, 23, 24, 32), with CAL on 22 and 23, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 8.56408
     - no row
     - 
     - a quarter of the band step at band 23, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.142407
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives
   * - gain_trim_cold_code
     - 6
     - no row
     - 
     - T that the gain trim maps from the CAL step of 81.2 counts on band 23 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 1.71212
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ss_hot process, supply and passives and -40 C: ring on band 23, VCTRL stepped 20 mV across 0.325 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, blocks bench runs at ss_hot
   * - gain_trim_hot_code
     - 13
     - no row
     - 
     - T that the gain trim maps from the CAL step of 55.1 counts on band 23 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 2.58235
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot: ring on band 22, VCTRL stepped 20 mV across 0.396 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.74072
     - no row
     - 
     - model, linear loop at -40 C on band 23 with T = 6 held from -40 C: Kvco 702 MHz/V at VCTRL 0.325 V, pump 47.7 and 47.7 uA, ss_hot passives, ring lag 1.71 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives
   * - bandwidth_trim_cold_loop_hot_mhz
     - 2.85389
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 23 with T = 6 held from -40 C: Kvco 399 MHz/V at VCTRL 0.310 V, pump 62.7 and 62.7 uA, ss_hot passives, ring lag 2.58 ns at 125 C; schematic, blocks bench runs at ss_hot
   * - phase_margin_trim_cold_loop_hot_deg
     - 62.5764
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 23 with T = 6 held from -40 C: Kvco 399 MHz/V at VCTRL 0.310 V, pump 62.7 and 62.7 uA, ss_hot passives, ring lag 2.58 ns at 125 C; schematic, blocks bench runs at ss_hot, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.24875
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 23 with T = 13 held from 125 C: Kvco 702 MHz/V at VCTRL 0.325 V, pump 69.5 and 69.7 uA, ss_hot passives, ring lag 1.71 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives
   * - phase_margin_trim_hot_loop_cold_deg
     - 56.0304
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 23 with T = 13 held from 125 C: Kvco 702 MHz/V at VCTRL 0.325 V, pump 69.5 and 69.7 uA, ss_hot passives, ring lag 1.71 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.01022
     - no row
     - 
     - model, linear loop at 125 C on band 23 with T = 13 held from 125 C: Kvco 399 MHz/V at VCTRL 0.310 V, pump 90.3 and 91.1 uA, ss_hot passives, ring lag 2.58 ns at 125 C; schematic, blocks bench runs at ss_hot
   * - cpu_minutes
     - 14.3281
     - no row
     - 
     - this bench at ss_hot, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner

ff_cold: ff devices, -40 C, 0.735 V, R x0.8, C x0.8
---------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 3.24204
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.41057
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 85.3512
     - met
     - at least 0 %
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 98.2809
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ff_cold on band 7, 0.94 % drift charged
   * - spread_headroom_structure_mhz
     - 90.646
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, the same drift charged
   * - preset_transient_ghz
     - 4.01305
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 with VCTRL preset to VMID
   * - run_band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 7
   * - cal_on_transient_ghz
     - 4.96965
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.73855
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 at VCTRL 0.0324 V
   * - band_top_transient_ghz
     - 4.21428
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 at VCTRL 0.6149 V
   * - cal_step_counts
     - 122.445
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_hot_pct
     - 0.944709
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 4.0510 GHz at 125 C against 4.0131 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 0.944709
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.23084
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.10904
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_32_low_ghz
     - 5.24503
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 5.22213
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_31_high_ghz
     - 5.60124
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.50491
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_63_high_ghz
     - 6.43927
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.4914
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_fit_error_mhz
     - 121.807
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0324135
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 1
   * - window_high_v
     - 0.614897
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 1
   * - vmid_v
     - 0.362136
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold
   * - band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.01293
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 67.568
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1387.24
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per volt at VMID
   * - dac_unit_ua
     - 127.571
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.43631
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_cold that bracket 4 GHz
   * - cal_step_structure_counts
     - 121.725
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 13.3406
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 63.7805
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 1
   * - icp_down_ua
     - 63.7846
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 1
   * - kvdd_ghz_per_v
     - 0.520975
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.000471653
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 30.8112
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 0.890654
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold: ring on band 7, VCTRL stepped 20 mV across 0.345 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 7
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 1
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.536
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1887)
   * - spread_record_us
     - 53.446
     - no row
     - 
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493482
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8542
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.204741
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.341035
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 722.979
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 3.68924
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns
   * - phase_margin_deg
     - 60.7156
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.3719
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns
   * - closed_loop_3db_mhz
     - 5.34292
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns
   * - supply_jitter_pp_ps
     - 4.15068
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.87284
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.0448
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.18791
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.2539
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.771131
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.267785
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0521885
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0322801
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0160394
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.227038
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0161004
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99579
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1354.07
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -90.6818
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 8
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.394282
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_cold
   * - vtoi_compliance_v
     - 0.625451
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_cold, output current 5 % down on band 8 at VCTRL 0.651 V
   * - vtoi_headroom_mv
     - 231.169
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.01523
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 720.919
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -48.8163
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_v0_v
     - 0.362136
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vunit_mv
     - 91.9601
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.520975
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_fit_error_mhz
     - 6.43159
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (4, 6, 7, 8, 16, 32), with CAL on 6 and 7, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 16.892
     - no row
     - 
     - a quarter of the band step at band 7, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.095187
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, blocks bench runs at ff_cold
   * - gain_trim_cold_code
     - 1
     - no row
     - 
     - T that the gain trim maps from the CAL step of 122.4 counts on band 7 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 0.890654
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold: ring on band 7, VCTRL stepped 20 mV across 0.345 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives
   * - gain_trim_hot_code
     - 5
     - no row
     - 
     - T that the gain trim maps from the CAL step of 87.0 counts on band 7 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 1.60352
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ff_cold process, supply and passives and 125 C: ring on band 7, VCTRL stepped 20 mV across 0.342 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.77133
     - no row
     - 
     - model, linear loop at -40 C on band 7 with T = 1 held from -40 C: Kvco 740 MHz/V at VCTRL 0.345 V, pump 63.8 and 63.9 uA, ff_cold passives, ring lag 0.89 ns at -40 C; schematic, blocks bench runs at ff_cold
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.03831
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 7 with T = 1 held from -40 C: Kvco 482 MHz/V at VCTRL 0.342 V, pump 76.9 and 76.6 uA, ff_cold passives, ring lag 1.60 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives
   * - phase_margin_trim_cold_loop_hot_deg
     - 58.1777
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 7 with T = 1 held from -40 C: Kvco 482 MHz/V at VCTRL 0.342 V, pump 76.9 and 76.6 uA, ff_cold passives, ring lag 1.60 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.10978
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 7 with T = 5 held from 125 C: Kvco 740 MHz/V at VCTRL 0.345 V, pump 89.0 and 89.1 uA, ff_cold passives, ring lag 0.89 ns at -40 C; schematic, blocks bench runs at ff_cold
   * - phase_margin_trim_hot_loop_cold_deg
     - 61.6014
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 7 with T = 5 held from 125 C: Kvco 740 MHz/V at VCTRL 0.345 V, pump 89.0 and 89.1 uA, ff_cold passives, ring lag 0.89 ns at -40 C; schematic, blocks bench runs at ff_cold, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.07275
     - no row
     - 
     - model, linear loop at 125 C on band 7 with T = 5 held from 125 C: Kvco 482 MHz/V at VCTRL 0.342 V, pump 106.8 and 106.7 uA, ff_cold passives, ring lag 1.60 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives
   * - cpu_minutes
     - 16.8729
     - no row
     - 
     - this bench at ff_cold, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner

ff_hot_low_vdd: ff devices, 125 C, 0.665 V, R x0.8, C x0.8
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 3.46826
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.50914
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 85.28
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 16.916
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd on band 7, 1.58 % drift charged
   * - spread_headroom_structure_mhz
     - 10.4885
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, the same drift charged
   * - preset_transient_ghz
     - 4.0048
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 with VCTRL preset to VMID
   * - run_band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 7
   * - cal_on_transient_ghz
     - 4.67674
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.84809
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 at VCTRL 0.0205 V
   * - band_top_transient_ghz
     - 4.17836
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 at VCTRL 0.5479 V
   * - cal_step_counts
     - 86.0078
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - -1.58375
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 3.9414 GHz at -40 C against 4.0048 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - -1.58375
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.46808
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.40324
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_32_low_ghz
     - 4.90048
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.87183
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_31_high_ghz
     - 5.04829
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.97029
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_63_high_ghz
     - 5.49788
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.50376
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_fit_error_mhz
     - 78.0002
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0205055
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 5
   * - window_high_v
     - 0.547921
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 5
   * - vmid_v
     - 0.325925
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd
   * - band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.00661
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 50.2488
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1380.48
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per volt at VMID
   * - dac_unit_ua
     - 121.944
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.89513
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_hot_low_vdd that bracket 4 GHz
   * - cal_step_structure_counts
     - 87.9585
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 39.1285
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 102.138
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 5
   * - icp_down_ua
     - 102.154
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 5
   * - kvdd_ghz_per_v
     - 0.432769
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0111803
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.6274
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.7563
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd: ring on band 7, VCTRL stepped 20 mV across 0.312 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 7
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 5
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.792
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1951)
   * - spread_record_us
     - 53.19
     - no row
     - 
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493234
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8586
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.239618
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.313576
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 552.609
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 4.42695
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.76 ns
   * - phase_margin_deg
     - 60.1607
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.76 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.3481
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.76 ns
   * - closed_loop_3db_mhz
     - 6.63225
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.76 ns
   * - supply_jitter_pp_ps
     - 3.55883
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.09816
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.00019
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.926921
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.48109
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.506303
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.289368
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0806352
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0456024
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.216803
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0103632
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99906
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1338.64
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.5932
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 13
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.407559
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_low_vdd
   * - vtoi_compliance_v
     - 0.504286
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_low_vdd, output current 5 % down on band 13 at VCTRL 0.525 V
   * - vtoi_headroom_mv
     - 96.7272
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00682
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 551.486
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -45.454
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_v0_v
     - 0.325925
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vunit_mv
     - 88.3342
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.432769
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_fit_error_mhz
     - 8.54491
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (4, 6, 7, 8, 16, 32), with CAL on 6 and 7, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 12.5622
     - no row
     - 
     - a quarter of the band step at band 7, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.170052
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives
   * - gain_trim_cold_code
     - 1
     - no row
     - 
     - T that the gain trim maps from the CAL step of 117.2 counts on band 9 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 0.844145
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ff_hot_low_vdd process, supply and passives and -40 C: ring on band 7, VCTRL stepped 20 mV across 0.476 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, blocks bench runs at ff_hot_low_vdd
   * - gain_trim_hot_code
     - 5
     - no row
     - 
     - T that the gain trim maps from the CAL step of 86.0 counts on band 7 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 1.7563
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd: ring on band 7, VCTRL stepped 20 mV across 0.312 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.73507
     - no row
     - 
     - model, linear loop at -40 C on band 9 with T = 1 held from -40 C: Kvco 768 MHz/V at VCTRL 0.298 V, pump 60.8 and 60.8 uA, ff_hot_low_vdd passives, ring lag 0.84 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives
   * - bandwidth_trim_cold_loop_hot_mhz
     - 2.38199
     - not met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 9 with T = 1 held from -40 C: Kvco 493 MHz/V at VCTRL 0.107 V, pump 56.4 and 56.1 uA, ff_hot_low_vdd passives, ring lag 1.76 ns at 125 C; schematic, blocks bench runs at ff_hot_low_vdd
   * - phase_margin_trim_cold_loop_hot_deg
     - 54.7993
     - not met
     - at least 55 deg
     - model, linear loop at 125 C on band 9 with T = 1 held from -40 C: Kvco 493 MHz/V at VCTRL 0.107 V, pump 56.4 and 56.1 uA, ff_hot_low_vdd passives, ring lag 1.76 ns at 125 C; schematic, blocks bench runs at ff_hot_low_vdd, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.38073
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 7 with T = 5 held from 125 C: Kvco 795 MHz/V at VCTRL 0.476 V, pump 87.7 and 87.8 uA, ff_hot_low_vdd passives, ring lag 0.84 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives
   * - phase_margin_trim_hot_loop_cold_deg
     - 61.5851
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 7 with T = 5 held from 125 C: Kvco 795 MHz/V at VCTRL 0.476 V, pump 87.7 and 87.8 uA, ff_hot_low_vdd passives, ring lag 0.84 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 3.92805
     - no row
     - 
     - model, linear loop at 125 C on band 7 with T = 5 held from 125 C: Kvco 485 MHz/V at VCTRL 0.312 V, pump 102.1 and 102.1 uA, ff_hot_low_vdd passives, ring lag 1.76 ns at 125 C; schematic, blocks bench runs at ff_hot_low_vdd
   * - cpu_minutes
     - 14.6725
     - no row
     - 
     - this bench at ff_hot_low_vdd, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner

ss_cold_low_rc: ss devices, -40 C, 0.665 V, R x0.8, C x0.8
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 2.97786
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.08328
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 91.6482
     - met
     - at least 0 %
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 210.534
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ss_cold_low_rc on band 10, 0.61 % drift charged
   * - spread_headroom_structure_mhz
     - 201.303
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 10, the same drift charged
   * - preset_transient_ghz
     - 4.00441
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 with VCTRL preset to VMID
   * - run_band_code
     - 10
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 10
   * - cal_on_transient_ghz
     - 4.85923
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.68682
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 at VCTRL 0.0238 V
   * - band_top_transient_ghz
     - 4.38102
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 at VCTRL 0.5911 V
   * - cal_step_counts
     - 109.417
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_hot_pct
     - 0.614451
     - no row
     - 
     - schematic, ring runs on band 10 with VCTRL preset to VMID: 4.0290 GHz at 125 C against 4.0044 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 0.614451
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.97454
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.86915
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_32_low_ghz
     - 4.9316
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.91552
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_31_high_ghz
     - 5.31888
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.24107
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_63_high_ghz
     - 6.0632
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.06808
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_fit_error_mhz
     - 105.396
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0237721
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 2
   * - window_high_v
     - 0.591081
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 2
   * - vmid_v
     - 0.324981
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc
   * - band_code
     - 10
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.99697
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 62.3936
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1368.04
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 84.7876
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 2.8065
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ss_cold_low_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 111.719
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 10, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 22.5605
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 48.8409
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 2
   * - icp_down_ua
     - 48.8603
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 2
   * - kvdd_ghz_per_v
     - 0.650231
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0527589
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.6063
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.37568
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc: ring on band 10, VCTRL stepped 20 mV across 0.328 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 10
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 2
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.792
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1951)
   * - spread_record_us
     - 53.19
     - no row
     - 
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493414
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8553
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.212554
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.32846
     - no row
     - 
     - model, fitted law on band 10
   * - kvco_mhz_per_v
     - 993.126
     - no row
     - 
     - model, fitted law on band 10
   * - bandwidth_mhz
     - 3.86026
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.38 ns
   * - phase_margin_deg
     - 60.3229
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.38 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.1023
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.38 ns
   * - closed_loop_3db_mhz
     - 5.66838
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.38 ns
   * - supply_jitter_pp_ps
     - 5.69278
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 10
   * - random_jitter_ps
     - 2.98764
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.02142
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.41282
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.23491
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.869326
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.362374
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0582629
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.03295
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0160394
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.219562
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00468869
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00716
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1327.95
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -90.7131
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 12
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.433386
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_cold_low_rc
   * - vtoi_compliance_v
     - 0.553907
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_cold_low_rc, output current 5 % down on band 12 at VCTRL 0.573 V
   * - vtoi_headroom_mv
     - 120.521
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.99654
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 993.891
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -109.964
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.324981
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 61.9776
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 10
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.650231
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 4.23413
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (8, 9, 10, 12, 16, 32), with CAL on 9 and 10, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 15.5984
     - no row
     - 
     - a quarter of the band step at band 10, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0678617
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 10
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, blocks bench runs at ss_cold_low_rc
   * - gain_trim_cold_code
     - 2
     - no row
     - 
     - T that the gain trim maps from the CAL step of 109.4 counts on band 10 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 1.37568
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc: ring on band 10, VCTRL stepped 20 mV across 0.328 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives
   * - gain_trim_hot_code
     - 7
     - no row
     - 
     - T that the gain trim maps from the CAL step of 74.2 counts on band 9 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 2.43235
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ss_cold_low_rc process, supply and passives and 125 C: ring on band 10, VCTRL stepped 20 mV across 0.293 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.71214
     - no row
     - 
     - model, linear loop at -40 C on band 10 with T = 2 held from -40 C: Kvco 951 MHz/V at VCTRL 0.328 V, pump 48.8 and 48.9 uA, ss_cold_low_rc passives, ring lag 1.38 ns at -40 C; schematic, blocks bench runs at ss_cold_low_rc
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.12742
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 10 with T = 2 held from -40 C: Kvco 581 MHz/V at VCTRL 0.293 V, pump 65.9 and 65.8 uA, ss_cold_low_rc passives, ring lag 2.43 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives
   * - phase_margin_trim_cold_loop_hot_deg
     - 57.5411
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 10 with T = 2 held from -40 C: Kvco 581 MHz/V at VCTRL 0.293 V, pump 65.9 and 65.8 uA, ss_cold_low_rc passives, ring lag 2.43 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.26904
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 9 with T = 7 held from 125 C: Kvco 952 MHz/V at VCTRL 0.394 V, pump 71.6 and 71.7 uA, ss_cold_low_rc passives, ring lag 1.38 ns at -40 C; schematic, blocks bench runs at ss_cold_low_rc
   * - phase_margin_trim_hot_loop_cold_deg
     - 60.6279
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 9 with T = 7 held from 125 C: Kvco 952 MHz/V at VCTRL 0.394 V, pump 71.6 and 71.7 uA, ss_cold_low_rc passives, ring lag 1.38 ns at -40 C; schematic, blocks bench runs at ss_cold_low_rc, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.40192
     - no row
     - 
     - model, linear loop at 125 C on band 9 with T = 7 held from 125 C: Kvco 583 MHz/V at VCTRL 0.379 V, pump 95.4 and 97.4 uA, ss_cold_low_rc passives, ring lag 2.43 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives
   * - cpu_minutes
     - 14.5592
     - no row
     - 
     - this bench at ss_cold_low_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner

ff_hot_high_rc: ff devices, 125 C, 0.735 V, R x1.2, C x1.2
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 3.12315
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.22983
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 86.2993
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - 19.4195
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ff_hot_high_rc on band 16, 0.70 % drift charged
   * - spread_headroom_structure_mhz
     - 21.0822
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 16, the same drift charged
   * - preset_transient_ghz
     - 3.97457
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 16 with VCTRL preset to VMID
   * - run_band_code
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 16
   * - cal_on_transient_ghz
     - 4.502
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 16 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.85652
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 16 at VCTRL 0.0200 V
   * - band_top_transient_ghz
     - 4.12091
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 16 at VCTRL 0.6316 V
   * - cal_step_counts
     - 67.512
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 16, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - 0.697765
     - no row
     - 
     - schematic, ring runs on band 16 with VCTRL preset to VMID: 4.0023 GHz at -40 C against 3.9746 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 0.697765
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.12315
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.03789
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_32_low_ghz
     - 4.43347
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.41904
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_31_high_ghz
     - 4.61603
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.56787
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_63_high_ghz
     - 5.22983
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.25717
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_fit_error_mhz
     - 85.256
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - window_high_v
     - 0.631639
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - vmid_v
     - 0.362961
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc
   * - band_code
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.97099
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 39.2782
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 930.916
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 104.016
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.94943
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_hot_high_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 70.2553
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 16, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 37.7223
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 95.7333
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - icp_down_ua
     - 95.9493
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - kvdd_ghz_per_v
     - 0.370986
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.0417905
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.486
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.82
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc: ring on band 16, VCTRL stepped 20 mV across 0.446 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 16
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 8
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 8.592
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 2151)
   * - spread_record_us
     - 52.39
     - no row
     - 
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493827
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8936
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.191292
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.444899
     - no row
     - 
     - model, fitted law on band 16
   * - kvco_mhz_per_v
     - 353.631
     - no row
     - 
     - model, fitted law on band 16
   * - bandwidth_mhz
     - 3.77923
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 1.82 ns
   * - phase_margin_deg
     - 61.0743
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 1.82 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.7954
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 1.82 ns
   * - closed_loop_3db_mhz
     - 5.98365
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 1.82 ns
   * - supply_jitter_pp_ps
     - 3.36957
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 16
   * - random_jitter_ps
     - 2.20374
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.1276
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.945725
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.54714
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.451493
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.294298
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0661628
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0409236
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.218793
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0086597
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00245
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 923.037
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.1124
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 24
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.40678
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_high_rc
   * - vtoi_compliance_v
     - 0.570957
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_high_rc, output current 5 % down on band 24 at VCTRL 0.631 V
   * - vtoi_headroom_mv
     - 164.177
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.97084
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 358.148
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -27.564
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.362961
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 111.736
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 16
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.370986
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 3.17081
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (16, 17, 18, 20, 24, 32), with CAL on 16 and 17, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 9.81956
     - no row
     - 
     - a quarter of the band step at band 16, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0807269
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives
   * - gain_trim_cold_code
     - 3
     - no row
     - 
     - T that the gain trim maps from the CAL step of 96.8 counts on band 16 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 0.992119
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ff_hot_high_rc process, supply and passives and -40 C: ring on band 16, VCTRL stepped 20 mV across 0.425 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, blocks bench runs at ff_hot_high_rc
   * - gain_trim_hot_code
     - 9
     - no row
     - 
     - T that the gain trim maps from the CAL step of 67.5 counts on band 16 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 1.82
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc: ring on band 16, VCTRL stepped 20 mV across 0.446 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.72101
     - no row
     - 
     - model, linear loop at -40 C on band 16 with T = 3 held from -40 C: Kvco 558 MHz/V at VCTRL 0.425 V, pump 59.6 and 59.6 uA, ff_hot_high_rc passives, ring lag 0.99 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives
   * - bandwidth_trim_cold_loop_hot_mhz
     - 2.73483
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 16 with T = 3 held from -40 C: Kvco 351 MHz/V at VCTRL 0.446 V, pump 68.2 and 68.0 uA, ff_hot_high_rc passives, ring lag 1.82 ns at 125 C; schematic, blocks bench runs at ff_hot_high_rc
   * - phase_margin_trim_cold_loop_hot_deg
     - 63.5349
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 16 with T = 3 held from -40 C: Kvco 351 MHz/V at VCTRL 0.446 V, pump 68.2 and 68.0 uA, ff_hot_high_rc passives, ring lag 1.82 ns at 125 C; schematic, blocks bench runs at ff_hot_high_rc, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.33552
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 16 with T = 9 held from 125 C: Kvco 558 MHz/V at VCTRL 0.425 V, pump 89.0 and 89.1 uA, ff_hot_high_rc passives, ring lag 0.99 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives
   * - phase_margin_trim_hot_loop_cold_deg
     - 57.0761
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 16 with T = 9 held from 125 C: Kvco 558 MHz/V at VCTRL 0.425 V, pump 89.0 and 89.1 uA, ff_hot_high_rc passives, ring lag 0.99 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 3.9467
     - no row
     - 
     - model, linear loop at 125 C on band 16 with T = 9 held from 125 C: Kvco 351 MHz/V at VCTRL 0.446 V, pump 101.2 and 101.5 uA, ff_hot_high_rc passives, ring lag 1.82 ns at 125 C; schematic, blocks bench runs at ff_hot_high_rc
   * - cpu_minutes
     - 14.0007
     - no row
     - 
     - this bench at ff_hot_high_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner

tt_low_rc: tt devices, 25 C, 0.7 V, R x0.8, C x0.8
--------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 3.26446
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.96393
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 90.0259
     - met
     - at least 0 %
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 128.071
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at tt_low_rc on band 7, 1.07 % drift charged
   * - spread_headroom_structure_mhz
     - 111.131
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, the same drift charged
   * - preset_transient_ghz
     - 3.96198
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 with VCTRL preset to VMID
   * - run_band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 7
   * - cal_on_transient_ghz
     - 4.78871
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.71035
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 at VCTRL 0.0288 V
   * - band_top_transient_ghz
     - 4.31171
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 at VCTRL 0.6136 V
   * - cal_step_counts
     - 105.821
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - -0.473008
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 3.9432 GHz at -40 C against 3.9620 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - 1.07208
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 4.0045 GHz at 125 C against 3.9620 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - 1.07208
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.25687
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.15462
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_32_low_ghz
     - 5.02066
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.99753
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_31_high_ghz
     - 5.29571
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.21569
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_63_high_ghz
     - 5.94722
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.9684
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_fit_error_mhz
     - 102.25
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0287891
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - window_high_v
     - 0.613647
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - vmid_v
     - 0.342891
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc
   * - band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.96099
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 59.6657
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1378.01
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 108.385
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.22673
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at tt_low_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 106.613
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 25.1061
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 64.4122
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - icp_down_ua
     - 64.4435
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - kvdd_ghz_per_v
     - 0.509234
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0229418
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 36.3391
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.42337
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc: ring on band 7, VCTRL stepped 20 mV across 0.397 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 7
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 2
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 8.848
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 2215)
   * - spread_record_us
     - 52.134
     - no row
     - 
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493398
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8546
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.210709
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.393882
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 742.692
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 3.8125
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.42 ns
   * - phase_margin_deg
     - 60.1937
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.42 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 62.9387
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.42 ns
   * - closed_loop_3db_mhz
     - 5.60249
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.42 ns
   * - supply_jitter_pp_ps
     - 4.27995
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.5647
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.05467
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.19119
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.86711
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.678232
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.307722
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0627883
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0371859
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.219925
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0108154
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99965
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1347.07
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -92.2653
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 11
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.423497
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_low_rc
   * - vtoi_compliance_v
     - 0.567784
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_low_rc, output current 5 % down on band 11 at VCTRL 0.590 V
   * - vtoi_headroom_mv
     - 144.286
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.96195
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 749.599
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -67.7314
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.342891
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 78.6533
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.509234
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 4.12137
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (4, 6, 7, 8, 16, 32), with CAL on 7 and 8, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 14.9164
     - no row
     - 
     - a quarter of the band step at band 7, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0690743
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - gain_trim_cold_code
     - 1
     - no row
     - 
     - T that the gain trim maps from the CAL step of 116.5 counts on band 9 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 0.99317
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_low_rc process, supply and passives and -40 C: ring on band 7, VCTRL stepped 20 mV across 0.474 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - gain_trim_hot_code
     - 5
     - no row
     - 
     - T that the gain trim maps from the CAL step of 87.6 counts on band 7 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 2.99322
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_low_rc process, supply and passives and 125 C: ring on band 9, VCTRL stepped 20 mV across 0.204 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.74856
     - no row
     - 
     - model, linear loop at -40 C on band 9 with T = 1 held from -40 C: Kvco 887 MHz/V at VCTRL 0.320 V, pump 52.9 and 53.0 uA, tt_low_rc passives, ring lag 0.99 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - bandwidth_trim_cold_loop_hot_mhz
     - 2.93721
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 9 with T = 1 held from -40 C: Kvco 555 MHz/V at VCTRL 0.204 V, pump 64.4 and 64.0 uA, tt_low_rc passives, ring lag 2.99 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - phase_margin_trim_cold_loop_hot_deg
     - 56.3401
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 9 with T = 1 held from -40 C: Kvco 555 MHz/V at VCTRL 0.204 V, pump 64.4 and 64.0 uA, tt_low_rc passives, ring lag 2.99 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.28613
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 7 with T = 5 held from 125 C: Kvco 898 MHz/V at VCTRL 0.474 V, pump 76.1 and 76.2 uA, tt_low_rc passives, ring lag 0.99 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - phase_margin_trim_hot_loop_cold_deg
     - 61.3445
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 7 with T = 5 held from 125 C: Kvco 898 MHz/V at VCTRL 0.474 V, pump 76.1 and 76.2 uA, tt_low_rc passives, ring lag 0.99 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.18914
     - no row
     - 
     - model, linear loop at 125 C on band 7 with T = 5 held from 125 C: Kvco 549 MHz/V at VCTRL 0.396 V, pump 96.7 and 97.3 uA, tt_low_rc passives, ring lag 2.99 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - cpu_minutes
     - 16.8639
     - no row
     - 
     - this bench at tt_low_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner

tt_high_rc: tt devices, 25 C, 0.7 V, R x1.2, C x1.2
---------------------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 2.78469
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.42995
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 89.8091
     - met
     - at least 0 %
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 58.256
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at tt_high_rc on band 19, 0.92 % drift charged
   * - spread_headroom_structure_mhz
     - 63.4295
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 19, the same drift charged
   * - preset_transient_ghz
     - 3.98949
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 with VCTRL preset to VMID
   * - run_band_code
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 19
   * - cal_on_transient_ghz
     - 4.60048
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.82046
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 at VCTRL 0.0200 V
   * - band_top_transient_ghz
     - 4.22228
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 at VCTRL 0.6208 V
   * - cal_step_counts
     - 78.2069
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - 0.922715
     - no row
     - 
     - schematic, ring runs on band 19 with VCTRL preset to VMID: 4.0263 GHz at -40 C against 3.9895 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - 0.447462
     - no row
     - 
     - schematic, ring runs on band 19 with VCTRL preset to VMID: 4.0073 GHz at 125 C against 3.9895 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - 0.922715
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.78469
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.68352
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_32_low_ghz
     - 4.37894
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.36977
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_31_high_ghz
     - 4.66519
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.61432
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_63_high_ghz
     - 5.42174
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.45113
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_fit_error_mhz
     - 101.176
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - window_high_v
     - 0.620796
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - vmid_v
     - 0.34524
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc
   * - band_code
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.98677
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 45.4258
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 926.114
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 80.8015
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.25183
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at tt_high_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 81.3381
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 19, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 44.6495
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 62.7622
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - icp_down_ua
     - 62.8476
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - kvdd_ghz_per_v
     - 0.495523
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0183942
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.4361
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.59674
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc: ring on band 19, VCTRL stepped 20 mV across 0.371 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 19
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 6
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.792
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1951)
   * - spread_record_us
     - 53.19
     - no row
     - 
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.49389
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8934
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.165729
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.369611
     - no row
     - 
     - model, fitted law on band 19
   * - kvco_mhz_per_v
     - 524.738
     - no row
     - 
     - model, fitted law on band 19
   * - bandwidth_mhz
     - 3.68421
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.60 ns
   * - phase_margin_deg
     - 61.6588
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.60 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 64.3114
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.60 ns
   * - closed_loop_3db_mhz
     - 5.76891
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.60 ns
   * - supply_jitter_pp_ps
     - 4.12574
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 19
   * - random_jitter_ps
     - 2.78039
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.1084
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.24448
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.10256
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.651044
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.321967
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0588545
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0348562
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.218474
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0104718
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00126
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 899.608
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -91.6208
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 24
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.421613
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_high_rc
   * - vtoi_compliance_v
     - 0.568156
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_high_rc, output current 5 % down on band 24 at VCTRL 0.614 V
   * - vtoi_headroom_mv
     - 146.543
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.98718
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 527.217
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -50.854
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.34524
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 87.2479
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 19
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.495523
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 1.83292
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (16, 18, 19, 20, 24, 32), with CAL on 19 and 20, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 11.3564
     - no row
     - 
     - a quarter of the band step at band 19, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0403497
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - gain_trim_cold_code
     - 4
     - no row
     - 
     - T that the gain trim maps from the CAL step of 90.8 counts on band 19 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 1.31928
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_high_rc process, supply and passives and -40 C: ring on band 19, VCTRL stepped 20 mV across 0.338 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - gain_trim_hot_code
     - 10
     - no row
     - 
     - T that the gain trim maps from the CAL step of 64.5 counts on band 19 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 2.28772
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_high_rc process, supply and passives and 125 C: ring on band 19, VCTRL stepped 20 mV across 0.361 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.68531
     - no row
     - 
     - model, linear loop at -40 C on band 19 with T = 4 held from -40 C: Kvco 643 MHz/V at VCTRL 0.338 V, pump 51.3 and 51.3 uA, tt_high_rc passives, ring lag 1.32 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - bandwidth_trim_cold_loop_hot_mhz
     - 2.89166
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 19 with T = 4 held from -40 C: Kvco 398 MHz/V at VCTRL 0.361 V, pump 63.8 and 63.7 uA, tt_high_rc passives, ring lag 2.29 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - phase_margin_trim_cold_loop_hot_deg
     - 62.8088
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 19 with T = 4 held from -40 C: Kvco 398 MHz/V at VCTRL 0.361 V, pump 63.8 and 63.7 uA, tt_high_rc passives, ring lag 2.29 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.16519
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 19 with T = 10 held from 125 C: Kvco 643 MHz/V at VCTRL 0.338 V, pump 74.5 and 74.7 uA, tt_high_rc passives, ring lag 1.32 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - phase_margin_trim_hot_loop_cold_deg
     - 57.0792
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 19 with T = 10 held from 125 C: Kvco 643 MHz/V at VCTRL 0.338 V, pump 74.5 and 74.7 uA, tt_high_rc passives, ring lag 1.32 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, half a reference period of sampling delay
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.06692
     - no row
     - 
     - model, linear loop at 125 C on band 19 with T = 10 held from 125 C: Kvco 398 MHz/V at VCTRL 0.361 V, pump 92.2 and 92.6 uA, tt_high_rc passives, ring lag 2.29 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - cpu_minutes
     - 16.8913
     - no row
     - 
     - this bench at tt_high_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner
