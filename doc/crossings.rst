Blocks bench at the crossings
=============================

The whole blocks bench was run on the schematic at the crossings of the corner ranges below, each with a
header written for it in place of signoff's and two crossings side by side (``make crossings-record`` at
commit aa35030 with uncommitted changes). Each figure is judged against the blocks bench's rows, which are locked at the three
corners only, so a row not met here is a finding and not a sign-off failure.

ff_cold: ff devices, -40 C, 0.735 V, R x0.8, C x0.8
---------------------------------------------------

The run failed:

- the bench exited with 1: model loop with the RTL at ff_cold: ngspice failed on /work/wt-cross/build/run/crossings_record/ff_cold/blocks_model/blocks_model.sp: exit -15

Rows with no figure (not measured): bandwidth_mhz, phase_margin_deg, random_jitter_ps, peak_deviation_pct, spectral_reduction_db, lock_time_us, spread_jitter_ps.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - status
     - limit
     - source
   * - band_low_ghz
     - 3.15749
     - met
     - at most 3.6 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_high_ghz
     - 8.95983
     - met
     - at least 4.4 GHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_overlap_pct
     - 88.5411
     - met
     - at least 0 %
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, bands 38 and 39
   * - spread_headroom_mhz
     - -1290.43
     - not met
     - at least 0 MHz
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs, band 3, 39.88 % drift charged
   * - band_drift_hot_pct
     - 39.8805
     - no row
     - 
     - schematic, ring runs on band 3 with VCTRL preset to VMID: 5.5334 GHz at 125 C against 3.9558 GHz at -40 C, same process, supply and passives
   * - band_drift_pct
     - 39.8805
     - no row
     - 
     - the larger drift, to 125 C, charged to spread_headroom_mhz
   * - band_0_low_ghz
     - 3.15749
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_0_low_transient_ghz
     - 3.09874
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_32_low_ghz
     - 6.21032
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_32_low_transient_ghz
     - 6.19127
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_31_high_ghz
     - 6.81561
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_31_high_transient_ghz
     - 6.67366
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_63_high_ghz
     - 8.95983
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_63_high_transient_ghz
     - 8.88066
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold
   * - band_fit_error_mhz
     - 141.955
     - no row
     - 
     - structure against its transient runs, worst of four
   * - window_low_v
     - 0.0237004
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 8
   * - window_high_v
     - 0.61782
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 8
   * - vmid_v
     - 0.362136
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold
   * - band_code
     - 3
     - no row
     - 
     - band nearest 3.99 GHz at VMID, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - preset_ghz
     - 3.966
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - band_step_mhz
     - 100.843
     - no row
     - 
     - schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - kvi_ua_per_v
     - 1112.77
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per volt at VMID
   * - dac_unit_ua
     - 80.6484
     - no row
     - 
     - schematic, DC run of the blocks bench at ff_cold, ring current per code
   * - cal_step_counts
     - 191.941
     - no row
     - 
     - CAL step over 512 reference cycles, unrounded, band 3, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - trim_margin_pct
     - 14.1909
     - no row
     - 
     - CAL step inside the trim's range for K = 2125, in % of the nearer end
   * - icp_up_ua
     - 60.7791
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 8
   * - icp_down_ua
     - 60.8094
     - no row
     - 
     - schematic, pump DC sweep of the blocks bench at ff_cold, T = 8
   * - kvdd_ghz_per_v
     - 0.901362
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, 5 mV at 50 MHz on bias, vtoi, DAC and ring
   * - buffer_delay_ps_per_mv
     - 0.00198855
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, tap buffer and mux supply stepped 10 mV
   * - reset_overlap_ps
     - 30.161
     - no row
     - 
     - schematic, transient run of the blocks bench at ff_cold, refbuf and pfd with REF and FB 20 ps apart
   * - high_band_code
     - 4
     - no row
     - 
     - first band reaching 4.4 GHz, schematic, blocks bench at ff_cold: DC currents of the DAC and vtoi, ring f(I) from its transient runs
   * - vring_at_4p4_ghz_v
     - 0.327921
     - no row
     - 
     - schematic, line through the ring's transient runs at ff_cold
   * - vtoi_compliance_v
     - 0.629444
     - no row
     - 
     - schematic, DC sweep of a forced VRING in the blocks bench at ff_cold, output current 5 % down on band 4 at VCTRL 0.598 V
   * - vtoi_headroom_mv
     - 301.522
     - no row
     - 
     - compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench
   * - model_f0_ghz
     - 3.96715
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k1_mhz_per_v
     - 1407
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_k2_mhz_per_v2
     - -95.2106
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_v0_v
     - 0.362136
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vunit_mv
     - 72.4753
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench, DAC unit over Kvi
   * - model_code0
     - 3
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_kvdd_ghz_per_v
     - 0.901362
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_vdd0_v
     - 0.735
     - no row
     - 
     - model, fitted at ff_cold from the schematic runs of this bench
   * - model_fit_error_mhz
     - 30.1318
     - no row
     - 
     - model against the structure over two bands each side and CAL
   * - cpu_minutes
     - 34.0017
     - no row
     - 
     - this bench at ff_cold, every ngspice run and the script
   * - cpu_budget_minutes
     - 20
     - no row
     - 
     - budget line of the blocks bench a corner
