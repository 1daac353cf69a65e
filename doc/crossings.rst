Blocks bench at the crossings
=============================

The whole blocks bench was run on the schematic at the crossings of the corner ranges below, each with a
header written for it in place of signoff's and 4 crossings side by side (``make crossings-record`` at
commit 108f532). Each figure is judged against the blocks bench's rows, which are locked at the three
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
     - 2.96292
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 4.85498
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 79.4905
     - met
     - at least 0 %
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - -137.506
     - not met
     - at least 0 MHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 20, 4.21 % drift charged
   * - band_drift_cold_pct
     - 4.21451
     - no row
     - 
     - schematic, ring runs on band 20 with VCTRL preset to VMID: 4.1490 GHz at -40 C against 3.9812 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 4.21451
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.93465
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.87557
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_32_low_ghz
     - 4.28227
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.2641
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_31_high_ghz
     - 4.44843
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.39122
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_63_high_ghz
     - 4.87069
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 4.86591
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_fit_error_mhz
     - 59.0796
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.08258
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 13
   * - window_high_v
     - 0.511541
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 13
   * - vmid_v
     - 0.325613
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot
   * - band_code
     - 20
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.99719
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 36.9786
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 918.451
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per volt at VMID
   * - dac_unit_ua
     - 71.8013
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.55272
     - no row
     - 
     - schematic, ring f(I) from the transient runs of the blocks bench at ss_hot
   * - cal_step_counts
     - 61.051
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 20, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 15.1423
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 88.0204
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 13
   * - icp_down_ua
     - 88.7848
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 13
   * - kvdd_ghz_per_v
     - 0.587643
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0347974
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 46.5324
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, refbuf and pfd with REF and FB 20 ps apart
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 20
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 13
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 8.592
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 2151)
   * - spread_record_us
     - 52.39
     - no row
     - 
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493561
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8888
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.18893
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.319338
     - no row
     - 
     - model, fitted law on band 20
   * - kvco_mhz_per_v
     - 445.542
     - no row
     - 
     - model, fitted law on band 20
   * - bandwidth_mhz
     - 4.33669
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives
   * - phase_margin_deg
     - 62.0629
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.1853
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives
   * - closed_loop_3db_mhz
     - 6.64685
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives
   * - supply_jitter_pp_ps
     - 5.04339
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 20
   * - random_jitter_ps
     - 2.15973
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.02741
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.01495
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.4803
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.493412
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.368415
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0768732
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0434748
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.223063
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00398186
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.97912
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 830.931
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.7316
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 30
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.47777
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_hot
   * - vtoi_compliance_v
     - 0.487567
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_hot, output current 5 % down on band 30 at VCTRL 0.524 V
   * - vtoi_headroom_mv
     - 9.79736
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00279
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 444.897
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -51.3727
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_v0_v
     - 0.325613
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vunit_mv
     - 78.1765
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 20
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.587643
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_fit_error_mhz
     - 22.465
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 17.7775
     - no row
     - 
     - this bench at ss_hot, every ngspice run and the script
   * - cpu_budget_minutes
     - 20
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
     - 3.05811
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.20382
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 87.0315
     - met
     - at least 0 %
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 76.6962
     - met
     - at least 0 MHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 10, 1.46 % drift charged
   * - band_drift_hot_pct
     - 1.45661
     - no row
     - 
     - schematic, ring runs on band 10 with VCTRL preset to VMID: 4.0767 GHz at 125 C against 4.0182 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 1.45661
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.04805
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.92174
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_32_low_ghz
     - 4.98114
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.96873
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_31_high_ghz
     - 5.39406
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.31074
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_63_high_ghz
     - 6.24735
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.28315
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_fit_error_mhz
     - 126.31
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0305215
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 3
   * - window_high_v
     - 0.615073
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 3
   * - vmid_v
     - 0.362136
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold
   * - band_code
     - 10
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.01001
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 61.7297
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1388.97
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per volt at VMID
   * - dac_unit_ua
     - 113.715
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.43822
     - no row
     - 
     - schematic, ring f(I) from the transient runs of the blocks bench at ff_cold
   * - cal_step_counts
     - 111.476
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 10, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 39.2627
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 57.8215
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 3
   * - icp_down_ua
     - 57.8129
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 3
   * - kvdd_ghz_per_v
     - 0.532875
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.00729092
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 30.8102
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, refbuf and pfd with REF and FB 20 ps apart
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 9
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 3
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
     - 0.493463
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.854
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.206205
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.410994
     - no row
     - 
     - model, fitted law on band 9
   * - kvco_mhz_per_v
     - 817.128
     - no row
     - 
     - model, fitted law on band 9
   * - bandwidth_mhz
     - 3.77102
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives
   * - phase_margin_deg
     - 62.0667
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 64.7818
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives
   * - closed_loop_3db_mhz
     - 5.3396
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_cold (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_cold passives
   * - supply_jitter_pp_ps
     - 4.30466
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 9
   * - random_jitter_ps
     - 3.1533
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.05444
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.32811
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.48762
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.888293
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.293494
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0525546
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0325065
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0160394
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.230919
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0200525
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99242
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1357.94
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -89.8319
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 11
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.394431
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_cold
   * - vtoi_compliance_v
     - 0.625453
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_cold, output current 5 % down on band 11 at VCTRL 0.657 V
   * - vtoi_headroom_mv
     - 231.021
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.02686
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 810.219
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -104.644
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_v0_v
     - 0.362136
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vunit_mv
     - 81.87
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 10
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.532875
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_fit_error_mhz
     - 129.278
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 20.17
     - no row
     - 
     - this bench at ff_cold, every ngspice run and the script
   * - cpu_budget_minutes
     - 20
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
     - 3.36524
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.43966
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 87.164
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - -15.7916
     - not met
     - at least 0 MHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 9, 2.37 % drift charged
   * - band_drift_cold_pct
     - -2.36808
     - no row
     - 
     - schematic, ring runs on band 9 with VCTRL preset to VMID: 3.8939 GHz at -40 C against 3.9884 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - -2.36808
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.36491
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.2904
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_32_low_ghz
     - 4.75924
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.73681
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_31_high_ghz
     - 4.94781
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.87392
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_63_high_ghz
     - 5.43484
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.43729
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_fit_error_mhz
     - 74.5186
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0208615
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 7
   * - window_high_v
     - 0.555215
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 7
   * - vmid_v
     - 0.325923
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd
   * - band_code
     - 9
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.98734
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 46.6132
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1380.95
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per volt at VMID
   * - dac_unit_ua
     - 116.861
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.89821
     - no row
     - 
     - schematic, ring f(I) from the transient runs of the blocks bench at ff_hot_low_vdd
   * - cal_step_counts
     - 82.2326
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 9, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 55.0908
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 93.5408
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 7
   * - icp_down_ua
     - 93.5746
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 7
   * - kvdd_ghz_per_v
     - 0.46085
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.00849622
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.6088
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, refbuf and pfd with REF and FB 20 ps apart
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 9
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 7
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
     - 0.493334
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8554
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.223683
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.330933
     - no row
     - 
     - model, fitted law on band 9
   * - kvco_mhz_per_v
     - 546.566
     - no row
     - 
     - model, fitted law on band 9
   * - bandwidth_mhz
     - 4.05032
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives
   * - phase_margin_deg
     - 62.5379
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.4541
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives
   * - closed_loop_3db_mhz
     - 5.73286
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives
   * - supply_jitter_pp_ps
     - 3.75168
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 9
   * - random_jitter_ps
     - 2.28859
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.06992
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.963428
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.64678
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.595816
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.299025
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0776903
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0439369
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.221624
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00928836
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99073
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1338.99
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -93.4481
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 15
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.407613
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_low_vdd
   * - vtoi_compliance_v
     - 0.504354
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_low_vdd, output current 5 % down on band 15 at VCTRL 0.547 V
   * - vtoi_headroom_mv
     - 96.7408
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.99726
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 547.106
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -53.914
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_v0_v
     - 0.325923
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vunit_mv
     - 84.6236
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 9
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.46085
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_fit_error_mhz
     - 44.4359
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 18.1873
     - no row
     - 
     - this bench at ff_hot_low_vdd, every ngspice run and the script
   * - cpu_budget_minutes
     - 20
     - no row
     - 
     - budget line of the blocks bench a corner

ss_cold_low_rc: ss devices, -40 C, 0.665 V, R x0.8, C x0.8
----------------------------------------------------------

The run failed:

- the bench exited with 1: BenchError: the ring runs span 4.033 to 6.222 GHz, not 4.000 GHz

Rows with no figure (not measured): band_low_ghz, band_high_ghz, band_overlap_pct, spread_headroom_mhz, bandwidth_mhz, phase_margin_deg, random_jitter_ps, peak_deviation_pct, spectral_reduction_db, lock_time_us, spread_jitter_ps.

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
     - 2.92217
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 4.97994
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 88.8112
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - -53.4558
     - not met
     - at least 0 MHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 23, 2.74 % drift charged
   * - band_drift_cold_pct
     - -2.73535
     - no row
     - 
     - schematic, ring runs on band 23 with VCTRL preset to VMID: 3.8682 GHz at -40 C against 3.9770 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - -2.73535
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.92217
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.83544
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_32_low_ghz
     - 4.15536
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.14662
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_31_high_ghz
     - 4.39602
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.35401
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_63_high_ghz
     - 4.98958
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.01583
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_fit_error_mhz
     - 86.7252
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 12
   * - window_high_v
     - 0.639338
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 12
   * - vmid_v
     - 0.36296
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc
   * - band_code
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.98291
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 33.3272
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 933.132
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 86.486
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.88845
     - no row
     - 
     - schematic, ring f(I) from the transient runs of the blocks bench at ff_hot_high_rc
   * - cal_step_counts
     - 59.3566
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 23, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 11.9466
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 87.3319
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 12
   * - icp_down_ua
     - 87.3692
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 12
   * - kvdd_ghz_per_v
     - 0.378683
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.0410494
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.5019
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, refbuf and pfd with REF and FB 20 ps apart
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 23
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 12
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
     - 0.493817
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8929
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.176208
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.378165
     - no row
     - 
     - model, fitted law on band 23
   * - kvco_mhz_per_v
     - 386.242
     - no row
     - 
     - model, fitted law on band 23
   * - bandwidth_mhz
     - 3.76671
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives
   * - phase_margin_deg
     - 63.5793
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 66.2914
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives
   * - closed_loop_3db_mhz
     - 5.65069
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives
   * - supply_jitter_pp_ps
     - 3.42912
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 23
   * - random_jitter_ps
     - 2.50967
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.11681
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.03903
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.87294
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.591475
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.327763
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0657734
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0406827
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.215096
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0126662
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.98257
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 909.504
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -92.6074
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 32
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.404666
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_high_rc
   * - vtoi_compliance_v
     - 0.571187
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_high_rc, output current 5 % down on band 32 at VCTRL 0.639 V
   * - vtoi_headroom_mv
     - 166.521
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.99412
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 387.738
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -49.1997
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.36296
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 92.6836
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 23
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.378683
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 74.1343
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 16.1509
     - no row
     - 
     - this bench at ff_hot_high_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 20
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
     - 3.35761
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.04231
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 89.8991
     - met
     - at least 0 %
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 113.288
     - met
     - at least 0 MHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 6, 0.83 % drift charged
   * - band_drift_cold_pct
     - -0.135682
     - no row
     - 
     - schematic, ring runs on band 6 with VCTRL preset to VMID: 3.9890 GHz at -40 C against 3.9944 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - -0.830616
     - no row
     - 
     - schematic, ring runs on band 6 with VCTRL preset to VMID: 3.9612 GHz at 125 C against 3.9944 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - -0.830616
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.35014
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.25163
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_32_low_ghz
     - 5.1465
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 5.11972
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_31_high_ghz
     - 5.41954
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.33367
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_63_high_ghz
     - 6.02686
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.04206
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_fit_error_mhz
     - 98.5109
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0289722
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - window_high_v
     - 0.610262
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - vmid_v
     - 0.342891
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc
   * - band_code
     - 6
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.9963
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 62.2332
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1377.65
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 113.111
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.20843
     - no row
     - 
     - schematic, ring f(I) from the transient runs of the blocks bench at tt_low_rc
   * - cal_step_counts
     - 110.796
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 6, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 39.6335
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 67.4204
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - icp_down_ua
     - 67.4548
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - kvdd_ghz_per_v
     - 0.485945
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.02538
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 36.3398
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, refbuf and pfd with REF and FB 20 ps apart
   * - rtl_locked
     - 1
     - no row
     - 
     - model, lock flag of the RTL in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - rtl_band_code
     - 6
     - no row
     - 
     - model, BAND that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_code
     - 4
     - no row
     - 
     - model, T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - gain_trim_in_range
     - 1
     - no row
     - 
     - model, calibration status 2 of the RTL in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles)
   * - lock_time_us
     - 7.792
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 1951)
   * - spread_record_us
     - 53.19
     - no row
     - 
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.49333
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8557
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.223649
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.332684
     - no row
     - 
     - model, fitted law on band 6
   * - kvco_mhz_per_v
     - 764.065
     - no row
     - 
     - model, fitted law on band 6
   * - bandwidth_mhz
     - 4.07842
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives
   * - phase_margin_deg
     - 62.5771
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.5136
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives
   * - closed_loop_3db_mhz
     - 5.77269
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives
   * - supply_jitter_pp_ps
     - 4.12255
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 6
   * - random_jitter_ps
     - 2.48254
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 0.994567
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.16856
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.80174
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.669969
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.327501
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0643106
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0380875
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.213294
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0123782
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.98655
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1344.91
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -92.6874
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 9
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.423301
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_low_rc
   * - vtoi_compliance_v
     - 0.567777
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_low_rc, output current 5 % down on band 9 at VCTRL 0.592 V
   * - vtoi_headroom_mv
     - 144.476
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00779
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 762.468
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -78.2474
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.342891
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 82.1041
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 6
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.485945
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 63.3732
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 17.9132
     - no row
     - 
     - this bench at tt_low_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 20
     - no row
     - 
     - budget line of the blocks bench a corner

tt_high_rc: tt devices, 25 C, 0.7 V, R x1.2, C x1.2
---------------------------------------------------

The run failed:

- the bench exited with 1: RuntimeError: ngspice did not finish /work/main/build/run/crossings_record/tt_high_rc/drift_cold/bias_alone.sp: Error: Transient op failed, timestep too small

Rows with no figure (not measured): band_low_ghz, band_high_ghz, band_overlap_pct, spread_headroom_mhz, bandwidth_mhz, phase_margin_deg, random_jitter_ps, peak_deviation_pct, spectral_reduction_db, lock_time_us, spread_jitter_ps.
