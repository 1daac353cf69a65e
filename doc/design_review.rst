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
       the note "Full transistor lock at tt".
   * - 2
     - The band DAC fed the ring straight from VDD, so Kvdd was 1.1 to 3.5 GHz/V and 5 mV of
       50 MHz ripple gave 9 to 28 ps pp.
     - high
     - The DAC sinks from vtoi's input branch (ISUM), so one cascoded PMOS output carries the whole
       ring current. Built in vtoi and band_dac.
     - ``blocks`` bench: Kvdd measured with 5 mV of 50 MHz ripple on the transistor bias, vtoi, DAC and
       ring, supply_jitter_pp_ps and vtoi_headroom_mv at every corner. Met at tt, ss and ff in the CI run
       recorded in the README (5.77, 6.97 and 7.19 ps).
   * - 3
     - A band's analog range left no room for spread, count error and drift (VCTRL 27 mV past the
       window at ss).
     - high
     - Band nearest 3.99 GHz and a headroom row. The loop and phases benches already choose the
       code nearest 3.99 GHz at VMID.
     - ``blocks`` bench (spread_headroom_mhz), met at tt, ss and ff in the CI run; rtl/band_search.sv ends
       on the nearest band, shown by its Icarus testbench and the ``logic`` bench's cold start.
   * - 4
     - The gain trim could not hold the bandwidth within 4 MHz +-35 %.
     - high
     - Open-loop unity-gain bandwidth, a 16-unit calibration cell (built in band_dac among the binary
       cells, on the pump's reference), Icp = (9 + T) x 5 uA (built in cpump), Kvi held by local feedback.
     - ``blocks`` bench (bandwidth_mhz, phase_margin_deg, closed-loop -3 dB point beside) at the T that
       rtl/gain_trim.sv chose in the bench's own model run from reset, met at tt, ss and ff in the CI run.
       The trim constant K is derived beside it in the RTL from the counted step and Kvco at tt.
   * - 5
     - An illegal select code stopped CKMUX and STROBE for good.
     - high
     - Codes 21 to 31 select input 0 and RSTB clears the retime register (built in phase_mux).
     - ``phases`` bench: a walk through all 32 codes and every step from -3 to +2
       (mux_codes_seen, mux_count_error, mux_min_pulse_ps); the ``logic`` bench's case
       select_override (SEL 13, then 31, after lock: SEL walks to 0 and lock and FB are kept).
   * - 6
     - Loss of lock below 1.6 % frequency error was never flagged.
     - high
     - Running FB - REF difference from the moment lock is declared.
     - rtl/lock_detect.sv; the ``logic`` bench's case drift (1 % slow after lock, flagged by the running
       count) and the planted fault logic_window_difference, which that case catches.
   * - 7
     - The random-jitter budget assumed a ring at FOM -157 dBc/Hz.
     - medium
     - Ring budgeted at FOM -152 and 4 mW, VRING current noise added, bias filtered below 300 kHz.
     - ``blocks`` bench (random_jitter_ps, an estimate from .noise and the ISF, by source). Missed at tt
       and ff, mostly through VRING current noise from the bias, DAC and vtoi; see findings 10 and 12.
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
     - rtl/band_search.sv and rtl/gain_trim.sv: counting with its settling takes 1,350 to 1,620 reference
       cycles, and the ``logic`` bench's cold start locks 7.8 us after reset in the model. The lock_time
       stretch row is not printed yet.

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
     - benches/cpump_tb.sp (window at tt, ss, ff); the ``loop`` bench prints kvco_mhz_per_v; the
       ``blocks`` bench (spread_headroom_mhz, met at every corner in the CI run).
   * - 4
     - Supply jitter at 50 MHz computed from a static Kvdd can pass while the real jitter fails.
     - medium
     - Kvdd is to be measured with a 50 MHz sine on VDD on the transistor bias, vtoi, DAC and ring.
     - ``blocks`` bench (kvdd_ghz_per_v from the 50 MHz ripple run, supply_jitter_pp_ps).
   * - 5
     - The lock detector samples the FB Gray count as it changes, so equal windows can take an
       unbounded time to appear.
     - medium
     - The first synchroniser stage samples on the falling edge of REF.
     - rtl/fb_counter.sv: the first synchroniser stage samples on the falling edge of REF; the Icarus
       testbenches of the counter and lock detect, and the ``logic`` bench.

Findings of the review of the first loop
----------------------------------------

These come from a reading of the first closed loop (netlists, benches and recorded figures) and from a
clean-clone CI run of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The ring draws 305 uA (0.21 mW), about 9 ps rms in this loop at FOM -152 dBc/Hz against 5.
     - high
     - Ring at about 2.8 mA at 4 GHz (tt) with 128-fin 42 nm inverters on 56 fF, 16-fin tap buffer
       inputs, vtoi's output split into devices of at most 1,440 fins, and DAC units at low current density
       with their gates filtered near 270 kHz.
     - ``blocks`` bench (random_jitter_ps by source): 3.55, 2.55 and 4.35 ps at tt, ss and ff in the CI
       run recorded in the README, an estimate. At tt the DAC gives 2.77 ps, vtoi 1.72, the bias 0.95 and
       the ring's own devices 0.95. Power in lock 2.94 mW at tt (``loop`` bench).
   * - 11
     - The bands stop near 3.92 GHz at ss.
     - high
     - Less VRING per GHz (the larger ring) and a DAC of two IBDAC a unit on a floor of 20 units.
     - ``blocks`` bench: band_high 5.48 GHz and spread_headroom 15.1 MHz at ss, every band row met at tt, ss
       and ff in the CI run. The ``loop`` bench at ss now has a lock point but stops in its pump fit
       (pending, with the reason).
   * - 12
     - The bias filter (560 kOhm on the IBDAC mirror gate) adds a noise plateau of 11 to 22 ps rms.
     - high
     - The mirror gates are filtered by plain capacitors to the rail each follows (20 pF from pfilt to VDD
       with 480 kOhm, near 16 kHz), with a bypass after power-down; the MOS capacitors tried first leaked
       through the filter resistor (note "Filter capacitor leakage").
     - The bias line of the noise budget in the ``blocks`` bench: 0.95 ps at tt and 1.21 ps at ff in the CI
       run.
   * - 13
     - Kvi is set by vtoi's mirrors with a 15 to 40 % sigma, which the trim never sees.
     - medium
     - Not yet fixed. The matching bench draws delvtrand on vtoi with the bias, DAC and pump, and gives the
       bandwidth after each seed's trim.
     - ``matching`` bench rows; pending: matching_bandwidth_low, matching_bandwidth_high.
   * - 14
     - 2-fin tap buffer inputs give 2.8 ps a tap and break 0.6 LSB of DNL in most seeds.
     - high
     - Stage 1 of the tap buffer now has 16 fins, built with the re-sized ring.
     - Pending: the ``dnl`` bench, which shows the sigma a tap.
   * - 15
     - The held ring fights its own inverters and pulls VRING down while HOLD is high.
     - medium
     - Not yet fixed.
     - Pending: starts from HOLD under ten mismatch seeds in the ``phases`` bench.
   * - 16
     - The phase mux holds 764 of the loop's 1,300 devices and sets the simulation cost.
     - medium
     - The mux is rebuilt from one slice drawn once and placed 21 times: a tri-state inverter for each
       input on six row and four column lines, four equal column stages merged to CKMUX, and one-hot row
       and column latches loaded inside the both-low window while the column pull-ups are blanked. It holds
       328 devices, so the loop holds 1,016.
     - benches/mux_tb.sp at tt, ss and ff (narrowest pulse, periods over every step, codes 21 to 31,
       clear); the ``phases`` bench walk (mux_min_pulse_ps, mux_count_error, mux_codes_seen).
   * - 17
     - The pfd has no DC solution, and the open loop has none at ff.
     - medium
     - The pfd's cause was its Y nodes, which float once the reset has pulled them high: a 1-fin keeper on
       each, gated by UPI or DNI and returned through the clock stack, holds it low and is off while the
       reset pulls it up, so the pfd has an operating point at every corner and no rest run. The loop
       bench starts no run with uic (a uic start moved the bias filter and put the ring 1.6 % off its fit).
       ``.ic`` still holds the bias core while ngspice solves each deck from a nearby solution, with a
       100 GOhm ``rshunt``. Every local node of the mux has a 100 MOhm bleeder in place of a keeper.
     - Every deck of the ``phases``, ``loop`` and ``blocks`` benches at tt, ss and ff starts from its
       operating point in the CI run, the ``loop`` bench's open run at ff included. The cause at ff was the
       pfd's reset loop, on whose metastable point Newton stopped: every deck that holds the pfd gives it
       its rest state by ``.ic`` while the operating point is found. The planted ring starts hold every
       node by ``.ic`` in place of uic. div16's floating nodes have 100 MOhm bleeders, as the mux has; there
       are no keepers.
   * - 18
     - The phases and loop benches ran past their minutes in CI, so signoff passed none of its items.
     - high
     - The frequency runs of the band search and tuning fit go side by side, each from its own operating
       point. The ten transistor cycles start from the open run's operating point with one pre-roll cycle
       in place of three, and the pump fit runs beside the open run. The mux walk on the ring covers each
       step from -3 to +2 once, and a run of the mux and divider from phase sources shows all 32 codes.
       The ten cycles, the open run and the planted starts run at a 2 ps step (the phase law of one start
       moved from 0.01397 to 0.01405 LSB). Operating points get two attempts, not four. Each bench prints
       its CPU minutes, and each run's minutes go to standard error. The settling run and pump fit take a
       longer step between REF edges with extra points on each edge, the closed and step runs share one lead
       run, and the band search counts the inner codes first.
     - The CI run recorded in the README, with each bench's minutes from its report: 36 minutes of wall
       time and 220 CPU minutes in all.

Findings of the review of the logic and model
---------------------------------------------

These come from a reading of the design with its logic, model and blocks bench, a clean-clone CI run and
the blocks bench run outside CI at six crossings of the corner ranges. Findings 26 to 30 come from a
reading of the revised band plan and finding 31 from the corners themselves. The frequency path at every
crossing (19 to 21, 25, 26, 30, 31) and the simulation time (24, 29) are covered here; findings 22, 23, 27
and 28 wait for the supply bench, the ring-noise transient, the Kvi seeds and the dnl bench, and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The bands missed 4 GHz wherever the passives ran low against the devices, because the DAC unit
       followed the beta multiplier (about 1/R squared) and the ring its ideal 56 fF node capacitors.
     - high
     - The ring nodes are loaded by NMOS gates (704 fins, 84 nm) in place of the ideal capacitors, so the
       ring no longer follows cscale. IBDAC, IBVI and IBCP come from a weak-inversion NMOS and a
       PTAT share of the beta multiplier, whose sum falls as R rises. The DAC floor is 16 units.
     - ``crossings`` bench (rows crossing_band_low, crossing_band_high, crossing_band_overlap,
       crossing_spread_headroom) at seven crossings; ``blocks`` bench rows at tt, ss and ff.
   * - 20
     - A band chosen at one temperature ran some 30 % off at the other, against an assumed 1 % of drift.
     - high
     - To hold a band the ring's current must rise from -40 to 125 C by about 28 % with ss devices, 21 %
       at tt and 13 % with ff devices, whatever R and the supply. The reference is now the sum of an slvt
       NMOS in weak inversion, whose gate follows a divided rvt PMOS Vsg less a PTAT drop so that its rise
       grows with the threshold, and a PTAT share of the beta multiplier that holds down the spread of its
       size. It rises 28, 21 and 15 %. The blocks bench freezes the calibrated band, runs the DAC and ring
       at the other end of the range and charges the measured drift to spread_headroom (see the failure
       note on band drift for the study and the attempts).
     - ``blocks`` bench (band_drift_pct, spread_headroom_mhz) at tt, ss and ff; ``crossings`` bench.
       The crossings record on this reference meets the headroom at every crossing that ran through.
       Pending: crossing_record (made before the headroom was read from ring runs).
   * - 21
     - The counted CAL step ran outside the gain trim's range at the crossings.
     - high
     - The step goes as one over the band code in DAC units, which spreads about 2.2:1 over the
       crossings. The pump is seven fixed units and T units of 5 uA, so the trim covers 22.5 / 6.5 of its
       bottom step, and K is derived at tt from the step and Kvco of the device-loaded ring. The trim
       margin is printed at every corner and crossing.
     - ``blocks`` bench (trim_margin_pct); ``crossings`` bench (crossing_trim_margin).
   * - 22
     - The supply row timed the divider path, not the output.
     - medium
     - The row moves to a supply bench of its own with the output path to CLKOUT.
     - Pending: the ``supply`` bench.
   * - 23
     - The ring's noise line is checked by nothing, and the noise loop is not the reported loop.
     - medium
     - A seeded transient-noise run of the ring and one Kvco for both loops.
     - Pending.
   * - 24
     - CI ran over its time (56.5 minutes, 347 CPU minutes).
     - high
     - Each bench prints its CPU minutes beside a budget line a corner. The band search walks from code
       16 to the two runs around the target, the tuning fit takes three points, the settling run 110
       cycles, the loop's free, open and transistor runs a 3 ps limit, the ring walk runs inside the first
       seeded start with SEL stepped from FB, and the 32 codes come in 32 FB periods with each phase source
       live only around its load, in a codes bench of their own with rows of the project's own at every
       corner. Operating points take a guess moved to each deck's own band code.
     - The CI run recorded in the README, with each bench's minutes beside its budget line.
   * - 25
     - Benches stopped at legal points for reasons of their own (one edge in a 0.8 ns count window, no
       operating point, a time step too small in refbuf).
     - medium
     - The ring runs' count windows are sized from a first count of the slowest band. At the locked ss
       of now the loop bench's pump fit runs through at its 50 ps step. The blocks bench's reset deck holds
       refbuf at rest while its point is found, its ripple deck starts from the ring run's point and its
       pump noise deck from the VRING noise deck's point. The pump fit at ff stopped because the pfd's X
       nodes leaked high after reset at 125 C, and each now has a weak hold to VSS while its clock is high.
     - ``crossings`` bench at every crossing; the ``loop`` and ``blocks`` benches at ss and ff in the CI run.
   * - 26
     - Dropping the ideal node capacitors would drop the ring's charge.
     - high
     - The NMOS gate loads keep about 38 fC a node (3.2 mA at 4 GHz at tt, VRING 0.389 V) with 96-fin
       inverters, and vtoi's output mirror is five times its input.
     - ``blocks`` bench (random_jitter_ps, ring current at 4 GHz) at tt, ss and ff.
   * - 27
     - The supply row is read at one VCTRL.
     - medium
     - Kvdd and the output path at both ends of the admitted VCTRL range.
     - Pending: the ``supply`` bench.
   * - 28
     - The dnl bench as first drafted costs two to three times its share.
     - medium
     - The select moves once a ring cycle on a strobe from CKMUX.
     - Pending: the ``dnl`` bench.
   * - 29
     - 240 CPU minutes cannot hold the whole specification.
     - high
     - A budget line for each bench (deck.BUDGET_MINUTES), printed beside its CPU minutes, adding up to
       about 360 CPU minutes with every bench and fault in. The specification's 30-minute aim is written
       down as not met in the README.
     - README budget table from the clean-clone run.
   * - 30
     - A band flat in temperature needs more VRING cold than vtoi gives at ss.
     - high
     - With the device-loaded ring, 4.4 GHz at ss, -40 C and 0.665 V needs 3.4 mA at VRING 0.426 V,
       inside vtoi's compliance near 0.55 V, and 3.6 GHz at ff, 125 C needs VRING 0.328 V, above the tap
       buffers' floor near 0.22 V.
     - ``crossings`` bench (crossing_vtoi_margin, crossing_buffer_margin); ``blocks`` bench
       (vtoi_headroom_mv) at ss.
   * - 31
     - The slow corner was hot and the fast corner cold.
     - high
     - The locked corners put ss at -40 C and ff at 125 C. The former ss and ff are crossings of the
       crossings bench (ss_hot, ff_cold).
     - Every bench at the new ss and ff in the CI run.

Findings of the review of the frequency path
--------------------------------------------

These come from a reading of the reworked frequency path (device-loaded ring, weak-inversion band
reference with a PTAT share, gain trim), DC runs of the bias under delvtrand, a clean-clone CI run and the
blocks bench at nine combinations of the ranges. The model's agreement (35), the headroom (36) and the
temperature after calibration (34) are covered here. The band reference is stacked against mismatch (32), and
the pump's balance (33) is measured by the matching bench, whose missed rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The band reference rests on one- and five-fin devices in weak inversion, so one sigma of NX moves
       IBDAC about 20 % and its rise from -40 to 125 C from 1.21 to 1.11 or 1.33.
     - high
     - The band reference (NX, NKS, the beta multiplier's mirror, the PTAT share, the sum mirrors) and the
       pump-to-DAC ratio (NSNa, NOCa) are series stacks of like segments at the former densities. Over the
       matching bench's ten fixed seeds of delvtrand on every device of the bias, vtoi, DAC and pump, the DAC
       unit spreads 9.1, 13.2 and 4.9 % a sigma at tt, ss and ff against 29.9, 43.6 and 17.9 % before, the
       worst band drift is within 4.4 % and the worst trim margin at least 23.2 %. The DAC reference and
       vtoi's fold mirror stay single, since stacked they cost the hot crossings their headroom (see the
       failure notes on the band reference and on the pump's sink side).
     - ``matching`` bench rows at tt, ss and ff; the rows that miss stand in ``signoff/pending``.
   * - 33
     - The gain trim cannot see the pump-to-DAC mirror ratio, which spreads about 25 to 30 % a sigma.
     - high
     - Fixed for the ratio, not for the pump's balance. The stacks cut the sigma of IBCP/IBDAC at tt from
       21.6 to 5.1 %. The pump's up and down currents at VMID still differ by 22.7 % a sigma at tt, set
       mostly by the replica sink NRN, which closes the control window of some seeds. Stacking the pump's
       sink side lost the operating point at ss, because every sink stack is off while EN is low. Stacking
       the source side alone, with its inner nodes pulled to VDD while EN is low, held the operating point but
       cut the spread only to 17.7 % and cost the loop bench about 7 CPU minutes at ss; neither is in the
       design (failure notes on the pump's sink side and its replica sink).
     - ``matching`` bench (bandwidth and phase margin after each seed's trim, T of each seed); the rows
       that miss stand in ``signoff/pending``.
   * - 34
     - The trim is frozen while the temperature moves.
     - high
     - The pump unit and the CAL cell both mirror the beta multiplier's core, which rises with temperature
       as the held band's Kvco falls. BAND and T chosen at each end are held at the other, at every T the
       count can reach.
     - ``blocks`` bench rows bandwidth_trim_cold_loop_hot, bandwidth_trim_hot_loop_cold and their phase
       margins at tt, ss and ff; the crossings record at the seven crossings.
   * - 35
     - The model overstates the loop at ss, and its agreement figure divides by the step itself.
     - high
     - The agreement is divided by the model's correction after the step. The loop bench finds each
       transistor run's operating point with the pump enabled, so its source amplifier has settled before
       the ten cycles, and the model carries the ring's measured lag behind VCTRL (1.6 to 2.1 ns). The
       model's band law is fitted where the RTL reads the bands, within a tenth of a band step.
     - ``loop`` bench rows model_agreement and correction_ratio (0.8 to 1.25); ``blocks`` bench row
       model_band_fit (a quarter band step).
   * - 36
     - The spread headroom was read from a superposition that runs high, with an assumed 1 % of drift.
     - high
     - Both benches run the chosen band with VCTRL preset to VMID, CAL off and on, and at both ends of the
       trim code's control window, and read the headroom and the CAL step from those runs. The crossings
       bench runs its own drift decks and charges the larger drift it measures, and moves once to the band
       that its first ring run puts nearest the target. The CAL step counted this way spans 55.1 (ss_hot)
       to 125.7 counts (ff_cold), so the pump has nine fixed units and K is 1201, which centres that span
       in the trim's range.
     - ``blocks`` bench (spread_headroom_mhz, trim_margin_pct) at tt, ss and ff; ``crossings`` bench
       (crossing_spread_headroom, crossing_trim_margin).
   * - 37
     - The supply ripple deck stops at bias nodes, and one stop lost every figure of the blocks bench.
     - medium
     - Each batch of the blocks bench runs every deck to its end; a stopped deck is named with its error,
       the figures that do not need it are printed, and the bench exits non-zero. The stops named bias nodes
       only because the bias is each deck's first instance. The cause was the tap outputs carrying only
       wire, and the ripple deck now loads each tap with its mux slice, which ran through at ff_cold.
     - Pending: ripple_deck_stop; the ``supply`` bench at the crossings.
   * - 38
     - A band held from -40 C, 0.735 V locks near the window top at 125 C, 0.665 V, where the ring lagged
       5.6 ns.
     - medium
     - vtoi's tail doubled; load 16 and 4 fins.
     - ``blocks`` held-trim rows with the supply moved.
   * - 39
     - The held ways took lock point and Kvco from the DC bands, 18 mV below where ring runs reach 4.0 GHz.
     - medium
     - Ring runs stepped across the lock point give it, Kvco and lag; the ss supply way still misses.
     - ``blocks`` held-trim rows; pending.
