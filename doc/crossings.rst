Blocks bench at the crossings
=============================

The whole blocks bench was run on the schematic at the crossings of the corner ranges below, each with a
header written for it in place of signoff's and 4 crossings side by side (``make crossings-record`` at
commit ffbaea6). Each figure is judged against the blocks bench's rows, which are locked at the three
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
     - 2.85444
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 4.79648
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 83.002
     - met
     - at least 0 %
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - 22.7585
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ss_hot on band 22, 0.12 % drift charged
   * - spread_headroom_structure_mhz
     - 30.7043
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 22, the same drift charged
   * - preset_transient_ghz
     - 3.95472
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 22 with VCTRL preset to VMID
   * - run_band_code
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 22
   * - cal_on_transient_ghz
     - 4.48932
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 22 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.8415
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 22 at VCTRL 0.0317 V
   * - band_top_transient_ghz
     - 4.03103
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 22 at VCTRL 0.5140 V
   * - cal_step_counts
     - 68.4293
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_hot, band 22, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - 0.120958
     - no row
     - 
     - schematic, ring runs on band 22 with VCTRL preset to VMID: 3.9595 GHz at -40 C against 3.9547 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 0.120958
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.85444
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.79392
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_32_low_ghz
     - 4.18205
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.1624
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_31_high_ghz
     - 4.328
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.27904
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_63_high_ghz
     - 4.79648
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 4.80518
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_fit_error_mhz
     - 60.5193
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0317328
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 8
   * - window_high_v
     - 0.513977
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 8
   * - vmid_v
     - 0.325616
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot
   * - band_code
     - 22
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.9733
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 35.037
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 918.609
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per volt at VMID
   * - dac_unit_ua
     - 69.9083
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.62467
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ss_hot that bracket 4 GHz
   * - cal_step_structure_counts
     - 69.9447
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 22, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 39.5935
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 88.0204
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 8
   * - icp_down_ua
     - 88.5769
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 8
   * - kvdd_ghz_per_v
     - 0.594083
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0365824
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 46.5965
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 2.79697
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot: ring on band 23, VCTRL stepped 20 mV across 0.306 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 23
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 8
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
     - 0.493556
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8887
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.210728
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.307463
     - no row
     - 
     - model, fitted law on band 23
   * - kvco_mhz_per_v
     - 443.687
     - no row
     - 
     - model, fitted law on band 23
   * - bandwidth_mhz
     - 4.30466
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.80 ns
   * - phase_margin_deg
     - 57.8281
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.80 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 60.9275
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.80 ns
   * - closed_loop_3db_mhz
     - 7.18338
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, ring lag 2.80 ns
   * - supply_jitter_pp_ps
     - 5.1191
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 23
   * - random_jitter_ps
     - 2.20409
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.00671
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.0289
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.54997
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.498905
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.355355
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0773163
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0437254
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.22049
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00539515
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.98079
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 829.674
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.4607
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 34
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.476785
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_hot
   * - vtoi_compliance_v
     - 0.487567
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_hot, output current 5 % down on band 34 at VCTRL 0.507 V
   * - vtoi_headroom_mv
     - 10.7816
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.97407
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 451.18
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -64.6554
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_v0_v
     - 0.325616
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vunit_mv
     - 76.1023
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 22
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_calunits
     - 20.6018
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 21.16 units measured on bands 22 and 23
   * - model_kvdd_ghz_per_v
     - 0.594083
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_fit_error_mhz
     - 4.89269
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (16, 20, 22, 23, 24, 32), with CAL on 22 and 23, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 8.75926
     - no row
     - 
     - a quarter of the band step at band 22, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.139643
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
     - T that the gain trim maps from the CAL step of 78.7 counts on band 23 at -40 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 7
   * - vctrl_lag_cold_ns
     - 1.58666
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ss_hot process, supply and passives and -40 C: ring on band 22, VCTRL stepped 20 mV across 0.394 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 22
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, blocks bench runs at ss_hot
   * - gain_trim_hot_code
     - 9
     - no row
     - 
     - T that the gain trim maps from the CAL step of 68.4 counts on band 22 at 125 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 8
   * - vctrl_lag_hot_ns
     - 2.79697
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot: ring on band 23, VCTRL stepped 20 mV across 0.306 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.628
     - no row
     - 
     - model, linear loop at -40 C on band 23 with T held from -40 C (T = 6 gives 3.63 MHz, 61.8 deg, pump 46.1 and 46.1 uA, T = 7 gives 3.85 MHz, 61.2 deg, pump 49.1 and 49.2 uA): Kvco 703 MHz/V at VCTRL 0.325 V, ss_hot passives, ring lag 1.59 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.51043
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 23 with T held from -40 C (T = 6 gives 3.51 MHz, 60.6 deg, pump 78.1 and 78.4 uA, T = 7 gives 3.72 MHz, 60.0 deg, pump 83.1 and 83.5 uA): Kvco 400 MHz/V at VCTRL 0.306 V, ss_hot passives, ring lag 2.80 ns at 125 C; schematic, blocks bench runs at ss_hot, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 59.9661
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 23 with T held from -40 C (T = 6 gives 3.51 MHz, 60.6 deg, pump 78.1 and 78.4 uA, T = 7 gives 3.72 MHz, 60.0 deg, pump 83.1 and 83.5 uA): Kvco 400 MHz/V at VCTRL 0.306 V, ss_hot passives, ring lag 2.80 ns at 125 C; schematic, blocks bench runs at ss_hot, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 4.34872
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 22 with T held from 125 C (T = 8 gives 4.13 MHz, 60.3 deg, pump 53.0 and 53.0 uA, T = 9 gives 4.35 MHz, 59.5 deg, pump 56.1 and 56.1 uA): Kvco 705 MHz/V at VCTRL 0.394 V, ss_hot passives, ring lag 1.59 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 59.546
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 22 with T held from 125 C (T = 8 gives 4.13 MHz, 60.3 deg, pump 53.0 and 53.0 uA, T = 9 gives 4.35 MHz, 59.5 deg, pump 56.1 and 56.1 uA): Kvco 705 MHz/V at VCTRL 0.394 V, ss_hot passives, ring lag 1.59 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ss_hot process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.23913
     - no row
     - 
     - model, linear loop at 125 C on band 22 with T held from 125 C (T = 8 gives 4.04 MHz, 58.8 deg, pump 89.0 and 90.8 uA, T = 9 gives 4.24 MHz, 58.1 deg, pump 93.7 and 95.9 uA): Kvco 406 MHz/V at VCTRL 0.392 V, ss_hot passives, ring lag 2.80 ns at 125 C; schematic, blocks bench runs at ss_hot, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 21.5968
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
     - 3.24188
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.43587
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 85.8514
     - met
     - at least 0 %
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 103.975
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ff_cold on band 7, 0.94 % drift charged
   * - spread_headroom_structure_mhz
     - 94.3506
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, the same drift charged
   * - preset_transient_ghz
     - 4.01287
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 with VCTRL preset to VMID
   * - run_band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 7
   * - cal_on_transient_ghz
     - 4.75972
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.72672
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 at VCTRL 0.0200 V
   * - band_top_transient_ghz
     - 4.21935
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7 at VCTRL 0.6192 V
   * - cal_step_counts
     - 95.5965
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_cold, band 7, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_hot_pct
     - 0.944004
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 4.0508 GHz at 125 C against 4.0129 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 0.944004
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.24188
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.10887
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_32_low_ghz
     - 5.23686
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 5.22229
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_31_high_ghz
     - 5.66069
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.56984
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_63_high_ghz
     - 6.48729
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.53005
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_fit_error_mhz
     - 133.005
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 4
   * - window_high_v
     - 0.619161
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 4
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
     - 4.01261
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 66.7461
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1383.84
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per volt at VMID
   * - dac_unit_ua
     - 127.631
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.44329
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_cold that bracket 4 GHz
   * - cal_step_structure_counts
     - 93.6135
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 32.3422
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 62.6666
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 4
   * - icp_down_ua
     - 62.7311
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 4
   * - kvdd_ghz_per_v
     - 0.516395
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.000111078
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 30.8163
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 0.894141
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
     - 4
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.792
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1951)
   * - spread_record_us
     - 53.19
     - no row
     - 
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493485
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8521
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.203506
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.344422
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 727.483
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 3.65333
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns
   * - phase_margin_deg
     - 60.6439
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.2743
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns
   * - closed_loop_3db_mhz
     - 5.29066
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, ring lag 0.89 ns
   * - supply_jitter_pp_ps
     - 4.11067
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.94747
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.06489
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.20269
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.31946
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.794062
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.304525
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0519819
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0321523
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0160394
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.229148
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0170753
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99826
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1354.01
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -90.4052
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 7
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.394297
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_cold
   * - vtoi_compliance_v
     - 0.625386
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_cold, output current 5 % down on band 7 at VCTRL 0.659 V
   * - vtoi_headroom_mv
     - 231.089
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.01287
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 725.659
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -51.4658
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_v0_v
     - 0.362136
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vunit_mv
     - 92.2299
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_calunits
     - 11.8395
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 11.82 units measured on bands 6 and 7
   * - model_kvdd_ghz_per_v
     - 0.516395
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_fit_error_mhz
     - 0.899915
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (4, 6, 7, 8, 16, 32), with CAL on 6 and 7, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 16.6865
     - no row
     - 
     - a quarter of the band step at band 7, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0134827
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, blocks bench runs at ff_cold
   * - gain_trim_cold_code
     - 4
     - no row
     - 
     - T that the gain trim maps from the CAL step of 95.6 counts on band 7 at -40 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 3
   * - vctrl_lag_cold_ns
     - 0.894141
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold: ring on band 7, VCTRL stepped 20 mV across 0.345 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives
   * - gain_trim_hot_code
     - 4
     - no row
     - 
     - T that the gain trim maps from the CAL step of 93.9 counts on band 7 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 1.67991
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ff_cold process, supply and passives and 125 C: ring on band 7, VCTRL stepped 20 mV across 0.335 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.41786
     - no row
     - 
     - model, linear loop at -40 C on band 7 with T held from -40 C (T = 3 gives 3.42 MHz, 60.1 deg, pump 57.9 and 57.9 uA, T = 4 gives 3.67 MHz, 60.7 deg, pump 62.7 and 62.7 uA): Kvco 731 MHz/V at VCTRL 0.345 V, ff_cold passives, ring lag 0.89 ns at -40 C; schematic, blocks bench runs at ff_cold, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.8249
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 7 with T held from -40 C (T = 3 gives 3.82 MHz, 59.9 deg, pump 100.3 and 100.1 uA, T = 4 gives 4.10 MHz, 60.1 deg, pump 108.5 and 108.3 uA): Kvco 479 MHz/V at VCTRL 0.335 V, ff_cold passives, ring lag 1.68 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 59.8577
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 7 with T held from -40 C (T = 3 gives 3.82 MHz, 59.9 deg, pump 100.3 and 100.1 uA, T = 4 gives 4.10 MHz, 60.1 deg, pump 108.5 and 108.3 uA): Kvco 479 MHz/V at VCTRL 0.335 V, ff_cold passives, ring lag 1.68 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 3.66802
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 7 with T held from 125 C (T = 4 gives 3.67 MHz, 60.7 deg, pump 62.7 and 62.7 uA): Kvco 731 MHz/V at VCTRL 0.345 V, ff_cold passives, ring lag 0.89 ns at -40 C; schematic, blocks bench runs at ff_cold, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 60.6717
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 7 with T held from 125 C (T = 4 gives 3.67 MHz, 60.7 deg, pump 62.7 and 62.7 uA): Kvco 731 MHz/V at VCTRL 0.345 V, ff_cold passives, ring lag 0.89 ns at -40 C; schematic, blocks bench runs at ff_cold, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.10494
     - no row
     - 
     - model, linear loop at 125 C on band 7 with T held from 125 C (T = 4 gives 4.10 MHz, 60.1 deg, pump 108.5 and 108.3 uA): Kvco 479 MHz/V at VCTRL 0.335 V, ff_cold passives, ring lag 1.68 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ff_cold process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 23.6525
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
     - 3.4894
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.50332
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 83.0399
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 15.547
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd on band 7, 1.58 % drift charged
   * - spread_headroom_structure_mhz
     - -8.33842
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, the same drift charged
   * - preset_transient_ghz
     - 4.00454
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 with VCTRL preset to VMID
   * - run_band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 7
   * - cal_on_transient_ghz
     - 4.73261
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.84922
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 at VCTRL 0.0241 V
   * - band_top_transient_ghz
     - 4.16867
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7 at VCTRL 0.5455 V
   * - cal_step_counts
     - 93.1933
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_low_vdd, band 7, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - -1.583
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 3.9412 GHz at -40 C against 4.0045 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - -1.583
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.49713
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.43894
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_32_low_ghz
     - 4.9176
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.88587
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_31_high_ghz
     - 5.03889
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.96073
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_63_high_ghz
     - 5.4935
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.50026
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_fit_error_mhz
     - 78.1583
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0240597
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 4
   * - window_high_v
     - 0.54545
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 4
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
     - 4.00713
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 50.2721
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1380.46
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per volt at VMID
   * - dac_unit_ua
     - 121.993
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.89098
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_hot_low_vdd that bracket 4 GHz
   * - cal_step_structure_counts
     - 95.8711
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 34.043
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 104.034
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 4
   * - icp_down_ua
     - 104.01
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 4
   * - kvdd_ghz_per_v
     - 0.4327
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0137792
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.6376
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.7491
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd: ring on band 7, VCTRL stepped 20 mV across 0.311 V from a source, read as the loop bench reads it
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
     - 4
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
     - 0.493216
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8594
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.243078
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.312617
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 552.78
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 4.50246
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.75 ns
   * - phase_margin_deg
     - 60.1834
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.75 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.4252
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.75 ns
   * - closed_loop_3db_mhz
     - 6.75443
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, ring lag 1.75 ns
   * - supply_jitter_pp_ps
     - 3.58495
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.08791
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.00132
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.91931
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.47284
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.503255
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.2827
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0812186
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0459323
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.21922
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0112619
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99833
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1338.6
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.6701
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 14
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.407358
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_low_vdd
   * - vtoi_compliance_v
     - 0.504295
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_low_vdd, output current 5 % down on band 14 at VCTRL 0.465 V
   * - vtoi_headroom_mv
     - 96.9373
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00735
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 551.568
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -45.5439
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_v0_v
     - 0.325925
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vunit_mv
     - 88.3709
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_calunits
     - 17.5551
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 20.31 units measured on bands 6 and 7
   * - model_kvdd_ghz_per_v
     - 0.4327
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_fit_error_mhz
     - 8.52249
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (4, 6, 7, 8, 16, 32), with CAL on 6 and 7, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 12.568
     - no row
     - 
     - a quarter of the band step at band 7, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.169527
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives
   * - gain_trim_cold_code
     - 4
     - no row
     - 
     - T that the gain trim maps from the CAL step of 91.5 counts on band 9 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 0.837988
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ff_hot_low_vdd process, supply and passives and -40 C: ring on band 7, VCTRL stepped 20 mV across 0.482 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, blocks bench runs at ff_hot_low_vdd
   * - gain_trim_hot_code
     - 4
     - no row
     - 
     - T that the gain trim maps from the CAL step of 93.2 counts on band 7 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 1.7491
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd: ring on band 7, VCTRL stepped 20 mV across 0.311 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.68008
     - no row
     - 
     - model, linear loop at -40 C on band 9 with T held from -40 C (T = 4 gives 3.68 MHz, 60.8 deg, pump 60.0 and 60.1 uA): Kvco 766 MHz/V at VCTRL 0.304 V, ff_hot_low_vdd passives, ring lag 0.84 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.09939
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 9 with T held from -40 C (T = 4 gives 3.10 MHz, 58.2 deg, pump 78.1 and 75.5 uA): Kvco 493 MHz/V at VCTRL 0.106 V, ff_hot_low_vdd passives, ring lag 1.75 ns at 125 C; schematic, blocks bench runs at ff_hot_low_vdd, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 58.2208
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 9 with T held from -40 C (T = 4 gives 3.10 MHz, 58.2 deg, pump 78.1 and 75.5 uA): Kvco 493 MHz/V at VCTRL 0.106 V, ff_hot_low_vdd passives, ring lag 1.75 ns at 125 C; schematic, blocks bench runs at ff_hot_low_vdd, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 3.94014
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 7 with T held from 125 C (T = 4 gives 3.94 MHz, 61.2 deg, pump 62.2 and 62.1 uA): Kvco 798 MHz/V at VCTRL 0.482 V, ff_hot_low_vdd passives, ring lag 0.84 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 61.1816
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 7 with T held from 125 C (T = 4 gives 3.94 MHz, 61.2 deg, pump 62.2 and 62.1 uA): Kvco 798 MHz/V at VCTRL 0.482 V, ff_hot_low_vdd passives, ring lag 0.84 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_low_vdd process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 3.99549
     - no row
     - 
     - model, linear loop at 125 C on band 7 with T held from 125 C (T = 4 gives 4.00 MHz, 59.9 deg, pump 104.0 and 104.0 uA): Kvco 485 MHz/V at VCTRL 0.311 V, ff_hot_low_vdd passives, ring lag 1.75 ns at 125 C; schematic, blocks bench runs at ff_hot_low_vdd, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 21.5324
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
     - 2.98393
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.06779
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 90.8399
     - met
     - at least 0 %
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 203.768
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ss_cold_low_rc on band 10, 0.61 % drift charged
   * - spread_headroom_structure_mhz
     - 195.179
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 10, the same drift charged
   * - preset_transient_ghz
     - 4.00411
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 with VCTRL preset to VMID
   * - run_band_code
     - 10
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 10
   * - cal_on_transient_ghz
     - 4.91699
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.69342
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 at VCTRL 0.0299 V
   * - band_top_transient_ghz
     - 4.3759
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10 at VCTRL 0.5901 V
   * - cal_step_counts
     - 116.848
     - no row
     - 
     - schematic, ring runs of the blocks bench at ss_cold_low_rc, band 10, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_hot_pct
     - 0.610524
     - no row
     - 
     - schematic, ring runs on band 10 with VCTRL preset to VMID: 4.0286 GHz at 125 C against 4.0041 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 0.610524
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.97302
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.86885
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_32_low_ghz
     - 4.93236
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.91536
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_31_high_ghz
     - 5.30159
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.22393
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_63_high_ghz
     - 6.053
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.06144
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_fit_error_mhz
     - 104.169
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0299349
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 1
   * - window_high_v
     - 0.590132
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 1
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
     - 3.99716
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 62.4699
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1368.03
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 84.7797
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 2.80364
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ss_cold_low_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 120.1
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 10, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 17.3019
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 48.07
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 1
   * - icp_down_ua
     - 48.0746
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 1
   * - kvdd_ghz_per_v
     - 0.647726
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0526168
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.6134
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.37407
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
     - 1
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.536
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1887)
   * - spread_record_us
     - 53.446
     - no row
     - 
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.49344
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.855
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.209769
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.328328
     - no row
     - 
     - model, fitted law on band 10
   * - kvco_mhz_per_v
     - 993.186
     - no row
     - 
     - model, fitted law on band 10
   * - bandwidth_mhz
     - 3.80509
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.37 ns
   * - phase_margin_deg
     - 60.2509
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.37 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 62.9906
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.37 ns
   * - closed_loop_3db_mhz
     - 5.58396
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, ring lag 1.37 ns
   * - supply_jitter_pp_ps
     - 5.67213
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 10
   * - random_jitter_ps
     - 3.03035
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.00594
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.42328
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.28586
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.890517
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.349995
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0579091
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0327499
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0160394
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.216186
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00907211
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00671
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1327.96
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -90.4958
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 13
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.433365
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_cold_low_rc
   * - vtoi_compliance_v
     - 0.553917
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_cold_low_rc, output current 5 % down on band 13 at VCTRL 0.553 V
   * - vtoi_headroom_mv
     - 120.552
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.99668
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 993.896
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -106.138
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.324981
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 61.972
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 10
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_calunits
     - 17.2678
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 18.10 units measured on bands 9 and 10
   * - model_kvdd_ghz_per_v
     - 0.647726
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 4.14168
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (8, 9, 10, 12, 16, 32), with CAL on 9 and 10, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 15.6175
     - no row
     - 
     - a quarter of the band step at band 10, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0662988
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 10
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, blocks bench runs at ss_cold_low_rc
   * - gain_trim_cold_code
     - 1
     - no row
     - 
     - T that the gain trim maps from the CAL step of 116.8 counts on band 10 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 1.37407
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc: ring on band 10, VCTRL stepped 20 mV across 0.328 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives
   * - gain_trim_hot_code
     - 4
     - no row
     - 
     - T that the gain trim maps from the CAL step of 89.0 counts on band 9 at 125 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 5
   * - vctrl_lag_hot_ns
     - 2.42887
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ss_cold_low_rc process, supply and passives and 125 C: ring on band 10, VCTRL stepped 20 mV across 0.294 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.6635
     - no row
     - 
     - model, linear loop at -40 C on band 10 with T held from -40 C (T = 1 gives 3.66 MHz, 60.0 deg, pump 48.1 and 48.1 uA): Kvco 952 MHz/V at VCTRL 0.328 V, ss_cold_low_rc passives, ring lag 1.37 ns at -40 C; schematic, blocks bench runs at ss_cold_low_rc, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.59763
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 10 with T held from -40 C (T = 1 gives 3.60 MHz, 58.5 deg, pump 78.1 and 77.9 uA): Kvco 576 MHz/V at VCTRL 0.294 V, ss_cold_low_rc passives, ring lag 2.43 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 58.5491
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 10 with T held from -40 C (T = 1 gives 3.60 MHz, 58.5 deg, pump 78.1 and 77.9 uA): Kvco 576 MHz/V at VCTRL 0.294 V, ss_cold_low_rc passives, ring lag 2.43 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 5.02148
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 9 with T held from 125 C (T = 4 gives 4.70 MHz, 60.8 deg, pump 63.1 and 63.2 uA, T = 5 gives 5.02 MHz, 60.7 deg, pump 67.9 and 67.9 uA): Kvco 953 MHz/V at VCTRL 0.394 V, ss_cold_low_rc passives, ring lag 1.37 ns at -40 C; schematic, blocks bench runs at ss_cold_low_rc, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 60.749
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 9 with T held from 125 C (T = 4 gives 4.70 MHz, 60.8 deg, pump 63.1 and 63.2 uA, T = 5 gives 5.02 MHz, 60.7 deg, pump 67.9 and 67.9 uA): Kvco 953 MHz/V at VCTRL 0.394 V, ss_cold_low_rc passives, ring lag 1.37 ns at -40 C; schematic, blocks bench runs at ss_cold_low_rc, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.90452
     - no row
     - 
     - model, linear loop at 125 C on band 9 with T held from 125 C (T = 4 gives 4.61 MHz, 59.1 deg, pump 101.4 and 103.5 uA, T = 5 gives 4.90 MHz, 58.9 deg, pump 108.0 and 111.1 uA): Kvco 577 MHz/V at VCTRL 0.379 V, ss_cold_low_rc passives, ring lag 2.43 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at ss_cold_low_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 22.6978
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
     - 3.1243
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.23094
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 86.0542
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - 1.23294
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at ff_hot_high_rc on band 17, 1.08 % drift charged
   * - spread_headroom_structure_mhz
     - 3.75179
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 17, the same drift charged
   * - preset_transient_ghz
     - 4.01184
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 17 with VCTRL preset to VMID
   * - run_band_code
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 17
   * - cal_on_transient_ghz
     - 4.53899
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 17 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.89666
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 17 at VCTRL 0.0200 V
   * - band_top_transient_ghz
     - 4.15158
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 17 at VCTRL 0.6305 V
   * - cal_step_counts
     - 67.475
     - no row
     - 
     - schematic, ring runs of the blocks bench at ff_hot_high_rc, band 17, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - 1.08168
     - no row
     - 
     - schematic, ring runs on band 17 with VCTRL preset to VMID: 4.0552 GHz at -40 C against 4.0118 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 1.08168
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.1243
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.03772
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_32_low_ghz
     - 4.43019
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.41884
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_31_high_ghz
     - 4.60954
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.56477
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_63_high_ghz
     - 5.23094
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.2552
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_fit_error_mhz
     - 86.5741
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - window_high_v
     - 0.63046
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - vmid_v
     - 0.362961
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc
   * - band_code
     - 17
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.00733
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 38.6011
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 931.097
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 104.017
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.95595
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_hot_high_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 70.5003
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 17, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 37.6467
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 95.2703
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - icp_down_ua
     - 95.2356
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 8
   * - kvdd_ghz_per_v
     - 0.365332
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.0401038
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.485
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 2.0507
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc: ring on band 17, VCTRL stepped 20 mV across 0.342 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 17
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
     - 8.848
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 2215)
   * - spread_record_us
     - 52.134
     - no row
     - 
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493876
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8937
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.170664
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.340276
     - no row
     - 
     - model, fitted law on band 17
   * - kvco_mhz_per_v
     - 347.062
     - no row
     - 
     - model, fitted law on band 17
   * - bandwidth_mhz
     - 3.69322
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 2.05 ns
   * - phase_margin_deg
     - 61.0301
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 2.05 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 63.6892
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 2.05 ns
   * - closed_loop_3db_mhz
     - 5.85965
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, ring lag 2.05 ns
   * - supply_jitter_pp_ps
     - 3.30612
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 17
   * - random_jitter_ps
     - 2.29977
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.14317
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.938843
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.66355
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.488707
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.296932
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.064989
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0401976
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.218257
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00923388
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00463
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 905.387
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -93.4856
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 25
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.406794
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_high_rc
   * - vtoi_compliance_v
     - 0.570871
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_high_rc, output current 5 % down on band 25 at VCTRL 0.617 V
   * - vtoi_headroom_mv
     - 164.078
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00786
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 346.011
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -23.1701
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.362961
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 111.715
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 17
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_calunits
     - 16.1802
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 16.31 units measured on bands 16 and 17
   * - model_kvdd_ghz_per_v
     - 0.365332
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 0.651715
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (16, 17, 18, 20, 24, 32), with CAL on 16 and 17, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 9.65029
     - no row
     - 
     - a quarter of the band step at band 17, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0168833
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives
   * - gain_trim_cold_code
     - 10
     - no row
     - 
     - T that the gain trim maps from the CAL step of 64.7 counts on band 16 at -40 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 9
   * - vctrl_lag_cold_ns
     - 1.11437
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at ff_hot_high_rc process, supply and passives and -40 C: ring on band 17, VCTRL stepped 20 mV across 0.305 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 17
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, blocks bench runs at ff_hot_high_rc
   * - gain_trim_hot_code
     - 9
     - no row
     - 
     - T that the gain trim maps from the CAL step of 67.5 counts on band 17 at 125 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 8
   * - vctrl_lag_hot_ns
     - 2.0507
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc: ring on band 17, VCTRL stepped 20 mV across 0.342 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.61029
     - no row
     - 
     - model, linear loop at -40 C on band 16 with T held from -40 C (T = 9 gives 3.61 MHz, 62.5 deg, pump 57.5 and 57.6 uA, T = 10 gives 3.79 MHz, 62.0 deg, pump 60.7 and 60.8 uA): Kvco 560 MHz/V at VCTRL 0.408 V, ff_hot_high_rc passives, ring lag 1.11 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 4.20694
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 16 with T held from -40 C (T = 9 gives 4.01 MHz, 60.0 deg, pump 103.0 and 103.5 uA, T = 10 gives 4.21 MHz, 59.3 deg, pump 108.5 and 109.1 uA): Kvco 350 MHz/V at VCTRL 0.454 V, ff_hot_high_rc passives, ring lag 2.05 ns at 125 C; schematic, blocks bench runs at ff_hot_high_rc, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 59.3264
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 16 with T held from -40 C (T = 9 gives 4.01 MHz, 60.0 deg, pump 103.0 and 103.5 uA, T = 10 gives 4.21 MHz, 59.3 deg, pump 108.5 and 109.1 uA): Kvco 350 MHz/V at VCTRL 0.454 V, ff_hot_high_rc passives, ring lag 2.05 ns at 125 C; schematic, blocks bench runs at ff_hot_high_rc, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 3.323
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 17 with T held from 125 C (T = 8 gives 3.32 MHz, 63.2 deg, pump 52.7 and 52.9 uA, T = 9 gives 3.50 MHz, 62.8 deg, pump 55.8 and 56.0 uA): Kvco 558 MHz/V at VCTRL 0.305 V, ff_hot_high_rc passives, ring lag 1.11 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 62.7801
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 17 with T held from 125 C (T = 8 gives 3.32 MHz, 63.2 deg, pump 52.7 and 52.9 uA, T = 9 gives 3.50 MHz, 62.8 deg, pump 55.8 and 56.0 uA): Kvco 558 MHz/V at VCTRL 0.305 V, ff_hot_high_rc passives, ring lag 1.11 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at ff_hot_high_rc process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 3.64799
     - no row
     - 
     - model, linear loop at 125 C on band 17 with T held from 125 C (T = 8 gives 3.65 MHz, 61.2 deg, pump 95.3 and 95.3 uA, T = 9 gives 3.84 MHz, 60.6 deg, pump 100.8 and 100.8 uA): Kvco 342 MHz/V at VCTRL 0.342 V, ff_hot_high_rc passives, ring lag 2.05 ns at 125 C; schematic, blocks bench runs at ff_hot_high_rc, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 24.587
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
     - 3.26277
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.96058
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 90.026
     - met
     - at least 0 %
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 127.931
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at tt_low_rc on band 7, 1.07 % drift charged
   * - spread_headroom_structure_mhz
     - 111.486
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, the same drift charged
   * - preset_transient_ghz
     - 3.96167
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 with VCTRL preset to VMID
   * - run_band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 7
   * - cal_on_transient_ghz
     - 4.82485
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.71012
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 at VCTRL 0.0289 V
   * - band_top_transient_ghz
     - 4.29337
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7 at VCTRL 0.6108 V
   * - cal_step_counts
     - 110.488
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_low_rc, band 7, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - -0.471457
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 3.9430 GHz at -40 C against 3.9617 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - 1.07208
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 4.0041 GHz at 125 C against 3.9617 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - 1.07208
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.25504
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.1543
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_32_low_ghz
     - 5.02177
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.9973
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_31_high_ghz
     - 5.28509
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.20527
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_63_high_ghz
     - 5.94038
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.96414
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_fit_error_mhz
     - 100.746
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0289372
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - window_high_v
     - 0.610813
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
     - 3.96086
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 59.7864
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1378
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 108.382
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.22504
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at tt_low_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 112.211
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 21.8031
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 66.4214
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - icp_down_ua
     - 66.4536
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 2
   * - kvdd_ghz_per_v
     - 0.5147
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.014398
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 36.3425
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.54877
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc: ring on band 8, VCTRL stepped 20 mV across 0.315 V from a source, read as the loop bench reads it
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 8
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
     - 0.493323
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8565
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.219235
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.315993
     - no row
     - 
     - model, fitted law on band 8
   * - kvco_mhz_per_v
     - 744.189
     - no row
     - 
     - model, fitted law on band 8
   * - bandwidth_mhz
     - 3.92616
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.55 ns
   * - phase_margin_deg
     - 60.1591
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.55 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 62.986
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.55 ns
   * - closed_loop_3db_mhz
     - 5.79669
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, ring lag 1.55 ns
   * - supply_jitter_pp_ps
     - 4.23863
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 8
   * - random_jitter_ps
     - 2.60256
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.02833
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.1696
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.93669
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.703995
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.309419
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0635732
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0376508
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.217344
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0113586
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00271
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1344.39
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -92.0542
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 11
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.423489
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_low_rc
   * - vtoi_compliance_v
     - 0.567799
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_low_rc, output current 5 % down on band 11 at VCTRL 0.590 V
   * - vtoi_headroom_mv
     - 144.31
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.96131
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 751.023
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -66.0196
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.342891
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 78.6517
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_calunits
     - 16.7148
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 17.59 units measured on bands 7 and 8
   * - model_kvdd_ghz_per_v
     - 0.5147
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 3.61914
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (4, 6, 7, 8, 16, 32), with CAL on 7 and 8, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 14.9466
     - no row
     - 
     - a quarter of the band step at band 7, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.0605344
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - gain_trim_cold_code
     - 2
     - no row
     - 
     - T that the gain trim maps from the CAL step of 106.4 counts on band 9 at -40 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_cold_ns
     - 0.982711
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_low_rc process, supply and passives and -40 C: ring on band 7, VCTRL stepped 20 mV across 0.476 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives
   * - gain_trim_hot_code
     - 3
     - no row
     - 
     - T that the gain trim maps from the CAL step of 101.4 counts on band 7 at 125 C, K = 1201, from the band's ring run with CAL off and on
   * - vctrl_lag_hot_ns
     - 3.20216
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_low_rc process, supply and passives and 125 C: ring on band 9, VCTRL stepped 20 mV across 0.198 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.72761
     - no row
     - 
     - model, linear loop at -40 C on band 9 with T held from -40 C (T = 2 gives 3.73 MHz, 60.7 deg, pump 52.7 and 52.7 uA): Kvco 886 MHz/V at VCTRL 0.322 V, tt_low_rc passives, ring lag 0.98 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.63569
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 9 with T held from -40 C (T = 2 gives 3.64 MHz, 57.6 deg, pump 82.8 and 82.3 uA): Kvco 551 MHz/V at VCTRL 0.198 V, tt_low_rc passives, ring lag 3.20 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 57.5963
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 9 with T held from -40 C (T = 2 gives 3.64 MHz, 57.6 deg, pump 82.8 and 82.3 uA): Kvco 551 MHz/V at VCTRL 0.198 V, tt_low_rc passives, ring lag 3.20 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 4.19835
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 7 with T held from 125 C (T = 3 gives 4.20 MHz, 61.2 deg, pump 59.2 and 59.2 uA): Kvco 898 MHz/V at VCTRL 0.476 V, tt_low_rc passives, ring lag 0.98 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 61.2447
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 7 with T held from 125 C (T = 3 gives 4.20 MHz, 61.2 deg, pump 59.2 and 59.2 uA): Kvco 898 MHz/V at VCTRL 0.476 V, tt_low_rc passives, ring lag 0.98 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 4.23374
     - no row
     - 
     - model, linear loop at 125 C on band 7 with T held from 125 C (T = 3 gives 4.23 MHz, 57.9 deg, pump 99.0 and 99.3 uA): Kvco 543 MHz/V at VCTRL 0.390 V, tt_low_rc passives, ring lag 3.20 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_low_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 29.3105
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
     - 2.7856
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.43618
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 90.0809
     - met
     - at least 0 %
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 58.1814
     - met
     - at least 0 MHz
     - schematic, ring runs of the blocks bench at tt_high_rc on band 19, 0.92 % drift charged
   * - spread_headroom_structure_mhz
     - 63.2677
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 19, the same drift charged
   * - preset_transient_ghz
     - 3.98909
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 with VCTRL preset to VMID
   * - run_band_code
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID once the structure is moved by the error of the ring run on band 19
   * - cal_on_transient_ghz
     - 4.57444
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 with VCTRL preset to VMID and CAL on
   * - band_bottom_transient_ghz
     - 3.82012
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 at VCTRL 0.0200 V
   * - band_top_transient_ghz
     - 4.23165
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19 at VCTRL 0.6226 V
   * - cal_step_counts
     - 74.9255
     - no row
     - 
     - schematic, ring runs of the blocks bench at tt_high_rc, band 19, CAL on less off over 512 reference cycles, unrounded
   * - band_drift_cold_pct
     - 0.923656
     - no row
     - 
     - schematic, ring runs on band 19 with VCTRL preset to VMID: 4.0259 GHz at -40 C against 3.9891 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - 0.44977
     - no row
     - 
     - schematic, ring runs on band 19 with VCTRL preset to VMID: 4.0070 GHz at 125 C against 3.9891 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - 0.923656
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.7856
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.68314
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_32_low_ghz
     - 4.37741
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.36932
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_31_high_ghz
     - 4.67584
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.62627
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_63_high_ghz
     - 5.42942
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.45865
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_fit_error_mhz
     - 102.456
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - window_high_v
     - 0.622618
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - vmid_v
     - 0.345241
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc
   * - band_code
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.98541
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 45.3851
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 926.115
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 80.7938
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.24949
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at tt_high_rc that bracket 4 GHz
   * - cal_step_structure_counts
     - 78.1837
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 19, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 46.972
     - no row
     - 
     - CAL step of the ring runs inside the trim's range for K = 1201, in % of the nearer end
   * - icp_up_ua
     - 59.8589
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - icp_down_ua
     - 59.9333
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 6
   * - kvdd_ghz_per_v
     - 0.490667
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0265089
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.4336
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, refbuf and pfd with REF and FB 20 ps apart
   * - vctrl_lag_ns
     - 1.64953
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc: ring on band 19, VCTRL stepped 20 mV across 0.374 V from a source, read as the loop bench reads it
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
     - 8.848
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 2215)
   * - spread_record_us
     - 52.134
     - no row
     - 
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.494024
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8933
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.168293
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.373177
     - no row
     - 
     - model, fitted law on band 19
   * - kvco_mhz_per_v
     - 517.274
     - no row
     - 
     - model, fitted law on band 19
   * - bandwidth_mhz
     - 3.48089
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.65 ns
   * - phase_margin_deg
     - 62.1609
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.65 ns, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 64.6671
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.65 ns
   * - closed_loop_3db_mhz
     - 5.40238
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, ring lag 1.65 ns
   * - supply_jitter_pp_ps
     - 4.16742
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 19
   * - random_jitter_ps
     - 2.88477
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.13882
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.25887
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.2044
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.686476
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.323813
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0572802
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0339238
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.21833
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0114191
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 4.00259
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 899.968
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -91.1022
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 24
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.421649
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_high_rc
   * - vtoi_compliance_v
     - 0.568139
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_high_rc, output current 5 % down on band 24 at VCTRL 0.614 V
   * - vtoi_headroom_mv
     - 146.49
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.98552
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 519.663
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -42.7677
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.345241
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 87.2395
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 19
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_calunits
     - 15.1036
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench, the CAL cell's step in DAC units, with the least worst error within 20% of the 15.19 units measured on bands 19 and 20
   * - model_kvdd_ghz_per_v
     - 0.490667
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 0.263833
     - no row
     - 
     - model against the structure at VMID on the bands that the RTL's search counts (16, 18, 19, 20, 24, 32), with CAL on 19 and 20, and on those two over 1.5 band steps of VCTRL each side of VMID
   * - model_fit_limit_mhz
     - 11.3463
     - no row
     - 
     - a quarter of the band step at band 19, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - model_fit_error_steps
     - 0.00581322
     - met
     - at most 0.25
     - model_fit_error_mhz in band steps
   * - band_code_cold
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID at -40 C, schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - gain_trim_cold_code
     - 7
     - no row
     - 
     - T that the gain trim maps from the CAL step of 72.9 counts on band 19 at -40 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 8
   * - vctrl_lag_cold_ns
     - 1.34623
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_high_rc process, supply and passives and -40 C: ring on band 19, VCTRL stepped 20 mV across 0.328 V from a source, read as the loop bench reads it
   * - band_code_hot
     - 19
     - no row
     - 
     - band nearest 3.99 GHz at VMID at 125 C, schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives
   * - gain_trim_hot_code
     - 8
     - no row
     - 
     - T that the gain trim maps from the CAL step of 71.8 counts on band 19 at 125 C, K = 1201, from the band's ring run with CAL off and on; within 2 counts of a rounding boundary the RTL can also map T = 7
   * - vctrl_lag_hot_ns
     - 2.24939
     - no row
     - 
     - schematic, transient run of the blocks bench's cells at tt_high_rc process, supply and passives and 125 C: ring on band 19, VCTRL stepped 20 mV across 0.360 V from a source, read as the loop bench reads it
   * - bandwidth_trim_cold_loop_cold_mhz
     - 3.57566
     - no row
     - 
     - model, linear loop at -40 C on band 19 with T held from -40 C (T = 7 gives 3.58 MHz, 62.3 deg, pump 49.5 and 49.6 uA, T = 8 gives 3.78 MHz, 61.7 deg, pump 52.6 and 52.7 uA): Kvco 644 MHz/V at VCTRL 0.328 V, tt_high_rc passives, ring lag 1.35 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - bandwidth_trim_cold_loop_hot_mhz
     - 3.87355
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at 125 C on band 19 with T held from -40 C (T = 7 gives 3.87 MHz, 60.2 deg, pump 87.5 and 87.7 uA, T = 8 gives 4.09 MHz, 59.5 deg, pump 92.7 and 93.1 uA): Kvco 398 MHz/V at VCTRL 0.360 V, tt_high_rc passives, ring lag 2.25 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_cold_loop_hot_deg
     - 59.4519
     - met
     - at least 55 deg
     - model, linear loop at 125 C on band 19 with T held from -40 C (T = 7 gives 3.87 MHz, 60.2 deg, pump 87.5 and 87.7 uA, T = 8 gives 4.09 MHz, 59.5 deg, pump 92.7 and 93.1 uA): Kvco 398 MHz/V at VCTRL 0.360 V, tt_high_rc passives, ring lag 2.25 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_cold_mhz
     - 3.57566
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at -40 C on band 19 with T held from 125 C (T = 7 gives 3.58 MHz, 62.3 deg, pump 49.5 and 49.6 uA, T = 8 gives 3.78 MHz, 61.7 deg, pump 52.6 and 52.7 uA): Kvco 644 MHz/V at VCTRL 0.328 V, tt_high_rc passives, ring lag 1.35 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - phase_margin_trim_hot_loop_cold_deg
     - 61.7214
     - met
     - at least 55 deg
     - model, linear loop at -40 C on band 19 with T held from 125 C (T = 7 gives 3.58 MHz, 62.3 deg, pump 49.5 and 49.6 uA, T = 8 gives 3.78 MHz, 61.7 deg, pump 52.6 and 52.7 uA): Kvco 644 MHz/V at VCTRL 0.328 V, tt_high_rc passives, ring lag 1.35 ns at -40 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, half a reference period of sampling delay, the least margin
   * - bandwidth_trim_hot_loop_hot_mhz
     - 3.87355
     - no row
     - 
     - model, linear loop at 125 C on band 19 with T held from 125 C (T = 7 gives 3.87 MHz, 60.2 deg, pump 87.5 and 87.7 uA, T = 8 gives 4.09 MHz, 59.5 deg, pump 92.7 and 93.1 uA): Kvco 398 MHz/V at VCTRL 0.360 V, tt_high_rc passives, ring lag 2.25 ns at 125 C; schematic, DC and short transient runs of the blocks bench's cells at tt_high_rc process, supply and passives, the bandwidth farthest from 4.0 MHz
   * - cpu_minutes
     - 29.4187
     - no row
     - 
     - this bench at tt_high_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 26
     - no row
     - 
     - budget line of the blocks bench a corner
