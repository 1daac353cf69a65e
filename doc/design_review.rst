Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirement and the plan. Their
findings, and the cases of a second reading of the plan, are kept here with the fix and the test or run
that covers each. "Pending" names the part that the cover waits for; the same item stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A full transistor lock from a 50 ps phase error needs far more than 300 ns of simulated time
       because of the slow closed-loop pole, which takes over 40 minutes a corner.
     - high
     - Two-run form: a 1.5 us settling run with the oscillator, mux and divider behavioural and fitted
       at the corner, then ten reference cycles on transistors from the settled state with a 20 ps
       REF step. The full transistor lock at tt is a make target whose result is recorded.
     - ``loop`` bench (settle_wander_ps, settle_start_error_ps, tr_count_error,
       tr_correction_ratio, model_step_error_pct); ``make loop-full``, recorded in
       doc/full_loop.rst.
   * - 2
     - The band DAC fed the ring straight from VDD, so Kvdd was 1.1 to 3.5 GHz/V and 5 mV of
       50 MHz ripple gave 9 to 28 ps pp.
     - high
     - The DAC sinks from vtoi's input branch (ISUM), so one cascoded PMOS output carries the whole
       ring current. Built in vtoi and band_dac.
     - Pending: the ``blocks`` bench (supply_jitter, Kvdd and headroom at each corner).
   * - 3
     - A band's analog range left no room for spread, count error and drift (VCTRL 27 mV past the
       window at ss).
     - high
     - Band nearest 3.99 GHz and a headroom row. The loop and phases benches already choose the
       code nearest 3.99 GHz at VMID.
     - Pending: the ``blocks`` bench (spread_headroom) and the band search logic.
   * - 4
     - The gain trim could not hold the bandwidth within 4 MHz +-35 %.
     - high
     - Open-loop unity-gain bandwidth, a 16-unit calibration cell (built in band_dac, common-centroid
       with the binary cells), Icp = (10 + T) x 3.3 uA (built in cpump), Kvi held by local feedback.
     - Pending: the ``blocks`` bench (bandwidth, phase_margin) and the gain trim logic.
   * - 5
     - An illegal select code stopped CKMUX and STROBE for good.
     - high
     - Codes 21 to 31 select input 0 and RSTB clears the retime register (built in phase_mux).
     - ``phases`` bench: a walk through all 32 codes and every step from -3 to +2
       (mux_codes_seen, mux_count_error, mux_min_pulse_ps). Pending: the logic bench's
       loss-of-lock case.
   * - 6
     - Loss of lock below 1.6 % frequency error was never flagged.
     - high
     - Running FB - REF difference from the moment lock is declared.
     - Pending: lock_detect and the ``logic`` bench.
   * - 7
     - The random-jitter budget assumed a ring at FOM -157 dBc/Hz.
     - medium
     - Ring budgeted at FOM -152 and 4 mW, VRING current noise added, bias filtered below 300 kHz.
     - Pending: the ``blocks`` bench (random_jitter). The first-cut ring dissipates 0.1 to 0.2 mW,
       so this row is expected to need more ring current.
   * - 8
     - Tap 0 carried the output buffer, so P0 lagged by 0.17 to 0.25 LSB.
     - medium
     - tapbuf is its own leaf, outbuf is on tap 0 and taps 1 to 20 each drive a dummy outbuf
       (spice/oscillator.sp).
     - ``phases`` bench (phase_law_error_lsb). Pending: the ``dnl`` bench.
   * - 9
     - Counting alone took 9.2 us of the 10 us lock-time stretch.
     - low
     - 128-cycle coarse counts, 256 for the last two, trim reuses the last band count.
     - Pending: the logic and the lock_time stretch row.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A band chosen cold drifts by far more than 1 % as the die warms, because the band current follows
       the beta multiplier's PTAT current.
     - high
     - Not yet fixed. The band current needs temperature compensation, and the blocks bench must
       freeze BAND at each temperature extreme and charge the measured drift to spread_headroom.
     - Still open, listed in signoff/pending (band_drift).
   * - 2
     - The coupled ring has stable phase modes p = 8 and p = 14 besides p = 11, and nothing forced
       the right one.
     - high
     - Start switches on a new ring input HOLD hold every node at its mode-11 level and release
       them together. A bare ring started in modes 8 and 14 was seen to stay there.
     - ``phases`` bench: starts planted in modes 8 and 14 and from three seeded states, each free-run
       (mode8_law_before_hold_lsb shows the wrong mode), then HOLD, then phase_law_error_lsb;
       benches/ring_start_tb.sp at tt, ss and ff.
   * - 3
     - At 400 MHz/V the band plan needed a 0.48 V control window from a 0.665 V supply.
     - high
     - Kvco aimed at 800 MHz/V, R1 = 10 kOhm, C1 = 20 pF, C2 = 0.84 pF, so the loop dynamics stay
       and the window needed falls to about 0.24 V.
     - benches/cpump_tb.sp (window at tt, ss, ff); the ``loop`` bench prints kvco_mhz_per_v.
       Pending: spread_headroom in the ``blocks`` bench.
   * - 4
     - Supply jitter at 50 MHz computed from a static Kvdd can pass while the real jitter fails.
     - medium
     - Kvdd is to be measured with a 50 MHz sine on VDD on the transistor bias, vtoi, DAC and ring.
     - Not built yet: the ``blocks`` bench, pending (supply_jitter).
   * - 5
     - The lock detector samples the FB Gray count as it changes, so equal windows can take an
       unbounded time to appear.
     - medium
     - The first synchroniser stage samples on the falling edge of REF.
     - Not built yet: lock_detect, pending.
