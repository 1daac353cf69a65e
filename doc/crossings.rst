Blocks bench at the crossings
=============================

The whole blocks bench was run on the schematic at the crossings of the corner ranges below, each with a
header written for it in place of signoff's and 4 crossings side by side (``make crossings-record`` at
commit 4da708a). Each figure is judged against the blocks bench's rows, which are locked at the three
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
     - 2.88346
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 4.79789
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 81.2226
     - met
     - at least 0 %
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - 12.9064
     - met
     - at least 0 MHz
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 23, 0.48 % drift charged
   * - band_drift_cold_pct
     - 0.476992
     - no row
     - 
     - schematic, ring runs on band 23 with VCTRL preset to VMID: 4.0014 GHz at -40 C against 3.9824 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 0.476992
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.85348
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.78946
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_32_low_ghz
     - 4.17339
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.15679
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_31_high_ghz
     - 4.35715
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.30636
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_63_high_ghz
     - 4.816
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 4.81385
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot
   * - band_fit_error_mhz
     - 64.0154
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0837583
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 14
   * - window_high_v
     - 0.51534
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 14
   * - vmid_v
     - 0.325613
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot
   * - band_code
     - 23
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.9996
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 34.2263
     - no row
     - 
     - schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 918.613
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per volt at VMID
   * - dac_unit_ua
     - 69.8292
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_hot, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.61882
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ss_hot that bracket 4 GHz
   * - cal_step_counts
     - 56.9127
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 23, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 7.33749
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 86.5308
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 14
   * - icp_down_ua
     - 88.1971
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_hot, T = 14
   * - kvdd_ghz_per_v
     - 0.601481
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0347765
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 46.5214
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_hot, refbuf and pfd with REF and FB 20 ps apart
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
     - 14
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
     - 0.493628
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8901
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.179228
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.389579
     - no row
     - 
     - model, fitted law on band 22
   * - kvco_mhz_per_v
     - 437.305
     - no row
     - 
     - model, fitted law on band 22
   * - bandwidth_mhz
     - 4.21872
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives
   * - phase_margin_deg
     - 62.3963
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.4338
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives
   * - closed_loop_3db_mhz
     - 6.43866
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_hot (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_hot passives
   * - supply_jitter_pp_ps
     - 5.15852
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 22
   * - random_jitter_ps
     - 2.13278
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.02915
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.993116
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.45723
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.494934
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.35613
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0757753
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0428539
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.220036
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00219899
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.97333
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 843.539
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -94.7572
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 33
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_hot: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.476881
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_hot
   * - vtoi_compliance_v
     - 0.487613
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_hot, output current 5 % down on band 33 at VCTRL 0.545 V
   * - vtoi_headroom_mv
     - 10.7311
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00526
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 435.913
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -57.7623
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_v0_v
     - 0.325613
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vunit_mv
     - 76.0159
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 23
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.601481
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_hot from the schematic runs of this bench
   * - model_fit_error_mhz
     - 26.948
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 16.8392
     - no row
     - 
     - this bench at ss_hot, every ngspice run and the script
   * - cpu_budget_minutes
     - 17
     - no row
     - 
     - budget line of the blocks bench a corner

ff_cold: ff devices, -40 C, 0.735 V, R x0.8, C x0.8
---------------------------------------------------

The run failed:

- the bench exited with 1: RuntimeError: ngspice did not finish /work/main/build/run/crossings_record/ff_cold/blocks_ripple.sp: doAnalyses: TRAN:  Timestep too small; time = 7.08e-10, timestep = 5e-24: trouble with node "xbias.ptat_ngate_mid"

Rows with no figure (not measured): band_low_ghz, band_high_ghz, band_overlap_pct, spread_headroom_mhz, bandwidth_mhz, phase_margin_deg, random_jitter_ps, peak_deviation_pct, spectral_reduction_db, lock_time_us, spread_jitter_ps.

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
     - 3.46616
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.51322
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 86.2177
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 15.6107
     - met
     - at least 0 MHz
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 7, 1.43 % drift charged
   * - band_drift_cold_pct
     - -1.42525
     - no row
     - 
     - schematic, ring runs on band 7 with VCTRL preset to VMID: 3.9417 GHz at -40 C against 3.9987 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - -1.42525
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.46453
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.39709
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_32_low_ghz
     - 4.89139
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.86476
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_31_high_ghz
     - 5.05802
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.97906
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_63_high_ghz
     - 5.50433
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.50517
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd
   * - band_fit_error_mhz
     - 78.9549
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0241414
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 6
   * - window_high_v
     - 0.552871
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 6
   * - vmid_v
     - 0.325924
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd
   * - band_code
     - 7
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.00028
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 49.9594
     - no row
     - 
     - schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1380.58
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per volt at VMID
   * - dac_unit_ua
     - 121.741
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_low_vdd, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.89784
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_hot_low_vdd that bracket 4 GHz
   * - cal_step_counts
     - 87.6272
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 7, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 52.2568
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 94.0955
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 6
   * - icp_down_ua
     - 94.0119
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_low_vdd, T = 6
   * - kvdd_ghz_per_v
     - 0.434985
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.00966735
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.6154
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_low_vdd, refbuf and pfd with REF and FB 20 ps apart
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
     - 6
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
     - 0.493317
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8565
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.225049
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.307863
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 549.788
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 4.09155
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives
   * - phase_margin_deg
     - 62.595
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.5409
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives
   * - closed_loop_3db_mhz
     - 5.79133
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_low_vdd (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_low_vdd passives
   * - supply_jitter_pp_ps
     - 3.56105
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.23532
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.05572
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.957266
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.59451
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.572188
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.295685
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0779056
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0440587
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.21878
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0109238
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99004
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1339.09
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -93.7451
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 13
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_low_vdd: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.407588
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_low_vdd
   * - vtoi_compliance_v
     - 0.504255
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_low_vdd, output current 5 % down on band 13 at VCTRL 0.531 V
   * - vtoi_headroom_mv
     - 96.6673
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00991
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 548.149
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -45.3889
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_v0_v
     - 0.325924
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vunit_mv
     - 88.1808
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 7
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.434985
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ff_hot_low_vdd from the schematic runs of this bench
   * - model_fit_error_mhz
     - 35.392
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 17.4439
     - no row
     - 
     - this bench at ff_hot_low_vdd, every ngspice run and the script
   * - cpu_budget_minutes
     - 17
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
     - 2.965
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 6.07739
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 91.794
     - met
     - at least 0 %
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 205.771
     - met
     - at least 0 MHz
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 10, 0.56 % drift charged
   * - band_drift_hot_pct
     - 0.560317
     - no row
     - 
     - schematic, ring runs on band 10 with VCTRL preset to VMID: 4.0129 GHz at 125 C against 3.9905 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 0.560317
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.96284
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.85594
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_32_low_ghz
     - 4.91193
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.89787
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_31_high_ghz
     - 5.32154
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.2453
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_63_high_ghz
     - 6.06317
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 6.06575
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc
   * - band_fit_error_mhz
     - 106.896
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0228259
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 3
   * - window_high_v
     - 0.593135
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 3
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
     - 3.98217
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 62.0838
     - no row
     - 
     - schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1368.08
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 84.3173
     - no row
     - 
     - schematic, DC run of the blocks bench at ss_cold_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 2.80935
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ss_cold_low_rc that bracket 4 GHz
   * - cal_step_counts
     - 111.33
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 10, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 39.3426
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 44.0534
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 3
   * - icp_down_ua
     - 44.056
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ss_cold_low_rc, T = 3
   * - kvdd_ghz_per_v
     - 0.643123
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0603039
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.6036
     - no row
     - 
     - schematic, transient run of the blocks bench at ss_cold_low_rc, refbuf and pfd with REF and FB 20 ps apart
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
     - 3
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
     - 0.493518
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8512
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.201657
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.331948
     - no row
     - 
     - model, fitted law on band 10
   * - kvco_mhz_per_v
     - 1020.78
     - no row
     - 
     - model, fitted law on band 10
   * - bandwidth_mhz
     - 3.608
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives
   * - phase_margin_deg
     - 61.7161
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 64.3139
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives
   * - closed_loop_3db_mhz
     - 5.11221
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ss_cold_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ss_cold_low_rc passives
   * - supply_jitter_pp_ps
     - 5.71064
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 10
   * - random_jitter_ps
     - 3.24114
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.03995
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.50332
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.45172
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 1.00316
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.376529
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0566445
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0320347
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0160394
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.217541
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.006655
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99646
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1327.98
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -89.7254
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 12
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ss_cold_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.433403
     - no row
     - 
     - schematic, line through the ring's transient runs at ss_cold_low_rc
   * - vtoi_compliance_v
     - 0.553909
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ss_cold_low_rc, output current 5 % down on band 12 at VCTRL 0.576 V
   * - vtoi_headroom_mv
     - 120.506
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.99288
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 1022.69
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -137.172
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.324981
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 61.6319
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 10
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.643123
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.665
     - no row
     - 
     - model, fitted at ss_cold_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 72.7379
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 18.0215
     - no row
     - 
     - this bench at ss_cold_low_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 17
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
     - 3.13524
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.24593
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 86.1621
     - met
     - at least 0 %
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 1 and 2
   * - spread_headroom_mhz
     - 3.61575
     - met
     - at least 0 MHz
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 16, 1.11 % drift charged
   * - band_drift_cold_pct
     - 1.10925
     - no row
     - 
     - schematic, ring runs on band 16 with VCTRL preset to VMID: 4.0302 GHz at -40 C against 3.9859 GHz at 125 C, same process, supply and passives
   * - band_drift_pct
     - 1.10925
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.13524
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.04791
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_32_low_ghz
     - 4.4462
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.43227
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_31_high_ghz
     - 4.6467
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.59944
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_63_high_ghz
     - 5.25336
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.28132
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc
   * - band_fit_error_mhz
     - 87.3363
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 10
   * - window_high_v
     - 0.631286
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 10
   * - vmid_v
     - 0.36296
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc
   * - band_code
     - 16
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.98209
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 39.322
     - no row
     - 
     - schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 930.661
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 104.926
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_hot_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.93735
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at ff_hot_high_rc that bracket 4 GHz
   * - cal_step_counts
     - 70.3843
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 16, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 32.7449
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 95.0352
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 10
   * - icp_down_ua
     - 95.0861
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_hot_high_rc, T = 10
   * - kvdd_ghz_per_v
     - 0.364918
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.0486816
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 38.4912
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_hot_high_rc, refbuf and pfd with REF and FB 20 ps apart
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
     - 10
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
     - 0.493727
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8918
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.175937
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.380878
     - no row
     - 
     - model, fitted law on band 16
   * - kvco_mhz_per_v
     - 372.5
     - no row
     - 
     - model, fitted law on band 16
   * - bandwidth_mhz
     - 3.93706
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives
   * - phase_margin_deg
     - 63.1532
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.9879
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives
   * - closed_loop_3db_mhz
     - 5.94555
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at ff_hot_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, ff_hot_high_rc passives
   * - supply_jitter_pp_ps
     - 3.38972
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 16
   * - random_jitter_ps
     - 2.26321
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.10568
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 0.98037
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.61152
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.490377
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.307074
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0671875
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0415574
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0209601
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.217274
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.00954284
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99212
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 909.46
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -93.8852
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 23
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_hot_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.406927
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_hot_high_rc
   * - vtoi_compliance_v
     - 0.570907
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_hot_high_rc, output current 5 % down on band 23 at VCTRL 0.637 V
   * - vtoi_headroom_mv
     - 163.981
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.99331
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 373.86
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -37.9322
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.36296
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 112.743
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 16
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.364918
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_hot_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 74.3003
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 16.3
     - no row
     - 
     - this bench at ff_hot_high_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 17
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
     - 3.26063
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.96883
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 90.5211
     - met
     - at least 0 %
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 119.608
     - met
     - at least 0 MHz
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 8, 0.78 % drift charged
   * - band_drift_cold_pct
     - -0.0779422
     - no row
     - 
     - schematic, ring runs on band 8 with VCTRL preset to VMID: 4.0137 GHz at -40 C against 4.0169 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - 0.777426
     - no row
     - 
     - schematic, ring runs on band 8 with VCTRL preset to VMID: 4.0481 GHz at 125 C against 4.0169 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - 0.777426
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.25306
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.14837
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_32_low_ghz
     - 5.0109
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.98956
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_31_high_ghz
     - 5.3096
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 5.2302
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_63_high_ghz
     - 5.95448
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.9726
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc
   * - band_fit_error_mhz
     - 104.689
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0287827
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - window_high_v
     - 0.614028
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - vmid_v
     - 0.342891
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc
   * - band_code
     - 8
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 4.01359
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 58.539
     - no row
     - 
     - schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1378
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 108.083
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_low_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.23006
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at tt_low_rc that bracket 4 GHz
   * - cal_step_counts
     - 104.503
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 8, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 43.0621
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 63.9053
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - icp_down_ua
     - 63.9355
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_low_rc, T = 4
   * - kvdd_ghz_per_v
     - 0.510899
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0265873
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 36.3357
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_low_rc, refbuf and pfd with REF and FB 20 ps apart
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
     - 8.592
     - met (stretch)
     - at most 10 us
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rst_n release to the RTL's lock flag (cycle 2151)
   * - spread_record_us
     - 52.39
     - no row
     - 
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), from the first select move
   * - peak_deviation_pct
     - 0.493414
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8559
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.212737
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.388277
     - no row
     - 
     - model, fitted law on band 7
   * - kvco_mhz_per_v
     - 767.937
     - no row
     - 
     - model, fitted law on band 7
   * - bandwidth_mhz
     - 3.90325
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives
   * - phase_margin_deg
     - 62.3088
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 65.1191
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives
   * - closed_loop_3db_mhz
     - 5.52517
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_low_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_low_rc passives
   * - supply_jitter_pp_ps
     - 4.32914
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 7
   * - random_jitter_ps
     - 2.58851
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.05288
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.20215
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 1.87786
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.711789
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.328561
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.0629969
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0373094
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.219286
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0123726
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.98937
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 1346.6
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -92.1897
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 11
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_low_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.423529
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_low_rc
   * - vtoi_compliance_v
     - 0.567782
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_low_rc, output current 5 % down on band 11 at VCTRL 0.592 V
   * - vtoi_headroom_mv
     - 144.253
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.02528
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 762.173
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -87.1952
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.342891
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 78.4345
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 8
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.510899
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_low_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 71.8967
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 15.5919
     - no row
     - 
     - this bench at tt_low_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 17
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
     - 2.79093
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 5.44084
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 89.7952
     - met
     - at least 0 %
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 0 and 1
   * - spread_headroom_mhz
     - 55.6797
     - met
     - at least 0 MHz
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 19, 1.10 % drift charged
   * - band_drift_cold_pct
     - 1.09946
     - no row
     - 
     - schematic, ring runs on band 19 with VCTRL preset to VMID: 4.0385 GHz at -40 C against 3.9946 GHz at 25 C, same process, supply and passives
   * - band_drift_hot_pct
     - 0.386246
     - no row
     - 
     - schematic, ring runs on band 19 with VCTRL preset to VMID: 4.0100 GHz at 125 C against 3.9946 GHz at 25 C, same process, supply and passives
   * - band_drift_pct
     - 1.09946
     - no row
     - 
     - the larger drift, to -40 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 2.79093
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 2.68774
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_32_low_ghz
     - 4.38313
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 4.37562
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_31_high_ghz
     - 4.69002
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 4.64144
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_63_high_ghz
     - 5.44084
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 5.47006
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc
   * - band_fit_error_mhz
     - 103.193
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.02
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 8
   * - window_high_v
     - 0.620805
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 8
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
     - 3.99031
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 45.4145
     - no row
     - 
     - schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 926.095
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc, ring current per volt at VMID
   * - dac_unit_ua
     - 81.0576
     - no row
     - 
     - schematic, DC run of the blocks bench at tt_high_rc, ring current per code
   * - ring_current_at_4ghz_ma
     - 3.24772
     - no row
     - 
     - schematic, between the ring's transient runs of the blocks bench at tt_high_rc that bracket 4 GHz
   * - cal_step_counts
     - 81.4195
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 19, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 53.5573
     - no row
     - 
     - CAL step inside the trim's range for K = 1193, in % of the nearer end
   * - icp_up_ua
     - 62.265
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 8
   * - icp_down_ua
     - 62.3572
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at tt_high_rc, T = 8
   * - kvdd_ghz_per_v
     - 0.485654
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - -0.0203057
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 37.4324
     - no row
     - 
     - schematic, transient run of the blocks bench at tt_high_rc, refbuf and pfd with REF and FB 20 ps apart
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
     - 8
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
     - 0.493776
     - met
     - at least 0.45 and at most 0.55 %
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), frequency averaged over 0.5 us
   * - spectral_reduction_db
     - 19.8914
     - met
     - at least 15 dB
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line
   * - spread_jitter_ps
     - 0.181284
     - met (stretch)
     - at most 15 ps
     - model, model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter
   * - vctrl_lock_v
     - 0.339535
     - no row
     - 
     - model, fitted law on band 19
   * - kvco_mhz_per_v
     - 557.486
     - no row
     - 
     - model, fitted law on band 19
   * - bandwidth_mhz
     - 3.86869
     - met
     - at least 2.6 and at most 5.4 MHz
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives
   * - phase_margin_deg
     - 63.3274
     - met
     - at least 55 deg
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives, half a reference period of sampling delay
   * - phase_margin_unsampled_deg
     - 66.1129
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives
   * - closed_loop_3db_mhz
     - 5.82687
     - no row
     - 
     - model, linear loop at the T that the RTL chose in the model loop with the RTL from reset at tt_high_rc (blocks bench, 15278 reference cycles), pump measured at that T, fitted Kvco, tt_high_rc passives
   * - supply_jitter_pp_ps
     - 4.06477
     - no row
     - 
     - model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band 19
   * - random_jitter_ps
     - 2.84921
     - met
     - at most 5 ps
     - sources summed in quadrature; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_ring_ps
     - 1.10255
     - no row
     - 
     - ring devices: .noise at the kick positions and the ISF from the kicked transient; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_vtoi_ps
     - 1.28764
     - no row
     - 
     - VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_dac_ps
     - 2.14869
     - no row
     - 
     - VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_vring_bias_ps
     - 0.695417
     - no row
     - 
     - VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_pump_r1_ps
     - 0.372461
     - no row
     - 
     - pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_reference_pfd_ps
     - 0.060073
     - no row
     - 
     - refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_mux_divider_ps
     - 0.0355778
     - no row
     - 
     - tap buffer, mux and div16 edges at kT/C on each stage; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - random_jitter_output_buffers_ps
     - 0.0181379
     - no row
     - 
     - tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - isf_gamma_rms
     - 0.221167
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_gamma_dc
     - -0.0120698
     - no row
     - 
     - 20 kicks, qmax = VRING current / (21 f)
   * - isf_ring_ghz
     - 3.99142
     - no row
     - 
     - quiet ISF run
   * - kvi_us
     - 898.453
     - no row
     - 
     - vtoi into the ring's load, VCTRL +-5 mV
   * - phase_noise_1mhz_dbc
     - -91.5061
     - no row
     - 
     - closed loop, every source; estimate: ngspice has no periodic noise analysis and its devices are silent in transient
   * - high_band_code
     - 24
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at tt_high_rc: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.421715
     - no row
     - 
     - schematic, line through the ring's transient runs at tt_high_rc
   * - vtoi_compliance_v
     - 0.568121
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at tt_high_rc, output current 5 % down on band 24 at VCTRL 0.613 V
   * - vtoi_headroom_mv
     - 146.406
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 4.00318
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 556.678
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -70.8178
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_v0_v
     - 0.34524
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_vunit_mv
     - 87.5262
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 19
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.485654
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_vdd0_v
     - 0.7
     - no row
     - 
     - model, fitted at tt_high_rc from the schematic runs of this bench
   * - model_fit_error_mhz
     - 92.1358
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 14.8288
     - no row
     - 
     - this bench at tt_high_rc, every ngspice run and the script
   * - cpu_budget_minutes
     - 17
     - no row
     - 
     - budget line of the blocks bench a corner
