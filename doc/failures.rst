Design failures
===============

Each note gives what was seen, its cause and the fix. The runs named are block benches under
``benches/`` or the ``phases`` and ``loop`` benches, all on the schematic.

Ring
----

Wrong phase modes
   A bare coupled ring started by ``.ic`` in mode p = 8 or p = 14 kept running in that mode at tt
   (p = 5, 11 and 17 ran in mode 11). Cause: the latch couplers pull neighbours toward 180 degrees and
   all three of 137, 189 and 240 degrees lie within 90 degrees of that. Fix: start switches on HOLD
   hold every node at its mode-11 level and release them together (``benches/ring_start_tb.sp``).

VRING headroom at ss
   With 6-fin inverters the ring needed 477 uA and VRING 0.498 V for 4 GHz at ss, leaving vtoi 0.167 V.
   Cause: the load capacitors grow 20 % at ss on top of slow devices. Fix: 8-fin inverters, which lower
   VRING at a given current (447 uA at 0.426 V).

Slow phase settling
   With 8-fin inverters and 1-fin couplers the phase law was 0.136 LSB off 2 ns after HOLD fell.
   Cause: couplers too weak for the larger inverters. Fix: 2-fin couplers (0.011 LSB at 2 ns), at about
   6 % of frequency at a given current.

Tap buffer duty
   The level-restoring stage had a fixed threshold of 0.27 V while VRING moves across corners, so the
   duty reached 55 % at ff. Fix: rvt PMOS of 1 fin against an slvt NMOS of 3 fins and a stronger first
   stage (46.5 to 52.2 % over the corners).

Slow CLKOUT
   An outbuf of 2/2 then 4/4 fins gave a 68 ps rise into 20 fF at tt. Fix: 3/3 then 10/10 fins (28 ps).

Ring frequency following cscale
   With 56 fF ideal node capacitors the ring's frequency at a given current moved with cscale, so the bands
   at a fixed code spread with R and C as well as with the devices. Without the capacitors a node held about
   6 fC (4.5 GHz at 0.6 mA at tt), far below the 33 fC that the random-jitter budget needs. Fix: an NMOS
   gate load on every node (NCL0 to NCL20, nmos_slvt at 84 nm, source, drain and body on VSS), which holds
   the charge and does not follow cscale. The runs in this and the next two notes are scratch decks of the
   ring with its 21 tap buffers, fed from a current source.

VRING below the tap buffers' floor at ff
   With 128-fin inverters and the ideal capacitors (at 0.8) the ring needed VRING 0.256 V for 3.6 GHz at ff,
   125 C, below the 0.3 V at which tapbuf stops restoring a full-swing edge. Cause: hot ff devices carry the
   ring current at a low voltage. Fix: 96-fin inverters raise VRING by about 25 mV at a given current, and
   the NMOS loads hold more charge where the threshold is low, so that 3.6 GHz at ff needs 2.9 mA at VRING
   0.328 V.

First NMOS load too heavy
   128-fin inverters on 1024-fin NMOS loads met the floor at ff (0.328 V at 3.6 GHz) but needed 4.1 mA for
   4 GHz at tt, and f went as I to the 0.43, so df/dI fell to 0.44 of the ideal-capacitor ring's. On a hand
   estimate the band's range over the VCTRL window would then no longer hold the spread, count and drift
   margins. Cause: the gate charge rises with VRING, which lowers the exponent, and the larger current
   lowers f/I further. Fix: 96-fin inverters on 704-fin loads (4 GHz at 3.2 mA, 38 fC a node, df/dI 0.57 of
   before).

Current path
------------

CAL shorted to a drain
   Switching CAL lowered the ring current by 36 uA. Cause: an internal net ``cal`` in band_dac is the
   same node as the port ``CAL`` because ngspice ignores case. Fix: the net is ``cal_drain``.

Kvi error from DIBL
   Kvi was 12 % off 1/Rdeg at VCTRL = 0.5 V. Cause: drain-induced barrier lowering in 21 nm devices of the
   sense and copy pairs. Fix: 84 nm lengths with more fins.

vtoi output compliance
   The ring current fell 5 % at VRING = 0.51 V at tt. Fix: doubled lengths and four times the fins in
   the output pair (compliance 0.564 V at tt, 0.492 V at ss).

IBDAC squeezed at ss
   A two-diode DAC input sat near 0.5 V and IBDAC fell to 7.5 uA at ss. Fix: composite cells, input near
   0.32 V.

Bias current twice the aim
   The beta multiplier gave 18 uA, not 10 uA, because it runs in moderate inversion. Fix: Rbeta from
   7 kOhm to 11.3 kOhm.

Gain trim out of range with the NMOS-loaded ring
   With the NMOS-loaded ring and vtoi's mirror ratio of 4 the blocks bench at tt counted a CAL step of 77
   counts, below the trim's 84, and the RTL ended calibration with status 5, so the rows that need lock went
   unprinted. Cause: df/dI near 4 GHz fell to 0.57 of the ideal-capacitor ring's while the DAC unit stayed
   the same. Fix: vtoi's output pair from four to five times the input diode (NOa5, NOb9, NOb10), which
   raises the ring current a code and Kvi by a quarter. The same bench then counted 92.4 and the RTL locked
   with T = 13.

Phase mux
---------

Flat slice bus too slow
   With all 21 slices driving one node through three-device stacks, the node rose 0.3 V in 100 ps at tt.
   Cause: the node carried the drains of all 21 slices, so each stack mostly charged its own load. Fix: two
   levels. Each slice drives one of four column buses (six drains, with a dummy drain in row 5 of columns
   1 to 3), and four column stages drive the merged node.

Load pulse lost
   The pulse gate drove the ten latch pass gates directly. Its pulse, three light inverters wide, never
   pulled the load line below half the supply, so the select never moved. Fix: a small pulse gate with a
   two-inverter driver, and 42 nm inverters in the delay line.

No operating point at ff
   ngspice found no operating point at ff for this mux or for the previous one. Gmin and source stepping
   failed and the nodes went to NaN, and three NOR3 gates, each with a node between two off PMOS devices,
   were enough to fail alone. Cause: at -40 C the off devices leak too little to define a node that sits
   between them. ``.option rshunt=1e10`` cured it, but it loads every node of every bench, and 100 MOhm on
   the stack nodes alone was not enough. Fix: a 100 MOhm bleeder to VSS on every local node of the mux,
   drawing under 8 nA each. The operating point is now found at tt, ss and ff.

Latch writes lost
   A code change left the old row selected, and at ss the step from code 1 to 3 left no column selected,
   so CKMUX stopped. When the pass gate opened, the held node and the decode output met near mid-supply,
   and the keeper restored the old state after the pulse. Cause: a 1-fin 84 nm lvt keeper carries 24 uA,
   about as much as a 1-fin decode gate can deliver through a 1-fin pass gate. Fix: 1-fin 84 nm SRAM
   keepers (13 uA), 2-fin decode gates and pass gates, and column codes written active low so that the
   latch inverter, not the held node, drives the column lines.

Detector path
-------------

PFD without an operating point
   ngspice finds no DC solution for the pfd: every node goes to NaN, and gmin stepping, source stepping,
   rshunt and ``.ic`` all fail. The cause is not found; removing the pass gate that aligns UP with UPB
   lets it converge. Fix in the benches: the operating point of every deck that holds the pfd is found
   with the pfd's outputs held at their idle levels by sources, the pfd's own nodes come from a short run
   of the pfd alone, and the transient starts with ``uic`` from those voltages (``banspread/bench.py``).

Reset pulse too long
   The reset pulse was 54.6 ps at tt with two delay inverters. Cause: the flip-flop loop already gives
   about 37 ps. Fix: the delay inverters were removed.

Pump window
   The replica amplifier driving the sink gate lost control above about 0.45 V. Fix: the sinks mirror
   the reference and the amplifier drives the source gate near 0.41 V. The replica switch was resized
   from 2 to 3 fins to run at the main switches' current density.

Static offset
   UPB fell about 3 ps after UP rose, so both source switches were off together and charge went into
   VCTRL (-7.7 ps offset). Fix: a longer pass gate on the UP side (-5.2 ps).

Preset too slow
   With the preset switch on VCTRL, C1 charged through R1 and took 1.3 us. Fix: an 8-fin switch on the C1
   node (0.24 us).

Model and logic
---------------

Digital node named like a port
   In the behavioural PFD the internal node ``ref`` was the port ``REF``. Fix: digital nodes end in
   ``_d``.

Pump charge depending on the time step
   ``dac_bridge`` posts no time point at the end of its ramp, which put about 0.2 ps on each pump pulse.
   Fix: a 1 ps bridge ramp followed by an RC that sets the edge.

Benches
-------

Ring slow after a uic start
   In the loop bench's transistor runs the ring ran 1.6 % slow against its tuning fit: at the fitted lock
   voltage of 0.413 V the open run gave an FB period of 4.064 ns, so the ten cycles started far from lock
   (``make loop-tt`` at tt, started with uic). Cause: the runs started with uic from the node voltages of an
   operating point, and ``wrnodev`` writes no internal device nodes, so those started at zero. The kick moved
   the bias filter node (560 kOhm and 1.5 pF), which takes microseconds to recover. The same tuning deck ran at
   250 ps from its operating point and at 262 ps from uic. Fix: no run of the loop bench starts with uic.
   ``.ic`` holds only the pfd at rest (from a short run of the pfd alone) and the bias core while ngspice
   solves the rest of the deck. On the 764-device mux at tt the reference spur of the ten cycles went from
   -46.8 dBc (uic start) to -66.8 dBc, with no miscount in either run.

Operating point lost to NaN
   Started from their own operating points, the tuning runs at 0.2, 0.35 and 0.5 V failed with every node of
   the bias at NaN after gmin and source stepping, and with ``rshunt`` the band run at code 63 failed the same
   way. Cause: Newton strays into a region where the beta multiplier's devices give NaN. Fix: a 1 TOhm
   ``rshunt`` on every node and the bias core held by ``.ic`` at the operating point of the bias alone, which
   converges. Note that the filtered bias gates are left free, because gate leakage through the 560 kOhm
   filter sets them.

Tuning curve read before vtoi settled
   The tuning run stepped VCTRL every 1.8 ns and counted after 0.6 ns. vtoi answers a step with a lag of about
   1.5 ns, so the curve was not monotonic (3.956 GHz at 0.2 V, 3.933 GHz at 0.275 V) and its lock voltage
   missed 4 GHz. Fix: one run for each VCTRL point and band code, side by side, each from its own operating
   point, counted from 1.5 ns after HOLD falls. The same holds for the band search.

Free-run period of a planted start
   With the free-run period read only between 0.45 and 0.95 ns, the mode-8 start at tt gave a single rising
   edge of tap 0 there (mode 8 runs with a period near 275 ps), and the phases bench stopped before its
   figures. Fix: the period of the free run is read from 0.45 ns to the end of the law window, as it was
   before the law window was shortened.

Simulation time
---------------

The first phase_mux held 764 devices, so the whole loop held 1,452 and ran at roughly 40 s of one core
for each nanosecond, and a clean-clone CI run finished no bench within its minutes. The mux now holds
328 devices and the loop 1,016. The benches use a 2 ps maximum step where only frequency is read, and
split the mux walk into three runs side by side.

The settling run takes about 17 minutes of one core at tt, and holding the behavioural CKMUX low made no
measurable difference (16.7 and 17.3 minutes in two runs on a shared machine): its 5 ps step limit sets the
time. A 10 or 20 ps limit stops at the first REF edge with a time step too small in refbuf, although refbuf
alone runs at 20 ps.

The loop bench at tt took 44.1 CPU minutes on a shared machine (load near 6 on 8 cores): the ten cycles'
step, closed and lead runs 8.9, 7.9 and 6.3, the 375-cycle settling run 8.8, five tuning runs 5.4 and four
band runs 3.9 with their operating points, the open run 1.9 and the pump fit 0.9. The cuts, each of work
and none of a row: the band search walks from code 16 one code of its list at a time and stops at the two
runs around the target (2 runs at tt and ff, 3 at ss, against 4); the tuning fit takes three points for its
quadratic, not five (at tt the lock voltage moved 2 uV and Kvco 0.13 %); the settling run is 150 cycles,
not 375 (at tt the wander over the last 20 read 0.21 ps, against 0.0006 at 375 and 5 allowed); and the two
runs that go on from the lead end 0.6 ns after the last REFIN edge, not 1 ns. The same bench then took
41.9 CPU minutes at a heavier load (near 8): lead 9.4, closed 7.9, step 7.7, settling 5.8, tuning 4.2,
band 3.0, open 2.6, pump 1.2. The same lead deck read 6.3 and 9.4 CPU minutes in the two runs, so the
minutes of one run move by half with the load; counted in work, the cuts remove about 9 of the 44.

The loop bench at tt then took 47.6 CPU minutes on a shared machine (load near 9 on 8 cores; the CI run read 46.3
at tt and 46.0 at ss): step 10.0, closed 9.6, lead 9.1, settling run 6.0, open run 2.6, the five free runs of the
band search and tuning fit 6.7, their operating points 1.9 and the pump fit 1.2. The cuts: the free runs, the open
run and the ten cycles take a 3 ps limit (see the note below); the free runs' operating points go to source
stepping at once (see Operating points); and the settling run is 120 cycles, not 150 (the wander over its last 20
reads 1.65, 1.18 and 1.02 ps at tt, ss and ff, against 0.30, 0.36 and 0.08 at 150, 3.53, 1.77 and 4.35 at 100,
and 5 allowed). Holding the bias outputs at their lock-point voltages in place of vtoi and the band DAC would have
halved the settling run's CPU, but it puts ideal sources where the bias's own loads belong, so those decks keep
vtoi and the DAC. Against the bench before the cuts at tt, the settling start stayed at 54.64 ps, and the rest
moved as the 3 ps limit moves them (see the note below).

In the clean-clone CI run of commit 1050c15 the loop bench took 35.6, 40.0 and 35.4 CPU minutes at tt, ss and ff,
against its line of 35. At ss: closed 7.9, step 7.8, lead 7.2, settling run 5.8, open run 1.9, pump fit 1.3, the
five free runs 4.3 and their operating points 3.1, of which 1.9 went to quick tries that failed. The cuts, each of
work and none of a row:

* Once a quick try has failed in a bench's folder, the bench's later decks go straight to gmin stepping (see
  Operating points). At ss this drops four failed tries (1.4 minutes in the CI run).
* The free runs and the pump fit solve their transients with KLU. At ss, over the same timepoints, 0.9 ns of
  band_16 took 12.4 CPU seconds against 13.8 with Sparse, and 10 ns of the pump fit 15.5 against 18.5. The
  settling run gained 3 % and keeps Sparse.
* The settling run is 110 cycles, not 120. Over the last 20 of the first 110 cycles of the CI run's settling
  runs the wander read 1.50, 0.88 and 2.02 ps at tt, ss and ff, against 0.89, 0.98 and 0.56 over the last 20
  of 120, 3.50, 1.45 and 3.84 over those of 100, and 5 allowed.
* The closed and step runs end 0.4 ns after the last REFIN edge, not 0.6, since the CKMUX edge after the last
  FB came 0.19 to 0.22 ns after it in the CI run. A run whose CKMUX record leaves one of its FB periods open
  now fails, where the count used to pass over that period.

On a shared machine (load near 2 to 6 on 8 cores) the bench then took 32.1 and 29.9 CPU minutes in two runs at ss,
with the same figures, and 29.4 at tt. At ss in the first run: lead 6.2, step 5.6, closed 5.6, settling run 4.4,
open run 1.7, pump fit 1.1, the five free runs 4.7 and their operating points 2.2. Over the shorter run the settling
wander read 0.877 ps at ss and 1.504 at tt, and every other figure at both corners moved from the CI run by at most
0.0014 ps in the step response, 0.14 ppm in the open run, 0.003 dB in the spur, 0.0005 in the correction ratio and
0.004 points in the model agreement. The load moves these minutes more than the cuts do: the closed run at ss, 0.2
ns shorter, read 5.6 CPU minutes against 7.9 in CI. Counted in work, the cuts remove about 2.7 of the 40 minutes at
ss and about 1.2 at tt and ff, so at the CI run's load the bench would still take about 37 minutes at ss and 34 at
tt and ff.

The three runs of the ten cycles hold 64 ns of the whole loop at the 3 ps limit, 23 of the 40 minutes at ss in
the CI run, and past their tails none of them can be shortened while the step response keeps its baseline (see
Unstepped ten cycles not in lock and Shared breakpoints in the runs after the lead). Nor can the free runs' count
start earlier: in the CI run the frequency counted from 1.2 to 2.4 ns read up to 340 ppm off the count from 2.1 to
3.3 ns at ff. The pump fit keeps its pairs of equal offsets, because the first and second of a pair gave currents
about 1 % apart at ss (43.60 against 43.15 uA up).

Unstepped ten cycles not in lock
   The closed run was to become the lead's four cycles alone, with the spur, the power and the baseline of
   the step response read there. At tt the run without the step is not in lock: FB - REF went -0.36, 2.77,
   7.83, 12.14, 14.69, 15.93, 16.09, 15.65, 14.67 and 13.67 ps over the ten cycles, so a baseline drawn from
   the first four would be off by more than the step response's own correction (5.6 ps). VCTRL fell 2.3,
   4.4 and 3.7 mV at the first three REF edges (1.9 to 3.7 fC on C2) while the UP and DN pulses matched
   within 1.3 ps (37.0 and 38.3 ps at the first edge), and the kick died out by the fourth edge, so the
   pump's start from its operating point puts a charge on VCTRL that its fitted currents do not carry.
   Over 3 cycles the spur read -62.1 dBc against -71.7 over 9, and the power 2.940 against 2.944 mW. Not
   fixed: the closed run stays whole.

Ten cycles at a longer step
   The closed run, resumed from the same lead at tt, ran 22 % faster at a 3 ps limit (369 against 473 CPU
   seconds), but FB - REF moved by 0.9 to 3.1 ps against the 2 ps run over its six cycles. At 4 ps it
   stopped 0.68 ns after the split, with REF still, at refbuf's sq1 with a time step too small. The ten
   cycles kept 2 ps. Most of that move came from changing the limit at the split: at 3 ps the free ring
   runs 64 ppm slower (tuning_350 at tt, 4.02783 against 4.02809 GHz), so a 3 ps run going on from a 2 ps
   lead drifts. With every run of the bench at 3 ps (free runs, open run, lead and both runs after it), the
   closed run's FB - REF at tt stayed within 0.4 ps of the 2 ps bench and the step response within 0.22 ps
   at every cycle, at a fifth less CPU in each run. The lock voltage moved 0.46 mV (the 64 ppm), the open
   run's CKMUX error 129 to 87 ppm, the spur -75.8 to -80.3 dBc (a modulation of about 0.01 ps either way)
   and the power 3.164 to 3.167 mW. The transistor correction read 3.55 against 3.84 ps, so its ratio to the
   model went from 0.902 to 0.833 and the model agreement from 2.2 to 3.0 %; at ss the ratio read 0.776,
   against 0.871 at 2 ps in the CI run of commit 90fb3c1. At 3.5 ps a closed run stopped 1.9 ns after the
   split in the pfd's reset node, and the free runs stopped at HOLD's release at 3.5 and 4 ps (time step too
   small at PD and at the bias filter), so 3 ps sits near the edge. Fix: the ten cycles, the open run and
   the free runs take 3 ps.

Shared breakpoints in the runs after the lead
   Giving the closed and step runs each other's REFIN breakpoints, so that both take the same time steps
   until their REF edges part, put the step response at tt at -20.00 ps at the step with a 2 ps limit
   (against -19.94), but at 3 ps and ss it read -19.43: the closed run's REF crossed 0.32 ps later at every
   edge after the split, since refbuf's delay through the slow REFIN ramp depends on where breakpoints fall
   on the ramp, and they no longer fell alike on the two runs' ramps. Each run keeps its own breakpoints.
   Ending the lead 0.3 ns before the moved edge instead of 1 ns moved the step at the step cycle by about
   0.1 ps at every corner (the restart's own settling), so the lead still ends 1 ns before it.

Shorter guide windows in the settling run
   Most of the settling run's points lie in its guide windows, because after every guide point ngspice
   restarts at a tenth of the spacing: of 33,342 points at ss, 15,925 fell in the falling windows and 13,637
   in the rising ones. With the falling windows ending 60 ps after the REFIN edge, in place of 100, copies of
   the CI run's decks stopped at ss and ff at 3.08 ns, in the first falling edge, with a time step too small
   at refbuf's sq1. With both windows opening 20 ps before the edge, in place of 50, the run at ff took 12 %
   fewer points and FB - REF moved 0.04 ps at most over the first six cycles, but over 120 cycles it wrote two
   rows with the same time at 161.15 ns (a step under 1e-16 s at a guide point), and read_wrdata rejects a
   time that does not increase. The windows are kept.

The phases bench carries its ring walk in the seed1 start. An XSPICE state machine clocked by FB leaves reset as
the start switches release the ring, holds 0 through the first FB period after that (its STROBE reloads 0, the
walk's step of 0, and can fall inside the law window while SEL stays put), then steps SEL through 2, 3, 2, 0 and
18 and stops the run on the FB edge after the last code, so the walk needs neither a probe run nor a start of its
own. The mux-and-divider run shows the 32 codes in 32 FB periods, and each phase source runs only from 1 ns before
the load that selects it to 0.5 ns after the next load. The ring runs and the bench's band search use a 3 ps
limit, the code run 4 ps. Seed 1 at tt read 0.0027 LSB at 2 ps and 0.0065 LSB at 3 ps, and the band frequencies
at tt moved less than 0.03 %. On a machine shared with other runs (load near 10 on 8 cores) the bench took 29.0
CPU minutes at tt, against its line of 15: the code run 11.8, the walk's host start 9.6, the three other starts
3.7, the band search 2.8 with its first operating point 0.7, the code probe 0.6. The cuts, none of a row: the code
run at 4 ps (18 % fewer Newton iterations over its first 16 ns, 14 % less CPU side by side with the 3 ps run; the
narrowest pulse 94.06 against 94.34 ps, the phase spread 0.0245 against 0.0226 LSB, and at ss and ff it ran
through, 93.53 and 94.01 ps); the walk's step of 0 taken in the period that ran ahead of the walk anyway (the host
run ends at 26.0 ns, not 30.0); the code probe stopped on its FB edge (1.4 ns, not 5.6); and the phases bench's own
operating points sought by source stepping first. The same bench then took 24.0 CPU minutes at tt and 23.3 at ss
(the code run 9.4 and 8.8, the host start 8.7 and 7.4). What is left is work the figures need: a ring run costs
14 to 20 CPU seconds a nanosecond at that load and the code run 4.3, the four starts need 4.4 ns each, the walk six
FB periods and the code run 32.

In the CI run of commit 1050c15 the phases bench read 16.5 CPU minutes at ss, 2.9 of them on operating points
(see Operating points from another band's point). With the band DAC moved to each deck's own code in the guess,
and quick going to gmin stepping at once from nothing below 0 C, a hand run at ss (load near 3 on 8 cores) read
12.7 CPU minutes: the host start 7.1, the three other starts 3.5, the two band runs 1.7 and the operating points
0.45. The figures moved in the fifth digit at most (the phase law 0.00483957 against 0.00483959 LSB, seed 1
before HOLD 0.09813 against 0.09817, the phase spread 0.0526008 against 0.0525997 LSB, the narrowest pulse
92.1415 ps in both). Its ring runs took 5 to 10 % less CPU than the CI run's at the lighter load, and with the
CI run's own ring runs the bench would read about 14.0.

Code walk at 4 ps
   An earlier comparison put the code run at 4 ps at 12.1 CPU minutes against 10.3 at 3 ps, on a shared
   machine. Counted in work, over the walk's first 16 ns at tt 4 ps took 18,592 Newton iterations against
   22,699 (5,003 against 6,410 points), and the two run side by side took 75.9 and 88.6 CPU seconds. The
   device loads take 91 % of every run here, so CPU follows the iterations; the minutes of one run move by
   half with the load. Fix: the code run takes 4 ps.

Code walk at 4.5 ps
   At 5 ps the code run stopped at 127 ns of its 129 with a time step too small at the mux's SEL0 inverter,
   with ITL4 at its default and at 50. At 4.5 ps it ran through on 35,853 points against 39,782 at 4 ps: the
   narrowest pulse read 94.016 ps against 94.055, the phase spread 0.0257 LSB against 0.0245, and there were no
   miscounts with all 32 codes seen. The code run took 377 CPU seconds against 448 for the 4 ps deck run at a
   similar load (near 3 on 8 cores), and the codes bench 6.4 CPU minutes (9.7 at 4 ps, near 5). Phase sources
   written as B sources that follow the same points as a function of time set no breakpoints and cut the
   probe's points from 411 to 357, but the code run at 4 ps then stopped at 28 ns at the same inverter. Fix:
   the code run takes 4.5 ps.

Ring walk resumed at a longer step
   Resumed at ss from seed 1's node voltages at the end of the law window, the walk ran through at 3 ps (the
   narrowest pulse 92.01 ps against 92.14 without the restart, the phase spread 0.0533 against 0.0526 LSB),
   but stopped with a time step too small 35 ps after the restart at 4 ps (with ITL4 at its default and at 50),
   10 ps after it at 5 ps (ITL4=50) and 0.93 ns after it at 3.5 ps (at IBDAC). Not fixed: the walk stays in the
   seed 1 run at 3 ps.

Step limits with the OSDI devices
   The step limit is the only control of the time step in these decks: with ngspice's default CHGTOL of
   1e-14 C the BSIM-CMG charges (a few 1e-17 C a node) never trip the truncation test, so the steps sit at the
   limit even across a CKMUX edge (at a 6 ps limit CKMUX rose from -0.01 to 0.24 V in one step), and TRTOL=1
   changed no step. With CHGTOL=1e-18 the test acts, but over the code walk's first 4 ns it took 4,147 points
   against 1,603 at the 3 ps limit, so the fixed limit is the cheaper of the two. Once Newton fails on a step,
   every retry fails too, down to a step of 1e-23 s, which sets how high the limit can go: the code run stops
   at 6 ps (at 0.45 ns, or at 1.3 ns with its start held to 2 ps steps). Neither RELTOL=1e-2 (-8 % iterations
   on a ring run) nor VNTOL nor KLU (the matrix takes 6 % of a run) buys enough to count. Not fixed.

Operating points by gmin stepping
   The phases bench's first operating point (band 16, no guess) took 45 CPU seconds at tt: dynamic and true
   gmin stepping failed before source stepping found it. With GMINSTEPS=0, so that source stepping follows a
   failed Newton at once, it took 8 s, and the phases deck 9 s against 24 (dynamic gmin stepping), on the
   same node voltages within 35 uV (the idle pump's floating nodes). At ff the first point took 7 s against
   22; at ss source stepping failed on it after 26 s, and dynamic gmin stepping then found it in 26 s. Fix: the
   phases bench's own points try that first and then the usual way; the loop and blocks benches keep theirs.

On a machine shared with other runs (load near 10 on 8 cores) the blocks bench at tt took 22.9 CPU minutes and
the crossings bench 20.8 (six crossings, with ss_cold_low_rc stopped in its pump deck), against lines of 20.
The cuts, each of work and none of a row:

- A ring run counts each of the 21 tap outputs over its own whole periods and takes the mean. A tap buffer's
  edge spans three or four time steps, so tap 0 alone read up to 0.05 % apart in 0.8 ns windows placed along
  one run, while the mean over the taps agreed within 0.001 %. With every tap counted, a count window holds
  two periods of its point and at least 0.5 ns, where it held three and 0.8 ns. The settling before it is
  1.8 ns in the first segment, where it was 2.1, and 0.7 ns after a code step as before. At tt the shorter
  windows moved the ring frequencies by at most 0.012 % and the ring current at 4 GHz by 0.023 %.
- The low and high ring runs size each window from a least frequency that rises with the code from the
  probe's, where every window held the probe's periods, and a run whose window comes out short runs again.
  The drift runs count over two periods of a frequency a tenth below the preset one instead of 1.6 ns, since
  at ff the band ran 2.4 % slower at -40 C. The probe counts over 1.0 ns instead of 1.6 ns and runs again
  over two of its periods if that window held fewer, or over 1.6 ns if a tap gave fewer than two edges.
- The ripple run starts its ripple at 1.6 ns and uses a 4 ps step. Kvdd at tt read 0.494, 0.495 and 0.497
  GHz/V at 2.5, 3.125 and 4 ps, inside the tone fit's 2 %, and at 5 ps the run stopped at 2.06 ns with a time
  step too small at ``xbias.ctat_kick``. The ring runs keep 2.5 ps, because at 3 ps the high ring run at
  ff_cold stopped at 1.5 ns with a time step too small at ``xbias.bypass`` and both drifts at tt moved by
  0.02 to 0.03 %.
- The quiet ISF run stops at the first kick, now at 2.6 ns, and past it the free ring's crossings are
  continued by whole periods of its last two lock periods. The kicked run ends 1.5 periods after its last
  kick. On the same tt runs the continued crossings put Gamma rms and dc 1.0 and 1.8 % below the whole quiet
  run, and Gamma rms moved by 1.2 % between two runs whose lock voltage differed by 0.6 mV.
- The DAC staircase uses a 40 ps step, and every level at tt came within 0.01 uA of the 20 ps run.
- The buffer run's point is sought from the ripple run's together with a point of the mux and divider
  alone, about 5 CPU seconds in all, where gmin stepping from the ripple run's point had taken 17 to 27.
- The ISF deck's point is sought first from the ripple run's bias, vtoi and DAC nodes. At ss the deck found
  no point from nothing once the lock voltage had moved by 0.5 mV, and from those nodes it did.

Counted at the first run's CPU seconds for each time point, the cuts take 5.7 CPU minutes off the blocks
bench at tt and 39 CPU seconds, a fifth, off each crossing. On the same machine at a lighter load (near 2)
the blocks bench then took 16.6 CPU minutes at tt and 11.8 at ff, and the crossings bench 13.4 over the
same six crossings and the stopped one. At ss, with the load near 10 in both runs, the blocks bench took 16.9
CPU minutes against 20.7 before the cuts. The drift rows moved beyond their old scatter, from -0.138 to -0.164 %
cold and from -0.696 to -0.714 % hot at tt. The first run's decks, counted on every tap, read -0.160 % cold.

Operating points from another band's point
   In the CI run of commit 1050c15 the phases bench at ss spent 2.9 CPU minutes on operating points that tt
   and ff found in seconds: band 16 took two tries (53 s), band 32 and the phases deck at band 17 three each
   (67 and 56 s), and the loop bench's tuning deck at band 17 three (66 s). From the neighbouring band's point,
   Newton, source stepping and the transient op all failed, and only dynamic gmin stepping from that guess
   found the point. The guess held the band DAC of the other code: the slice that the new code turns on sat
   at its off voltages (near 0 V, against 0.34 and 0.078 V on an on slice). The phases deck with band 16's
   point and that one slice set as band 16's on slice converged at once (1.8 s); with the slice left out of
   the guess it still failed. The DAC slices share one current density, so every on slice sits at the same
   voltages, and so does every off slice. Fix: solve gives each slice whose bit changes the voltages of a slice
   of the same solution at the new level. Band 32 from band 16 then converged in 1.4 s, within 0.11 mV of the
   gmin-stepped point (the tap buffers' first stage and the idle pump). Every quick try from nothing at ss had
   failed (18 to 27 s), so below 0 C quick keeps source stepping first for a guess only.

Logic
-----

End band reported as unbracketed
   In the band search testbench, a band plan whose top band sat 4.5 MHz above 3.99 GHz read below the
   target in a 256-cycle count, so the search reported that no band bracketed the target and the loop stayed
   open. One count there is 15.6 MHz at the oscillator. Fix: an end band within one 256-cycle count of the
   target counts as bracketing it.

Calibration step counted coarsely
   The counter runs on FB, so the 16-unit calibration cell, about 203 MHz at the oscillator by the band plan,
   moves the 256-cycle count by about 13, or 26 once normalised to 512 cycles. One count is then 8 % of the
   step against the 3 % in the bandwidth budget, and the gain trim testbench reached only 11 of the 16 trim
   codes. No fix yet: the step needs a longer count, or a count of the oscillator itself.

Logic bench and model
---------------------

Held oscillator pinned the time step
   The first run with the ring held from reset went on for ten minutes at cycle 19 of 400. The stopped
   phase sat a rounding error short of an FB edge, so the edge mark asked for a step of the 10 fs overshoot
   at every point. Fix: the oscillator marks FB edges only while it runs, and the logic bench starts the
   held ring with FB low, a quarter cycle from an edge.

Start-up lag moved the settling figures
   With the bias start-up lag inside the oscillator as a second integrator, the settling run's wander moved
   from 1.20 to 0.97 fs and its mid-run errors by up to 0.3 %, although the lag stayed constant there. Its
   extra charge state changed the time-step control. Fix: the lag is its own RC beside the oscillator (the
   start lines of the model loop's deck in banspread/system.py), and the single-band oscillator gives the
   same figures as before to every printed digit.

Spread raised the frequency
   The first spread case read a peak deviation of 0.008 %. The mux phase input advanced CKMUX, so a falling
   select shortened the count and the ring went up. Fix: SHIFT delays CKMUX, as a later tap does, and the
   case now reads 0.51 %.

Band search one band off
   In one cold start the search ended on band 24, 15.4 MHz below 3.99 GHz, while band 25 sat 2.7 MHz below
   it. By the law band 24 gives 127.2 FB cycles in a 128-cycle count and the target 127.7, but the count
   read at least 128 and sent the search down, so the fine counts compared only bands 23 and 24. One coarse count is 31 MHz at the oscillator and one
   band 12.7 MHz. No fix: the landing stays within half a step and two fine counts, which the band plan's
   headroom holds, and the logic bench checks that bound.

Noise budget
------------

Random jitter four times the limit at tt
   The noise budget at tt (band 26, VCTRL 0.362 V, and the loop bench's Kvco of 700 MHz/V) estimates
   20.4 ps rms from 100 kHz to 100 MHz against 5 ps. The ring's own devices give 3.0 ps. The rest is
   current noise on VRING, which moves the ring by about 9 MHz per uA. The bias gives 16.0 ps, the band
   DAC 11.2 ps and vtoi 5.4 ps.
   Cause: the bias line peaks near -75 dBc/Hz from 0.3 to 1 MHz, below the 3.3 MHz unity-gain frequency,
   where the loop takes out only part of the oscillator's noise. Fix: not made yet. The bias filter corner
   must move well below the loop zero, and the DAC and vtoi mirrors must get quieter (longer devices,
   more degeneration or a filtered DAC gate) until the three VRING lines sum to under about 4 ps.

Bracketed node names in saved vectors
   ``save v(xosc.n[0])`` stopped the kicked ISF run with "bad v() syntax", so it wrote nothing. Fix: the
   ISF runs save and write the ring nodes by their quoted names ("xosc.n[0]"), without v().

ISF kicks too large
   With kicks of 0.5 fC (14 % of a ring node's charge swing) the ISF near the rising crossing read about half
   of what kicks of 0.25 and 0.125 fC gave, and Gamma rms came out at 0.117 against 0.164. Cause: the ring's
   response to a kick that large is no longer linear. Fix: 0.25 fC kicks, whose Gamma rms and dc agree with
   the 0.125 fC kicks within 3 %.

Blocks bench
------------

vtoi read from held levels
   A transient staircase of VCTRL levels held 2.5 ns each read the ring current at code 0 as flat up to
   0.24 V and then rising at about 400 uA/V near VMID, while DC sweeps of the same deck give a straight
   line of 79 uA/V at tt. Cause: vtoi slews for several nanoseconds after each step, so no level had
   settled. Fix: the vtoi curve comes from DC sweeps that start at mid-supply and run outwards. The band
   code staircase is kept, because its levels agree with DC points within 0.05 uA.

DC sweep of the band code
   A DC sweep of the band code failed at scattered codes with Newton lost in the beta multiplier, and with
   a ten times stronger shunt it finished but took 150 s of one core at tt. Fix: the DAC currents are read
   from a transient staircase of codes started from the held bias core.

Reset overlap read from the operating point's state
   Once the pfd had an operating point of its own, the blocks bench's detector run started with UP and DN
   both high, as the operating point leaves them, so the first cycle gave an UP pulse and no DN pulse and
   the overlap measurement stopped on unequal counts. Fix: the overlap is read over the cycles after the
   first, which clears that state.

One edge in a count window
   The design review found that with C at 1.2 at -40 C band 0 runs near 2.0 GHz, so the ring run's 0.8 ns count
   window held one rising edge and the blocks bench stopped. On today's cells the first count of the blocks
   bench at ss put band 0 at the bottom of the control window at 1.66 GHz, 1.3 periods in 0.8 ns. Cause: the
   count windows were fixed in time while the period grows at the slow corners. Fix: a probe run counts code 0
   at the bottom of the window over 1.6 ns, and every count window of the other ring runs holds at least three
   of its periods (1.81 ns at ss) after the same settling time. The blocks bench at ss now measures every ring
   point, and the crossings bench does the same.

Model loop with a step limit of 41 million seconds
   After the band step got a name of its own in the blocks bench, the model loop with the RTL stopped at 40 ps
   with a time step too small at node ``run`` after about 18 CPU minutes at ss, and ran over 14 CPU minutes
   without finishing at ff and at ff devices with -40 C, against about 3 minutes at tt before the change. Cause:
   the band step took the name of the model run's step limit, so the run was given the band step in Hz (41.3
   MHz at ss) as its longest step in seconds. Fix: the band step is ``band_hz``.

Operating points
----------------

PFD Y nodes held one way only
   With REF and FB low, ngspice found no DC solution for the pfd (every node at NaN, trouble at ``UCLK``),
   although the rest state with Y high converges when it is given as ``.nodeset``. Cause: each Y node had a
   keeper for its high state only. Wherever Newton took Y low with the clock input low, Y and the pass-gate
   node behind it were left on off devices alone. Fix: a 1-fin 42 nm keeper of Y low (``NU9``, ``ND9``),
   gated by ``UPI`` or ``DNI`` and returned through the clock stack, so that it is off while the reset pulls
   Y high. The pfd now has an operating point at tt, ss and ff, and the benches start from it without the
   rest run of the pfd alone. The point found with REF and FB low sits near mid-supply on both Y nodes,
   and the reset clears it within 150 ps at tt, before any REF edge of the benches. In ``pfd_tb`` the reset
   pulse went from 36.5 to 37.7 ps at tt and from 49.4 to 50.9 ps at ss (UP side), and the net width at zero
   offset from -0.89 to -0.74 ps at tt.

Shunt too weak at ff
   The band run at code 32 at ff found no operating point with the 1 TOhm shunt, from a nearby solution or
   from nothing (NaN in the bias and div16, about 45 s of CPU for each try), and converged with 100 GOhm.
   The cause was not isolated. div16's TSPC nodes, which sit between off devices, were among the NaN nodes,
   as in the note on the mux at ff above. Fix for now: a 100 GOhm shunt on every node of the bench decks
   (7 pA at most), and two tries instead of four. Keepers or DC paths on the dynamic nodes of div16 and
   phase_mux are still to be drawn.

Phase sources from time zero
   The mux-and-divider run from phase sources stopped with a time step too small (trouble at the mux's
   SEL0 inverter) at 49 ps when the sources switched from time zero, and at 448 ps with a 6 ps step limit.
   Fix: the sources first switch at 0.1 ns, and the run keeps a 3 ps limit.

Ring walk at ff
   With the shunt above, every band run at ff reached its end, but the probe run of the ring walk at ff
   stopped at 0.75 ns, just after HOLD fell, with a time step too small at the bias node ``ngate_mid``. It
   did so with and without the bias core held by ``.ic``. The same deck ran through at a 2 ps or 1 ps step
   limit. Fix: the ring walk and its probe use a 2 ps limit, as the band runs do.

PFD bench loads
   Started from its operating point instead of ``uic``, ``pfd_tb`` logged a singular matrix at the internal
   drain node of the 14-fin switch loads during gmin stepping, because both channel ends sat on voltage
   sources. Fix: the loads' source ends are tied to their drains through 10 kOhm.

Whole loop at ff without operating point
   With the changes above the loop bench at ff passes the band search, the tuning runs, the lock point and
   the pump fit, and then finds no operating point for the whole transistor loop (the open run): gmin and
   source stepping fail after singular-matrix warnings at a ring device and at the bias, and the transient
   operating point stops with a time step too small. Without KLU, without the bias core held, with a
   10 GOhm shunt and with the pfd given its rest state as ``.nodeset`` it failed the same way. Not fixed.
   The dynamic nodes of div16 and phase_mux, which still have no keepers, are the first suspects.

Gmin stepping before source stepping
   Found from nothing, the loop bench's first band run (band_16) at tt and ff, and at tt the middle tuning
   point from it, failed Newton's first try, then dynamic and true gmin stepping, before source stepping
   found the point: 52 and 58 CPU seconds at tt, 1.8 of the bench's 47.6 minutes. Going to source stepping
   at once (``.option gminsteps=0``) found the same point within 0.04 mV in 8 and 10 s. At ss source
   stepping fails for band_16, where gmin stepping finds it. Fix: the loop and phases benches' free runs try
   every guess with ``gminsteps=0`` first and then every guess without (about 30 s more at ss, 1.5 minutes less
   at tt).
   In the CI run of commit 1050c15 every quick try of the loop bench at ss failed (band_16 from nothing, then
   band_32 and the middle tuning point, each from its guess and from nothing), at 19 to 27 CPU seconds a try
   and 1.9 minutes in all, while gmin stepping found each point. Fix: once a quick try has failed in a bench's
   folder, the bench's later decks go straight to gmin stepping. At tt and ff no quick try failed.

Ring deck without an operating point at ss
   With the NMOS-loaded ring the blocks bench at ss (-40 C, 0.665 V) stopped in the operating point of its
   first ring deck: gmin and source stepping failed, then the transient op, with the trouble at the bias
   node ``xbias.ngate_mid``. ngspice also warned of a singular matrix at internal nodes of the ring's NMOS
   loads (``ncl#t``, ``ncl#di``), as it does at tt, where the same deck converges. The cause was not found,
   so it is not known whether the loads or the bias at -40 C stop it. Not fixed.

Pump down sweep at ss_cold_low_rc
   At the crossing ss_cold_low_rc the pump deck's down sweep at T = 8 found no point at VCTRL = 0 (gmin and
   source stepping failed, then the transient op, with the trouble at ``xbias.ctat_drain``), so the crossings
   bench stopped that crossing before its ring runs and printed none of the worst-case rows. A copy of the
   deck with the down sweep run from the top, as the up sweep is, ran through. Not fixed.

Bias
----

Filter capacitor leakage
   A MOS capacitor on the IBDAC and IBVI mirror gate leaks through the filter resistor and moves the output
   current by the leakage times the resistor. At the bias of pfilt a PMOS capacitor leaks about 12,700 A a
   farad at tt and 30,000 at ss, an NMOS capacitor with its gate on VDD about 540 at tt and 1,800 at ss, so
   a 10 us time constant would cost about 300 mV and 18 mV at ss (operating points of single devices at each
   corner). The off clamp on pfilt added about 4.9 mV more at ss through 200 kOhm. Fix: the capacitor is an
   NMOS with its gate on VDD (NCF), NCL leaks a matching current out of pfilt, and the bypass switches carry
   the power-down clamps, so pfilt and nfilt have no clamp of their own. What crosses Rfp is now 0.16, 0.27
   and 0.31 mV at tt, ss and ff (operating point of the deck of ``benches/bias_noise_tb.sp``).

Supply rejection lost to the leakage match
   The first leakage-matching capacitor returned to VSS, so 12 % of the filter capacitance held pfilt to VSS
   and supply ripple reached the mirror gate. An AC run from VDD into IBDAC at tt gave 2.2 % of IBDAC for 10
   mV from 100 kHz to 1 GHz, against 0.06 to 0.11 % from 1 to 100 MHz with the first bias. A return node
   held to VSS by 400 kOhm and tied to VDD by an rvt MOS capacitor restored the rejection, but that
   capacitor leaked 45 nA into the node, which rested at 18 mV and took microseconds to get back there after
   PD fell, pulling pfilt through NCL. At tt IBVI did not come back within 1 % in the 6 us after PD fell
   (``benches/bias_tb.sp``), with or without a switch that cleared the node during the bypass. Fix: NCL
   returns to leak_return, which Rreturn (100 kOhm) holds within 1 mV of VSS, Creturn (10 pF, which does not
   leak) ties to VDD above about 120 kHz, and NLR clears during the bypass. IBDAC now moves 0.28, 0.03 and
   0.09 % for 10 mV at 1, 10 and 100 MHz, and 1.7 % at 100 kHz, where the loop takes out most of it.

Slow restart with the bypass on the core
   With 40 pF and 100 kOhm, the bypass hung the capacitor on pgate while the core restarted, so the core's
   own 10 uA slewed it and IBVI took 4.5 us after PD fell to come within 1 % (``benches/bias_tb.sp`` at tt).
   Fix: 20 pF and 480 kOhm, which keep the corner near 16 kHz and halve the charge. IBVI is now within 1 %
   1.26, 1.21 and 1.36 us after PD falls at tt, ss and ff.

Singular pivots in the operating point
   The first bias found its operating point at tt only by gmin stepping. With the large capacitor devices,
   gmin stepping and source stepping both report singular pivots at their internal nodes (``#t``, ``#di``)
   at some corners, and ``banspread.run`` counts that warning as a failure. The noise bench uses source
   stepping, which passes at ss and ff. At tt the warning remains, although the operating point agrees with
   that of gmin stepping to 0.01 %.

Open loop at ff without an operating point
   The open-loop band deck at code 32 found no operating point at ff without the bias ``.ic``, and none with
   the bias core held by ``.ic`` either. With the bias replaced by ideal current sources in a copy of the
   deck, with the committed cells as with the ones being resized, 446 nodes of the clock generator still went to NaN, so the cause lies outside the bias. The same
   decks without the bias ``.ic`` find their operating point at tt and ss on the first attempt.

Ring coefficient read from band currents
   The band reference was first aimed at 1.27 to 1.33 times the current cold, from the claim that the ring
   runs about 17 % slower at -40 C than at 125 C at equal current. The ring with its ideal 56 fF node
   capacitors needs 2.84, 2.82 and 2.82 mA for 4 GHz at -40, 25 and 125 C at tt, 2.99 to 3.14 mA at ss and
   2.75 to 2.59 mA at ff (scratch runs of the ring and its buffers fed by a current source). The 17 % came
   from band 0 at two supplies and two DAC currents, not from equal currents. The device-loaded ring runs 7
   to 12 % faster cold at equal current. Fix: the reference rises about 19 % from -40 to 125 C, set for the
   device-loaded ring.

PTAT core flat at 1.8 uA
   With Rbeta at 36 kOhm (1.8 uA, 0.11 uA a fin in NN1a) the beta multiplier gave 2.72, 2.39 and 2.77 uA at
   ff -40, 25 and 125 C and moved 16 % between 0.7 and 0.735 V at ff -40 C (scratch operating points). The
   cause was not isolated. Deep in weak inversion the PMOS mirror's ratio follows the difference of its two
   drain voltages (about 0.5 and 0.25 V). Fix: the core runs near 4 uA (Rbeta 17.4 kOhm), where it rises
   1.72 times from -40 to 125 C at tt, ss and ff.

One temperature slope for every process
   The sum rises by the same 19 % at tt, ss and ff, while the device-loaded ring at ss wants more rise and
   at ff less. At code 17 the band moves 0.7 % over -40 to 125 C at tt, 3.7 % at ff and 2.9 % from 25 to
   125 C at ss (scratch runs with the device-loaded ring). Not fixed.

Power-down release at ss
   ``benches/bias_tb.sp`` at ss stopped at 8.011 us, halfway down the PD edge, with a time step too small at
   node pd just as both kicks turned on. A short deck that releases PD at 1 us stopped the same way at 1.011
   us. Fix: NCK2 at 84 nm, four times the length, with which that deck runs through and both cores carry
   current within 50 ns of the edge.

Frequency path at 2 mW
----------------------

Bands short at ss
   The first-cut bands stopped near 3.93 GHz at ss on code 63. Cause: the DAC's full scale was too small,
   and 4.4 GHz needed VRING near 0.48 V, at vtoi's compliance at 0.665 V. Fix: 128-fin inverters at 42 nm
   on 56 fF, so the ring reaches 4.4 GHz at ss with VRING at 0.43 V, and a DAC unit of two IBDAC (four-fin
   units against a two-fin reference) on a floor of 27 units. ``benches/tuning_tb.sp`` at ss now gives
   4.478 GHz on code 63 at VCTRL 0.5 V.

No operating point with the larger vtoi
   With the vtoi mirror nine times its first size (NOb of 11,520 fins), ``benches/vtoi_tb.sp`` found no
   operating point at tt and ff on the bias of that time. Gmin and source stepping failed and the nodes went
   to NaN. A mirror of 4.5 times converged in one of the bench's three sweeps at tt and in none at ff. The
   cause was not found. With the bias that filters its mirror gate through a MOS capacitor, the nine-fold
   mirror converges at tt, ss and ff, so it was kept. Note that ngspice then warns of a singular matrix at
   internal nodes of the bias capacitors, which ``banspread.run`` reports as a failure.

Kvi high at the top of the window at ss
   Kvi is 12 % above 1/Rdeg at VCTRL 0.45 V and 79 % above at 0.5 V at ss, against 2.3 % and 6.1 % at tt
   and 1.6 % and 2.4 % at ff (``benches/vtoi_tb.sp``). Cause: at 0.665 V the sense pair leaves saturation
   near VCTRL 0.42 V. Not fixed.

Calibration step short at ss
   The 16-unit calibration cell moves the ring 420 MHz at ss, which is 53.8 counts in 512 reference cycles
   against the 60 that the gain trim needs (115 counts at tt). Cause: the band step at ss is 29 MHz, half
   the 61 MHz at tt, because the ring needs 1.4 times the current for 4 GHz there. Not fixed.

Landing the frequency path
--------------------------

Bias filter on MOS capacitors
   The MOS capacitor on the IBDAC and IBVI mirror gate leaked through Rfp, needed a matching leakage path,
   and its internal nodes gave singular pivots that ``banspread.run`` counts as failures. Fix: Cfp (20 pF)
   from pfilt to VDD and Cfn (1.5 pF) from nfilt to VSS, each on the rail that its mirror gate follows, and a
   plain 2.5 pF timer capacitor. ``benches/bias_tb.sp`` and ``benches/bias_noise_tb.sp`` now find their
   operating points at tt, ss and ff without a singular pivot.

IBDAC mirror out of saturation at ss
   The band DAC's reference (two lvt fins at 210 nm under one top fin, about 5 uA a fin) held IBDAC at
   0.57 V at ss, 93 mV below VDD, so the bias delivered 8.4 uA into it against 10.8 uA into IBVI, and IBDAC
   moved 2.6 % for 10 mV of VDD (0.25 % at tt) in the AC run of ``benches/bias_noise_tb.sp``. Fix: slvt cells
   at about 1.2 uA a fin, a reference of eight fins under four top fins and units of sixteen fins under
   eight. IBDAC now rests near 0.33, 0.35 and 0.31 V at tt, ss and ff.

No operating point with wide vtoi devices
   With vtoi's output as one device of 11,520 fins, the reset deck of the blocks bench (refbuf, pfd, bias,
   pump, vtoi and DAC) found no operating point at tt. Gmin stepping, source stepping and the transient
   operating point failed, and every node went to NaN. The same deck converged with the output devices
   removed, with the DAC at code 0, or with the output split into four devices of the same total width.
   With the sense and copy devices at 2,560 fins the deck then failed the same way at ff until every vtoi
   device wider than 1,440 fins was split as well. The cause inside the device model was not found. Fix: no
   vtoi device is wider than 1,440 fins.

Kvco half the loop's aim
   vtoi with Rdeg of 9.1 kOhm gave Kvco of 394 MHz/V at tt, against the 800 MHz/V for which the loop filter
   (R1 10 kOhm, C1 20 pF) is set, so the trim stand-in ran out of range and held T at 15 (bandwidth
   3.19 MHz). Fix: Rdeg of 4.55 kOhm, with the sense, copy and fold devices doubled so that their current
   density and the sense pair's saturation stay as they were.

Reference noise through the DAC
   The random-jitter estimate at tt was 13.1 ps, of which 9.8 ps came from the bias and 8.4 ps from the DAC.
   The largest terms were the bias's IBDAC output device and the DAC's reference diode, whose noise the
   units copy into ISUM about sixty times. Fix: the unit gates take the reference through 60 kOhm and 10 pF
   to VSS, a corner near 270 kHz. The estimate at tt fell to 3.2 ps (blocks bench at tt).

vtoi bench singular at ss
   After the DAC change ``benches/vtoi_tb.sp`` stopped at ss on a singular matrix at an internal node of an
   off DAC unit, whose cell has no DC path while its switch is open. Fix: the bench sets rshunt to
   100 GOhm, as the generated decks do.

Band 0 above 3.6 GHz at ff
   With the exact two-to-one unit ratio the floor of 27 units put band 0 at 4.38 GHz at VMID at ff, so
   band_low was 3.94 GHz and the band search chose band 0 at VCTRL 0.08 V, where Kvdd is 1.15 GHz/V
   (blocks bench at ff). Fix: a floor of 20 units.

Kvdd above its budget at ss and ff
   The blocks bench gives Kvdd of 0.68, 0.83 and 0.90 GHz/V at tt, ss and ff against the budget of 0.7, so
   supply_jitter is met with little margin at ss (7.5 ps against 8). ISUM is a PMOS diode and follows VDD,
   so the DAC cells and the sink of vtoi's copy see the whole ripple on their drains, and vtoi's output sees
   it across its self-cascode. An AC run on the deck of ``benches/vtoi_tb.sp`` gave 0.25 to 0.46 of the ring
   current a volt at 50 MHz, of which the DAC cells carried about 0.1. Longer DAC top devices and a longer
   output top device each moved it by a tenth or less, and a true output cascode held by an ideal source
   by a quarter to a third at tt and ff (and not at ss, where it left no headroom). Not fixed.

Gain trim at the end of its range at ss
   The CAL step counts 139, 92 and 192 in 512 reference cycles at tt, ss and ff, and Kvco at lock is 831,
   456 and 1408 MHz/V. The trim stand-in of the blocks bench, which takes its constant from each corner's
   own DAC unit in VCTRL volts, puts T at 7, at 15 out of range, and at 0. The spread comes from the ring's
   gain against current (0.94, 0.62 and 1.27 GHz/mA) and from Rdeg at plus and minus 20 %. Not fixed.

Gain trim constant off by a factor of three
   The trim's K (390) was set for 12.7 MHz a DAC unit, while the bands on transistors step about 38 MHz a
   code at tt. The counted step at tt is 74 counts, so round(390 / 74) fell below 10 units and the trim
   would have flagged every corner out of range. Fix: K is derived from the loop budget on the built
   filter and the ratio of counted step to Kvco at tt (1328), and the logic bench reads it from the RTL.

Model loop with the logic too slow for the blocks bench
   The model loop with the RTL ran 25 s of CPU for 1000 reference cycles, and the spread rows need about
   15,000. Over half of it went to the behavioural sources of the trimmed pump, the preset switch, the
   ring's start and the mux phase, whose level functions ngspice evaluates and differentiates at every
   iteration, and polynomial sources in their place were still slow. Fix: linear G sources into 1 Ohm
   for the sums, behavioural sources with bare products, and only the low 16 bits of the mux phase
   bridged, at about 0.45 of the CPU time. The rest is mostly the co-simulation step at every accepted
   time point.

Settling run step limit
   The settling run stopped with a time step too small at refbuf's first stage whenever its step limit was
   10 ps or more, so it ran at 5 ps through 1.5 us (19.5 CPU minutes at tt). A refbuf alone with only its
   wire load on the output failed the same way in the middle of a REF edge, and ran through with 2 fF on the
   output or with PWL points every 5 ps along the edge. Fix: the reference of the settling run and the pump
   fit carries extra points on the same waveform from 50 ps before each edge to 200 ps after a rising and
   100 ps after a falling edge (10 ps apart in the settling run, 5 ps in the pump fit). Every point is a
   breakpoint, so the step stays short while refbuf, the pfd and the pump switch and grows to 200 ps
   between edges. The settling run took 7.1 CPU minutes at tt and the pump fit 0.6 instead of 3.3.

PFD operating point on a metastable point
   In the settling run, the pump fit and the open run, Newton stopped on a point of the pfd's reset loop with
   UP and DN near 0.6 V and RST near 0.3 V (tt), and the transient left it in the first 100 ps. At ff the
   whole loop found no operating point at all. With the pfd's internal nodes held at rest by ``.ic`` (X and
   Y high, UP and DN low), the open run at ff converged in 6 s, from a nearby solution or from nothing,
   while with the rest state given as ``.nodeset`` it did not. The same deck without the pfd converged, and
   100 MOhm bleeders on every dynamic node of div16 did not help. Fix: every bench deck that holds the pfd
   holds it at rest while the operating point is found, as the bias core is held.

PFD reset pulse wider than its window
   With lvt logic and the Y keepers, ``pfd_tb`` gave a reset pulse of 29.5 ps (UP) and 30.3 ps (DN) at ff and
   50.9 and 51.8 ps at ss, so both ends missed the 30 to 50 ps window. The pulse of lvt logic spreads by 1.73
   from ff to ss, more than the window's 1.67, so no sizing could hold both ends: wider reset devices moved
   both corners together, and a larger reset inverter made the pulse longer. All-slvt logic spreads by 1.63,
   and delay from a resistor, which only scales with rscale, by 1.47. Fix: every pfd device is slvt and a
   6.3 kOhm resistor feeds the reset inverter. The pulse is now 30.3 and 31.1 ps at ff, 37.4 and 38.1 ps at
   tt and 48.8 and 49.6 ps at ss (UP and DN, ``pfd_tb``).

Open loop at ss and -40 C without an operating point
   The tuning bench at ss devices, -40 C and 0.665 V (a corner header under build/, not a signoff corner)
   found no operating point for the band search's run at code 32, and 468 nodes went to NaN. The same deck
   without the ``.ic`` lines that hold the bias core converged, with the bias at the voltages that the lines
   hold. In a trial run with no bias nodes held, codes 0, 16, 32 and 48 converged and code 63 failed from
   both of its starts. Not fixed.

No band near 4 GHz at ff and 125 C
   The tuning bench at ff devices, 125 C and 0.665 V (a corner header under build/) found band 0 at
   5.07 GHz at VMID and 4.93 to 5.27 GHz over VCTRL 0.2 to 0.5 V, and codes 16, 32, 48 and 63 at 6.79,
   8.13, 9.17 and 9.91 GHz, against 3.7 GHz for band 0 at ff and -40 C. Cause: the band current follows the
   beta multiplier's current, which rises with absolute temperature, so the floor alone carries about 1.7
   times the current of the cold corner. Not fixed; it is the band drift that the open items already list.
   At the locked ff of now (125 C, 0.735 V, R and C at 0.8) the loop bench found band 0 at 5.17 GHz and
   band 16 at 6.92 GHz at VMID, and band 0 at 4.99, 5.16 and 5.32 GHz at VCTRL 0.2, 0.35 and 0.5 V (VRING
   0.306 to 0.317 V), so it stopped at its lock voltage after about 6.7 CPU minutes of ngspice. Fixed by
   the device-loaded ring and the summed reference (see the crossings notes): the phases bench at ff then
   chose band 8 and the blocks bench put the bands at 3.69 to 5.69 GHz (floor of 20 units).

No band near 4 GHz at tt with resistors and capacitors at 0.8
   The tuning bench at tt devices with rscale and cscale of 0.8 (a corner header under build/) found band 0
   at 4.38 GHz at VMID and 4.20 to 4.57 GHz over VCTRL 0.2 to 0.5 V, so no band reaches 4 GHz. At 1.2 the
   bench locked on band 32 (3.93 to 4.10 GHz, Kvco 572 MHz/V), with band 0 at 2.28 GHz and band 63 at
   5.29 GHz at VMID. Cause: the band current scales as 1/Rbeta, so the floor of 20 units carries a quarter
   more at 0.8, and the ff corner escapes only because -40 C lowers the same current. A floor near 14 units
   would cover this crossing; the drift with temperature needs a band current that follows neither Rbeta
   nor absolute temperature. Fixed by the device-loaded ring, the summed reference and a floor of 16 units:
   the crossings bench put band 0 at 3.31 GHz at this crossing.

Code walk at 5 ps
   Over its first 40 ns at tt the code walk ran through with a 5 ps step limit (CKMUX edges within 0.3 ps of
   the 3 ps run, a third less CPU), but the code probe at tt then stopped at 3.37 ns with a time step too
   small at the mux's ``sel0_b``. Fix for now: both keep the 3 ps limit (both later took 4 ps; see Code walk
   at 4 ps).

Settling run at ff
   With points every 10 ps around both REF edges, the settling run at ff stopped at 3.03 ns, inside the first
   falling REF edge, with a time step too small at refbuf's first stage. Fix: 5 ps around falling edges in
   the settling run (the first 120 ns at ff then ran through), 10 ps around rising edges as before.

Phases bench off 4 GHz at the new ff
   At ff, 0.735 V and 125 C with R and C at 0.8, the phases bench's band search read 5.17, 6.91, 8.27 and
   9.39 GHz at codes 0, 16, 32 and 48 at VMID, so the starts and the ring walk ran on band 0 at 5.17 GHz.
   The phase law (0.0116 LSB) and the narrowest CKMUX pulse (76.4 ps) were met there, but not near 4 GHz.
   Cause: the band current at 125 C, as in the note on ff and 125 C above. The bench now prints the ring
   frequency of its walk as walk_ring_ghz. On the device-loaded ring with the summed reference and a floor of
   16 units the bench chose band 8 at ff (phase law 0.0086 LSB, narrowest pulse 86.2 ps, hand run).

Planted faults
--------------

Bias filter capacitor on the wrong rail
   The planted circuit fault first written for the blocks bench returned the bias filter capacitor Cfp
   to VSS, so that pfilt holds still while VDD ripples and IBDAC and IBVI follow the supply. On the
   re-sized frequency path it lowered Kvdd instead (0.715 to 0.635 GHz/V at tt, supply jitter 5.77 to
   5.13 ps, ``python3 -m banspread.blocks --corner tt`` on a patched copy). The band DAC's own gate filter
   (near 270 kHz) already keeps 50 MHz ripple out of the DAC units; why the ripple through IBVI lowers
   Kvdd was not analysed. The patch was dropped, since it catches nothing.

Pump fit at ss
   On the re-sized frequency path the loop bench at ss stopped in its pump fit with a time step too small
   at refbuf's first stage (node sq1, 2.57 ns), between REF edges, at the run's 50 ps longest step (clean
   clone CI run). A copy of the deck stopped again at 20 ps (2.65 ns) and finished at 10 ps. The cause in
   refbuf was not found. Not fixed in the bench, because the whole loop bench at ss would then add about
   45 CPU minutes to CI.
   At the locked ss of now (-40 C, 0.665 V, R and C at 1.2) the pump fit ran through at 50 ps, and so did
   the whole loop bench (band 43, every loop row met). A refbuf alone, driven by the bench's 100 ps REF
   edge through 200 Ohm with 1 fF on its output and no guide points, still stops at a 50 ps limit at tt, ss
   and ff with a time step too small in the middle of an edge (at 0.985, 1.02 or 2.985 ns) and runs through
   at 10 ps; it stops the same with 0.001 Ohm in place of the 200, with l=21n in every stage, with gear,
   gmin 1e-10, itl4 100, vntol 1e-5 or trtol 1 (tt), and its first stage alone stops only when N1N is 42 nm
   long (tt). Held at either level it runs at 50 ps. 0.5, 1 or 2 fF on SQ1 let some corners through and
   stopped others, so no capacitor was added. The guide points stay the bench's answer.

Crossings
---------

Tap buffer floor run at 5 ps
   The floor run of the crossings bench (one tapbuf and its outbuf, VRING stepped down under a ring-swing sine)
   stopped with a time step too small at VRING in the middle of a level at tt with R and C at 0.8 and at 1.2
   and at ff and -40 C. 100 fF on VRING did not help. Fix: a 2 ps step limit, at about 10 s of CPU a run.

Band 0 above 3.6 GHz with the passives low
   The crossings bench put band 0 at the bottom of the control window at 4.78 GHz at ff, 125 C and 0.665 V
   and at 4.03 GHz at tt with R and C at 0.8, against 3.6 GHz, and at the ff corner itself at 4.89 GHz.
   Cause: the band current followed the beta multiplier, about 1/R squared and rising with temperature, and
   the ring was loaded by ideal capacitors, so the spreads multiplied. Fix: NMOS gate loads on the ring nodes,
   a reference summed from a Vgs/R core and a beta multiplier (about R to the -1.07), and, since band 0 then
   still sat at 3.74 GHz at ss, -40 C with R and C at 0.8 and 3.65 GHz at tt with R and C at 0.8, a DAC floor
   of 16 units in place of 20. With the floor at 16 the crossings bench put band 0 at 2.89 to 3.35 GHz at the
   six crossings it finished.

CAL step near the ends of the trim range
   On the ideal-capacitor ring the counted CAL step reached 217.8 counts at ff, 125 C and 0.665 V against the
   trim's upper end of 223.7 (K / 9.5). On the device-loaded ring the step spreads from about 64 counts (ss
   at 125 C, and ff at 125 C with R and C at 1.2) to 140 (ss at -40 C with R and C at 0.8), and it is 82.3 at
   the ff corner, below the lower end of 83.3 (K / 25.5), so the RTL stops calibration there with status 5.
   Cause: the step goes as the DAC unit (about 1/R) times the ring's gain, whose exponent falls from 0.49
   cold to 0.36 hot, so the two multiply to about 2.2:1, while K was derived on the old ring and leaves tt at
   92.5 counts, near the lower end. Tried: K re-derived for the new ring (1.2706e10 x 92.5 / 633e6 = 1856,
   range 73 to 195), which centres the corners, but the logic bench's nominal model and the RTL testbenches
   still hold the old ring's fit (the nominal trim test read T = 4 where it expects 6, and the model loop at
   the nominal fit crossed over at 3.54 MHz), so it was not landed. Fix: the step spreads with the band
   code (the band current in DAC units) across the crossings, so it needs a trim range of about 2.7:1 to
   stay 10 % inside both ends, and (10 + T) units reach only 25.5 / 9.5. The pump is now seven fixed units
   and T binary units of 5 uA (3 fins a sink unit, 6 a source unit, the reference unchanged), so (7 + T)
   covers 22.5 / 6.5, and K = 1193 comes from the step (93.3 counts) and Kvco (656 MHz/V) that the blocks
   bench gave at tt. The bottom step is 1/7 of the current, so T rounds the bandwidth to within 7 %, which
   the 35 % bandwidth limit holds beside the other terms of the budget. The logic's nominal model was
   refitted with it (645 MHz/V, a 44.8 MHz DAC unit, 60 uA at T = 5), so the nominal trim is 6 again.

Band drift with BAND frozen
   With the calibrated band frozen and VCTRL preset to VMID, band 12 at tt ran 13.8 % slower at -40 C and
   17.3 % faster at 125 C, band 42 at ss ran 23.0 % faster at 125 C, and band 3 at ff devices and -40 C ran
   39.9 % faster at 125 C (blocks bench drift runs on the beta-multiplier reference and ideal-capacitor ring).
   Cause: the DAC unit followed the beta multiplier's current, which rises with temperature, and at equal
   current that ring ran faster hot. Fix: the device-loaded ring runs 3 to 12 % faster cold at equal current,
   and the summed reference rises about 19 % from -40 to 125 C against it. The blocks bench then measured
   -0.37 and -0.45 % at tt, -2.66 % at ss to 125 C and -2.89 % at ff to -40 C (hand runs of the blocks bench
   at tt, ss and ff on the merged design). At ff the 2.89 % charged to spread_headroom leaves it at -33.6 MHz,
   because one temperature slope serves every process while ff wants less rise than tt and ss more.

   The drift was then worked on in three recorded attempts (hand runs of the blocks bench, one corner each):

   - The clean-clone CI run of commit 90fb3c1 gave -2.87 % at ff and a headroom of -22.7 MHz on band 7, and
     a run at ss alone gave -2.69 % and +29.1 MHz on band 16, so ss and ff drift by about the same amount in
     opposite senses of temperature and ss had the larger room.
   - The PTAT share of the summed reference was lowered (18 fins against 16 in place of 19, which moves the
     rise of the DAC current from -40 to 125 C from 1.200 to 1.190 at ff and from 1.190 to 1.181 at ss in DC
     runs of the bias), with the pump trim widened in the same commit. The drift moved to -2.36 % at ff and
     -3.09 % at ss, and the headroom to +0.03 and +13.3 MHz: met, with no margin at ff.
   - A probe of those two runs' band tables showed the room below the preset (168.5 MHz at ff, 214.9 at ss)
     short of the room above it (204.2 and 310.1), because the room below also carries the 20 MHz down-spread
     and the window above VMID is the narrower in volts but has the higher Kvco. VMID moved from 0.5 to 0.575
     VDD (42.5 and 57.5 kOhm). The headroom became +43.9 MHz at ff (band 8, drift -1.91 %), +51.5 MHz at ss
     (band 16, drift -3.04 %) and 119.4 MHz at tt, but the crossings bench then gave -17.8 MHz at ss, 125 C
     with R and C at 1.2 (ss_hot), where the room above the preset ran out: at T = 12 the pump's window ends
     at 0.521 V there, against 0.595 V at ss with T = 5, because the source units lose compliance at the
     larger current. Re-reading those runs' band tables with VMID moved gave ss_hot -11.1, -4.4 and +2.3 MHz at
     0.55, 0.525 and 0.5 VDD, so no single ratio of VDD serves ss_hot and the ff corner together. Source units
     of 7 or 8 fins in place of 6 raised the window's top at ss_hot (0.541 and 0.552 V) but lowered it at tt,
     ss and ff (0.555 V at tt with 8 fins) and cut its bottom at ss_hot, where up and down already differ by
     10 % near 0.06 V. VMID went back to 0.5 VDD.

   So spread_headroom is met at ff with almost no margin (+0.03 MHz in the second attempt's run) and the
   ss_hot crossing with about 2 MHz. Not fixed: a VMID that follows the pump's window (the source units'
   compliance at the trimmed current) would give both sides their room; it is not built.

   The drift was then studied outside the benches, with the blocks bench's drift deck run at three band
   codes around the calibrated band at each end of the range, at the three corners and the seven crossings.
   At equal current the ring runs faster cold, and the more so the higher VRING sits, while VRING at 4 GHz is
   set by the devices (0.40 to 0.43 V at ss, 0.39 V at tt, 0.36 V at ff). To hold the calibrated band the ring
   current must rise from -40 to 125 C by 28 % with ss devices (ss and ss_hot alike), 21 % at tt and 13 to
   14 % with ff devices (ff, ff_cold, ff_hot_high_rc), whatever R and the supply. The summed reference rose
   17 to 20 % at every corner. Its two shares sit in weak inversion, where the corners move a Vgs by little
   more than 10 mV, so no mix of them spreads the slope with process. Each attempt below was judged first by
   DC runs of bias, vtoi and DAC on the calibrated band, the drift predicted from the ring runs' f(I):

   - NC1 as an slvt device at 42 nm (Rctat 35 kOhm, a PTAT share of 24 or 30 fins). The ss and ff corners
     moved together, worst -4.75 % and -3.36 % at ss.
   - A third share, an slvt NMOS at 42 nm with its gate at a voltage from copies of both cores through a
     resistor. Worst -3.72 % at ff. That share does not follow R while the other two do, and the ss corner
     has R at 1.2 and the ff corner R at 0.8, so the two effects cancel at the corners.
   - The whole sum from that NMOS. Worst -2.4 % and -2.6 % at ff, because the falling part of its gate comes
     from the rvt NMOS of the CTAT core, whose threshold follows the NMOS corner.
   - A Vsg/R core on a one-fin slvt PMOS at 10 to 17 uA less copies of both cores. As first drawn it held at a
     second state with its sense node near VSS; with a one-fin feedback device it settled, but its Vsg fell
     with temperature and the worst drift was -8.5 % at ss.
   - The reference as the drain current of one slvt NMOS in weak inversion (NX, 11 fins at 42 nm).
     Its gate takes 0.72 of the Vsg of an rvt PMOS diode (NPW, 12 fins, on a copy of the beta multiplier)
     less a PTAT drop (NKS, 1/16 of NN1a, across the divider), so the gate falls about 45 mV from -40 to
     125 C and moves with process by under 1 mV. In weak inversion the current then rises faster with
     temperature the higher the threshold of NX: 31 % at ss, 23 % at tt and 14 % at ff in DC runs. The PMOS
     diode is used because its Vsg moves less with process than the NMOS threshold. The CTAT core and the two
     shares were removed. IBDAC at tt was 9.42 uA against 9.48 uA before, and Kvi did not move.

   Drift on that netlist in the drift decks (transient ring runs; of the three bands run at each point, the
   one nearest 3.99 GHz at the calibration temperature):

   .. list-table::
      :header-rows: 1

      * - point
        - band
        - to -40 C
        - to 125 C
      * - tt
        - 13
        - +0.16 %
        - +0.82 %
      * - ss
        - 25
        -
        - +0.82 %
      * - ff
        - 5
        - -0.67 %
        -
      * - ss_hot
        - 25
        - -0.81 %
        -
      * - ff_cold
        - 5
        -
        - +0.68 %
      * - ff_hot_low_vdd
        - 6
        - -1.06 %
        -
      * - ss_cold_low_rc
        - 13
        -
        - +1.48 %
      * - ff_hot_high_rc
        - 14
        - +1.24 %
        -
      * - tt_low_rc
        - 8
        - -0.28 %
        - +1.00 %
      * - tt_high_rc
        - 18
        - +0.62 %
        - +0.57 %

   What is left follows R. The bias of NPW goes as 1/R, which moves its Vsg by nVt ln of R and with it the
   slope, so the reference rises about 38 % at ss with R at 0.8 against 31 % at R 1.2, and 14 % at ff with
   R at 0.8 against 9 % at R 1.2. The reference itself goes about as R to the -0.7.

   The blocks bench on that design (hand runs, ss and then ff) gave spread_headroom_mhz +129.2 MHz at ss
   (band 26, +0.54 % to 125 C) and +53.5 MHz at ff (band 5, -0.72 % to -40 C), against +13.3 and +0.03 MHz,
   with random_jitter_ps 3.51 and 1.93 ps (3.22 and 2.06 before) and trim_margin_pct 47.0 and 49.8 %
   (47.2 and 54.5). The weak-inversion NMOS spreads the reference's size with process as well as its slope,
   so dac_unit_ua went to 58.2 uA at ss and 144.4 uA at ff (73.5 and 129.4 before). With the floor of 16
   units band_low_ghz at ff rose to 3.575 GHz against its 3.6 GHz limit. The crossings bench then gave
   trim_margin_pct 6.33 % at ss_hot against its row's 10 % (17.8 % before), because the smaller unit at ss
   and 125 C makes the CAL step 56.4 counts, near the trim's lowest 53.0. Every other crossing row was met
   (spread_headroom_mhz 1.23 MHz at ss_hot, band_low_ghz 3.47 GHz at ff_hot_low_vdd). The change was taken
   back, since it fails a row that was met.

   The reference was then built again with a share whose size does not spread with process. Each attempt
   was judged by DC runs of bias, vtoi and DAC on the calibrated band at the corners and crossings (IBDAC,
   the ring current's rise from -40 to 125 C, and the drift that rise predicts, which came within 0.25 % of
   the drift decks on the design above). IBDAC is taken at each point's own temperature; the design above
   gave 5.82 uA at ss, 9.42 at tt, 15.22 at ff, 7.65 at ss_hot and 13.34 at ff_cold.

   - 1 kOhm of source degeneration on NX alone left the ss/ff ratio of IBDAC at 0.38 and raised the rise
     at every corner by about 0.04 in ln, so the divider must be set again, and each step of degeneration
     also cut the spread of the rise between ss and ff (0.118 in ln with none, 0.069 with 1 kOhm).
   - A PTAT share mirrored from the beta multiplier (NSPa and NSPb, 8 to 16 fins against the 16 of NN1a)
     beside NX, with fewer fins on NX and vg_x raised by a smaller Ra to take back the share's own rise.
     IBDAC at ss_hot over ff went from 0.50 to 0.55 with 8 fins, 0.56 with 12 and 0.58 with 16, while the
     ss to ff spread of the rise fell to 0.087 and 0.080 in ln, so 16 fins pushed the ff crossings past
     -1.5 %.
   - 12 fins with NX at 5 fins, Ra 51.5 kOhm and 250 Ohm of degeneration gave IBDAC 6.45, 9.42, 14.48, 8.18
     and 12.61 uA and a predicted drift within 1.32 %. The crossings bench code, run one deck at a time,
     gave trim_margin_pct 10.9 % at ss_hot, but its code deck at ff_cold found no operating point (NaN in
     the first Newton steps with the bias core held). The two copies of that deck each converged alone.
   - The same without degeneration and with Ra 53.3 kOhm (now drawn) gave IBDAC 6.36, 9.36, 14.46, 8.13
     and 12.58 uA (ss/ff 0.44 against 0.38) and a predicted drift of +0.44 % at tt, +0.07 % at ss, -0.99 % at
     ff, +0.26 % at ss_hot, +0.92 % at ff_cold, -1.40 % at ff_hot_low_vdd, +0.87 % at ss_cold_low_rc and
     +1.30 % at ff_hot_high_rc. The sum rises 28 % at ss, 21 % at tt and 15 % at ff.

   The crossings bench on that design (all seven crossings) met every row: trim_margin_pct 11.06 % at ss_hot
   (CAL step 58.9 counts against 56.4), spread_headroom_mhz 3.55 MHz at ss_hot, band_low_ghz 3.41 GHz at
   ff_hot_low_vdd, band_high_ghz 4.82 GHz, band_overlap_pct 82.6 %, vtoi_margin_mv 10.6 mV at ss_hot and
   buffer_margin_mv 95.7 mV at ff_hot_high_rc (14.7 CPU minutes).

   The blocks bench at ss then met every row: dac_unit_ua 63.2 uA (58.2 before), band 23 with a drift of
   -0.47 % to 125 C (+0.54 %), spread_headroom_mhz 126.4 MHz, trim_margin_pct 54.3 %, band_low_ghz 2.47 GHz,
   band_high_ghz 5.47 GHz, bandwidth_mhz 3.63 MHz, phase_margin_deg 63.9 and random_jitter_ps 3.27 ps
   (12.4 CPU minutes). In the clean-clone CI run of commit a11635b the blocks bench then met every row at
   tt, ss and ff, with drifts of +0.59, -0.47 and -1.06 % (bands 14, 23 and 6), spread_headroom_mhz 99.4,
   126.4 and 44.4 MHz, dac_unit_ua 93.0, 63.2 and 139.6 uA, trim_margin_pct 50.4, 54.3 and 51.4 % and
   random_jitter_ps 2.70, 3.27 and 2.02 ps. The loop bench met its rows there too, with the correction ratio
   at ss at 0.641 against 0.853 on the former reference (limit 0.5).

Crossings bench without an operating point at tt with R and C at 1.2
   The pump sweep at the trim code of that crossing (T = 15, the clamp, since its CAL step is 82 counts)
   stopped with "Transient op failed, timestep too small" after gmin and source stepping in its up sweep,
   which started at VCTRL 0 V, so the bench ended before printing its worst figures. Fix: the up sweep starts
   at the top of VCTRL and runs down, and the tables are put in rising order when read. The crossing then ran
   through (3.5 CPU minutes alone).

Loop bench pump fit at ff
   At the locked ff of now (125 C, 0.735 V, R and C at 0.8) the pump fit stopped with a time step too small
   at refbuf's node sq1 (2.37 ns) at its 50 ps longest step, as it did at the former ss. Cause: not refbuf,
   but the pfd. After the reset pulse the X node of each flip-flop is left low and floating while its clock
   is high, and off-state leakage at ff and 125 C raised it from 0.02 V to 0.29 V in 1.2 ns (a 1 ps run of
   the failing deck). Y then drooped toward a false UP, and Newton failed as the flip-flop began to turn.
   A 10 ps longest step failed the same way at 2.50 ns. Fix: each X node has a weak hold to VSS (two 1-fin,
   84 nm NMOS in series, gated by Y and by the clock), which is off while X precharges and while Y is low.
   The failing deck then ran to its end, and so did the loop bench's pump fit at ff.

Reset deck without an operating point at ss
   In the clean-clone CI run the blocks bench at ss stopped in its reset deck (refbuf, pfd and the pump with
   bias, vtoi and DAC as its load): "Transient op failed, timestep too small", trouble with node xrefbuf.sq1
   at the initial time point. The same deck had converged with the DAC floor at 20 units, so the floor of 16
   only moved Newton's path. Fix: refbuf is held at rest (SQ1 high, SQ2 low, SQ3 high, its input low) by
   ``.ic`` while the operating point is found, as the pfd already is; the failing deck then converged.

Ripple deck without an operating point at ss
   With the reset deck mended, the blocks bench at ss then stopped in its ripple deck (bias, vtoi, DAC and
   ring on the rippled supply): "Transient op failed, timestep too small", trouble with node
   xbias.ctat_drain at the initial time point. Fix: the ripple deck's point is sought first from the
   operating point of the ring run at the top of the window, whose core lines are the same; a copy of the
   failing deck with those node voltages as .nodeset converged at once.

Noise deck without an operating point at ss
   With the reset and ripple decks mended, the blocks bench at ss then stopped in its noise budget: the
   pump_noise deck found no operating point ("Transient op failed, timestep too small", trouble with node
   xbias.ctat_drain at the initial time point). Cause: the CTAT core of the summed reference is hard for
   Newton from nothing at ss and -40 C once the DAC floor moved, even with the bias core held by ``.ic``.
   Copies of the deck converged with the pump switched off, with the kick nodes left free, or with the held
   core given as ``.nodeset``, so the failure lies in Newton's path, not in the circuit. Fix: the deck's point
   is sought first from the VRING noise deck's solution, which shares bias, vtoi and DAC; the blocks bench at
   ss then ran to its end (21.1 CPU minutes).


Blocks bench at the crossings with the drift measured
   ``make crossings-record`` at commit 108f532 ran the whole blocks bench at the seven crossings (doc/crossings.rst).
   With the drift measured at each crossing in place of the crossings bench's 1 %, spread_headroom was not met at
   ss_hot (-137.5 MHz, the band chosen at 125 C runs 4.21 % faster at -40 C), ff_hot_low_vdd (-15.8 MHz, -2.37 %)
   and ff_hot_high_rc (-53.5 MHz, -2.74 %). Every other figure with a row was met where the bench ran through.
   Cause: the reference's one temperature slope leaves ss devices drifting up when cold and ff devices drifting
   down, and at the slow hot crossing the band sits near the top of its window. Not fixed; see the note on band
   drift for the attempts at the corners.

   Two crossings stopped before their figures. At ss_cold_low_rc the ring current at 4 GHz was read from the
   fitted ring runs, which leave out the check runs and all lay above 4 GHz (4.033 to 6.222 GHz); it is now read
   between the two ring runs that bracket 4 GHz. At tt_high_rc the bias alone at -40 C (the drift run) found no
   operating point from nothing ("Transient op failed", trouble at xbias.ctat_drain); a copy with the 25 C
   solution as .nodeset converged, and a rest run that fails is now tried again from the same run at the other
   temperature. Both fixes came after the record, which was not run again.

   On the band reference that follows the ring's slope, ``make crossings-record`` at commit 4da708a (four
   crossings side by side, 26.7 minutes of wall time) met spread_headroom_mhz at every crossing that ran
   through, with the drift measured there: +12.9 MHz at ss_hot (+0.48 %), +15.6 at ff_hot_low_vdd (-1.43 %),
   +3.6 at ff_hot_high_rc (+1.11 %), +205.8 at ss_cold_low_rc, +119.6 at tt_low_rc and +55.7 at tt_high_rc.
   Both crossings that had stopped ran through. Two findings are not fixed. The trim margin at ss_hot read
   7.34 % (CAL step 56.9 counts on band 23), where the crossings bench's own count gave 11.06 % (58.9
   counts), so the margin there is within the scatter of the two counts. ff_cold stopped in its ripple deck
   at 0.71 ns with a time step too small at ``xbias.ptat_ngate_mid`` (4 ps limit), before its figures.

Headroom and CAL step read from the structure
   The blocks and crossings benches read a band's range, its preset point and its CAL step from the structure:
   the DAC table at VMID plus vtoi's increment, through a quadratic f(I) fitted by least squares to four ring
   runs. The two benches fit different runs (codes 8 and 56 at both window ends in the blocks bench, code 0 at
   the bottom and codes 8, 31 and 63 at the top in the crossings bench), and at ss_hot they counted 56.9 and
   58.9 counts for the CAL step of band 23. Both benches now run the band itself on transistors, at VMID with
   CAL off and then on, and with VCTRL held at each end of the trim code's window, and count the CAL step and
   the headroom from those runs. The crossings bench also runs its own drift decks at the other ends of the
   temperature range in place of an assumed 1 %.

   Cause of the difference, from the ring runs at ss_hot (``python3 -m banspread.crossings`` at commit
   1b5cda6, and the blocks bench's ring runs, DAC table and vtoi sweep run by hand with the same header, which
   gave the record's 56.91 counts again): band 23 ran at 3.9823 GHz with CAL off and 4.4131 GHz with CAL on,
   55.13 counts. The structure's currents were within 0.6 % of the runs' (1.181 against 1.176 mA of CAL step),
   so the error lies in f(I), which bends more over 1.4 to 6.1 mA than a quadratic can follow. At the runs'
   CAL-on current the crossings fit read 28 MHz high and the blocks fit 23 MHz high, and at the CAL-off current
   2 MHz low and 9 MHz high, so the two counts were 6.8 and 3.2 % high. Over the seven crossings the
   structure's CAL step ran 3.1 to 9.4 % above the runs'. On its own band choice (commit 2fbf696) the
   structure's preset point ran from 6 MHz above the runs' to 63 MHz below them, so at four crossings it picked
   the band above the one nearest 3.99 GHz. The crossings
   bench now moves to the band that its first run puts nearest, which at every crossing is the band that the
   crossings record chose.

   With these runs (``python3 -m banspread.crossings`` at commit 1b5cda6, 14.1 CPU minutes) the CAL step of
   band 23 at ss_hot is 55.13 counts, so T comes out at 15, the last code, and the trim margin is 3.98 %
   against the 10 % wanted. The thinnest headrooms are +0.37 MHz at ss_hot (band 23, 3.8939 to 4.0519 GHz over
   the window at T = 15, 0.48 % drift) and +0.98 MHz at ff_hot_high_rc (band 16, 1.11 % drift), where the
   structure read +12.1 and +9.0 MHz. The largest drift is 1.43 % at ff_hot_low_vdd. The trim margin at ss_hot
   is not fixed. The CAL step there needs to grow by about 6 % (to 58.3 counts) to give the margin wanted.

Loop against the model
----------------------

Pump enabled after the loop bench's operating point
   In the CI run at ss the transistors corrected 2.27 ps of a 20 ps reference step where the model
   corrected 3.54 ps (ratio 0.641). Cause: the bench, not the pump. Every transistor run of the loop
   bench found its operating point with EN low and raised EN 0.3 ns later, and the pump's source
   amplifier then slewed PAMP and its 0.2 pF from the supply (0.665 V) down to 0.358 V for about 30 ns
   at ss, so the ten cycles ran on a source that was still turning on. In a detector run at ss with FB
   19 ps late at every edge and EN raised at 0.3 ns, the charge read -3.7 fC a cycle over the first
   five cycles and settled at +1.55 fC from the ninth, which a run with EN high at its operating point
   gave from the first cycle. Fix: every transistor run of the loop finds its operating point with EN
   high, and the open run lowers EN at 0.3 ns instead. The ratio at ss then read 0.738
   (``python3 -m banspread.bench loop --corner ss`` at commit 97a7e4b).

   The pump itself was checked for small errors in the same detector run: from -21 to +19 ps its
   charge rose by 38.5 uA times the error, against 36.9 and 37.4 uA from the loop bench's fit at 0.5
   and 1 ns, so a 20 ps error gets its full share of the DC current.

Ring lag behind VCTRL missing from the model
   With the pump settled, the transistors at ss still answered the step a reference cycle late: one
   cycle after the step FB - REF had moved -19.77 ps against the model's -19.58 ps. Cause: the
   model's ring followed VCTRL at once, while through vtoi and VRING the transistor ring's frequency
   lags a VCTRL step by 1.72 ns at ss, nearly half a reference period, so part of each proportional
   kick lands after the next FB edge. Fix: the behavioural loop carries a first-order lag, which the
   loop bench measures at each corner from a 20 mV VCTRL step across the lock voltage in an open
   transistor run (vctrl_lag_ns, the phase lost over the frequency step) and gives to its model run.
   The ratio at ss then read 0.830 and model_step_error_pct 9.83 % (same command at commit 69dcf5d).
   With the same code (commit 1216d5c) the lag read 1.64 ns at tt and 2.08 ns at ff, the ratio 0.987
   and 1.007, and model_step_error_pct 5.94 and 2.99 %.
   The blocks bench's linear loop does not carry the lag yet. At its 3.63 MHz crossover at ss a lag
   of 1.72 ns takes about 2.2 degrees off the phase margin.

Model band law off the structure at VMID
   In the CI run the RTL in the blocks bench's model chose band 13 at tt and 22 at ss, where the
   structure and the loop bench's band search give 14 and 23, and model_fit_error_mhz read 53 to
   83 MHz. Cause: one quadratic law was fitted over two bands each side and CAL across the whole
   control window, and at the window's top, where vtoi's output flattens, the structure lies 70 to
   83 MHz below a quadratic through the rest. Pulled by those points, the law read 9 to 12 MHz high at
   VMID on the bands around the target at tt and 8 to 13 MHz at ss, enough to move the nearest band one
   code down. Fix: the law is fitted where the RTL reads the bands (at VMID on the codes that its
   search counts, with CAL on the two codes around the target, and on those two over 1.5 band steps
   of VCTRL each side of VMID), with the weights moved toward the least worst error.
   model_fit_error_mhz then read 3.55 MHz at tt and 1.21 MHz at ss against a quarter band step of
   12.7 and 11.7 MHz, the RTL chose bands 14 and 23, and the fitted Kvco on that band read 596.9 and
   679.6 MHz/V (``python3 -m banspread.blocks`` at tt and ss, commit 69dcf5d). The structure's own
   slope there is 595.2 and 674.2 MHz/V, so the 5 % that remains at ss against the 646 MHz/V of the
   loop bench's transistor tuning in the CI run lies in the structure, not in the law.

Blocks bench losing every figure to one deck
   In the review of the frequency path the blocks bench ran at nine combinations of the ranges, and at four of
   them the ripple deck stopped with a time step too small. The bench then printed nothing, because the first
   deck that failed ended the other decks of its batch and the script with them. Fix: every batch now runs
   each of its decks to its end. A figure that needs a deck that stopped, or one that found no operating
   point, is left out, the deck and its error are named on stderr, and the bench exits non-zero, so the rows
   of that deck fail while every other figure is printed. The model loop is skipped when the reset deck
   stopped. Decks that every later figure needs (the pump sweeps, the ring runs, the DAC table and vtoi) still
   stop the bench once their batch has ended. At commit 933556f and ss, a run of the bench with the ripple
   deck and the hot drift deck replaced by a deck whose operating point fails printed 80 figures and left out
   spread_headroom_mhz, band_drift_hot_pct, band_drift_pct, kvdd_ghz_per_v, supply_jitter_pp_ps and
   model_kvdd_ghz_per_v.

Band end run without an operating point at ss
   With the chosen band's headroom read from its own ring runs, the blocks bench at ss stopped before any figure:
   the run of band 23 at the top of the control window (VCTRL 0.60 V) found no operating point ("Transient op
   failed, timestep too small", from the held bias core and again from its .nodeset copy). A copy of the deck
   solved at once from the operating point of the ring run at the same VCTRL, whose core lines are the same but
   for the band code. Fix: each end run of the band starts from the ring run at its VCTRL, and a band deck that
   still finds no point is named as stopped while the other figures are printed. The bench at ss then ran to its
   end at commit 3cc195e.

Band plan under mismatch
   ``signoff sim signoff/banspread.toml matching --corner tt`` (then ss and ff) at commit a95a265 drew ten fixed
   seeds of delvtrand, 25 mV over the square root of the fins, on every transistor of the bias, vtoi, DAC and
   pump. Each seed's band plan was built from DC runs as the blocks bench builds it, with the ring's f(I) from
   nominal transient runs. Every run of every seed finished, and the rows missed as follows (worst over the seeds).

   - tt: band_low_ghz 4.408 (seed 10), band_high_ghz 4.107 (seed 9), band_overlap_pct -577, trim_margin_pct
     -22.4 (seed 9), band drift -31.5 % (seed 9) and spread_headroom_mhz -1169.
   - ss: trim_margin_pct -56.0 and band drift +68.6 % (seed 9). The band plan rows were not printed, because
     the pump of seed 10 gave no control window (best match of up and down 11.5 %).
   - ff: band_low_ghz 4.419 (seed 10), band_overlap_pct -244, trim_margin_pct 4.2, band drift -31.0 % and
     spread_headroom_mhz -1188 (seed 9). band_high_ghz was met (4.964).
   - The loop rows were not printed at any corner, because the chosen band of six seeds at tt and ff, and of
     eight at ss, does not reach 4.0 GHz inside the window (and seed 10 at ss has none). Where it does, the
     bandwidth spans 1.67 to 4.19 MHz at tt and 2.19 to 4.37 MHz at ff, and the phase margin falls to 54.8
     degrees at ff (seed 7).

   Cause: the DAC unit, which the band reference sets, spans 36.7 to 111.4 uA over the seeds at tt (90.5 uA
   nominal), 10.5 to 84.1 uA at ss (62.1) and 81.6 to 149.7 uA at ff (133.7), and its temperature slope moves
   with it. So the band nearest 3.99 GHz moves across the whole code range, the CAL step leaves the trim's
   range, and the frozen band drifts by as much as -31 % (tt and ff) and +69 % (ss) over the temperature range.
   The pump's up and down currents at VMID differ by -23.8 to +39.8 % at tt (-0.1 % nominal), -29.6 to +49.0 %
   at ss and -18.4 to +31.4 % at ff. The pump's replica sets that balance. One sigma on NRN (6 fins) alone
   moves it by +19.9 % and on NRS (12 fins) by -14.9 %, with the output mirrors NSNK and NSRC next (-6.1 and
   +4.1 %), from one-device DC sweeps of the blocks bench's pump deck at tt and T = 6 at commit bb86f24. The
   10 % control window then shrinks to 8 to 49 mV near a rail (six seeds at tt) or vanishes, and the band range,
   overlap, headroom and lock point are read over that window. Not fixed.

Matching bench DC runs
   The DAC table as one DC sweep of the code sent every point to gmin stepping when the bits moved a whole code
   at once (144 CPU seconds a sweep at tt). The bits now move linearly from one code to the next in tenths of a
   code, and the sweep takes about 8 s. With quarter codes a seed at -40 C failed at code 51.25. At ff the
   drift runs started at -40 C found no operating point for the nominal die and four seeds (gmin stepping,
   source stepping and the transient op all failed, trouble at node pd). The chosen band is now carried from the
   corner's temperature to each end by a DC sweep of the temperature, with a load that follows the ring's line.
   At tt this gave the same drift as the separate runs for two seeds (-4.811 and -11.05 %), and 0.714 against
   0.737 % for the nominal die.

Band reference and pump ratio moved by mismatch
   DC runs of bias, cpump, vtoi and band_dac with delvtrand on every device (25 mV over the root of the fin
   count, ten fixed seeds, VCTRL at mid-supply, band code 0, T = 8) gave at tt a sigma of 17.6 % on IBDAC,
   0.26 on its rise from -40 to 125 C (1.21 nominal), 21.6 % on IBCP/IBDAC and 29.3 % on the pump current over
   IBDAC times Kvi, which the gain trim cannot see. At ss the same figures were 25.5 %, 0.29, 29.1 % and 39.2 %.
   Cause: the reference and every ratio that sets a row rest on one- to sixteen-fin devices in weak or
   moderate inversion (gm/Id 13 to 29), and NX turns the offset at its gate into current exponentially. One
   sigma of NKS (1 fin), NX (5 fins) or the PMOS mirror of the beta multiplier (16 fins) each moved IBDAC by
   15 to 19 %. Four attempts are recorded here and in the next two notes. The fourth put the stacked band
   reference into the design; the pump's up and down balance is not fixed.
   Attempt 1 built each of those devices as a series stack of like segments at the density of the device it
   replaced (NX eight segments of 44 fins, NKS eight of 8, the beta multiplier's PMOS mirror six of 96, NN1a and
   the PTAT share four, NPW three, the sum mirrors four, NSNa and NOCa six), with the pump's reference diode,
   its copies, the sink diode, the replica sink and every sink unit as four segments of eight times the former
   fins, the DAC reference four segments a device and vtoi's fold mirror two. The same ten seeds then gave
   7.1 % on IBDAC, 0.046 on the rise, 5.1 % on IBCP/IBDAC and 13.4 % on the pump current over IBDAC times Kvi
   at tt (9.3 %, 0.051, 6.4 % and 16.9 % at ss). The blocks bench met every row at tt and ss, but the crossings
   bench measured the band drift from 125 C to -40 C at 1.06 % at ss_hot and 1.40 % at ff_hot_high_rc, against
   0.48 and 1.11 % before, and the spread headroom there fell to -24.2 and -11.0 MHz.
   Attempt 2 kept the DAC reference and vtoi's fold mirror as single devices. The crossings bench then met its
   rows (headroom 1.43 MHz at ss_hot, 18.2 MHz at ff_hot_high_rc), and the blocks bench met every row at ss and
   ff, but the loop bench at ss found no operating point for its band runs (time step too small at
   xbias.ptat_ngate, every try). We put this down at the time to the stacks' inner nodes, which the benches did
   not hold, and took the stacks out of the design; the note on the pump's sink side below finds the cause in
   the pump's stacked sink side instead.
   With the single DAC reference and fold mirror, the code deck of the crossings bench at ff_cold found no
   operating point (time step too small at node pd, every try) while the KLU solver found it, so the search for
   an operating point now tries KLU last.

Pump source side moved by mismatch
   Attempt 3. With the reference and the sink side stacked as in attempt 2, the pump's up and down currents at VMID still differ by
   14.5 % a sigma at tt (up over down 0.832 to 1.191) and 18.7 % at ss, from DC runs of bias, cpump, vtoi and
   band_dac with delvtrand on every device over ten fixed seeds (VCTRL at mid-supply, T = 8). Cause: the replica
   source NRS (12 fins) and the source units NSRC and NSRC0 to NSRC3 are single devices near weak inversion,
   and the replica sink NRN is next. An attempt built NRS and every source unit as four series segments of four
   times the fins, with the lower three segments of each trim unit on PAMP so that an off unit's inner nodes sit
   at VDD. It cut the spread to 6.0 % at tt and 7.5 % at ss in the same DC runs, and the matching bench at tt
   still read -11.2 to +13.3 % at VMID with two seeds whose band did not reach 4.0 GHz inside the window. The
   loop bench at ss then found no operating point for its band runs (time step too small, every try), as in
   attempt 2, and the matching bench at ss none for a seed's pump, so the attempt is not in the design. Not
   fixed.

Pump sink side off with EN low
   Attempt 4 took the stacked bias of attempt 2 back and held every node of the bias at the operating point of
   the bias alone, the list read from that run less the filtered gates, in place of the named core nodes. With
   the pump's sink side stacked as well (the reference diode, its copies, the sink diode, the replica sink and
   every sink unit as four segments), the loop bench at ss still found no operating point for band 16 (time
   step too small at xbias.ptat_ngate, from the held nodes, from their .nodeset copy and with KLU). Copies of
   that deck placed the fault in the pump, not the bias: the stacked bias with the single pump found the point
   in 14 s, even with only the former core nodes held, while the single bias with the stacked sink side found
   none. Cause: the band runs keep EN low, which takes PBIAS to VDD and NBIAS to VSS, so every stack of the
   sink side but the reference diode is off and its inner nodes are set by leakage alone. The bias and the
   stacked pump alone at ss found no point with EN low, from nothing or from .nodeset at the rails, and found
   it with EN high, or with EN low and the off stacks' inner nodes held at the rails by .ic. Gating the lower
   three segments of each trim unit from NBIAS did not help, since the fixed unit and the mirrors are off too.
   Attempt 2 failed at ss for the same reason.
   Fix: the bias is built from the stacks and the pump stays single. The loop bench at ss, the blocks bench at
   tt, ss and ff and the crossings bench then met every row at commit 32d77df (spread headroom 1.49 MHz at
   ss_hot, trim margin 12.5 %). The matching bench (``python3 -m banspread.matching --corner tt``, then ss and
   ff, same commit, schematic DC runs) gave ten seeds at each corner, with the spread of the DAC unit cut from
   29.9 to 9.1 % a sigma at tt, from 43.6 to 13.2 % at ss and from 17.9 to 4.9 % at ff. The worst band drift
   fell from -31.5, +68.6 and -31.0 % to +2.2, -3.1 and -4.4 %, and the worst trim margin rose from -16.0,
   -52.3 and +12.2 % to +23.2, +24.7 and +28.5 %. The pump's up and down currents at VMID still differ by
   22.7, 27.1 and 14.9 % a sigma (tt, ss, ff), so seed 10 has no control window at tt and ss and five or six
   seeds do not reach 4.0 GHz inside theirs. At ff the lowest band reads 4.046 GHz and the spread headroom
   -426 MHz (seed 10). The bench took 11.2, 8.1 and 6.8 CPU minutes against 5.1, 5.6 and 3.2 with the single
   bias. Not fixed for the pump.


Ripple deck stopping at the first node of the bias
   The blocks bench's ripple deck (4 ps step) stopped with a time step too small at ff and -40 C, 0.908 ns into
   the run with ngspice naming ``xbias.ptat_ngate_mid``, and at ff, 0.665 V, -40 C with R and C at 1.2, 0.776 ns
   in, naming ``xbias.pfilt``. Both stops fall before the ripple starts at 1.6 ns. The bias is not the cause.
   ngspice names the first node in its list that fails the convergence test, and the bias is the deck's first
   instance. With the bias moved behind the tap buffers, the same deck stopped at the same time naming
   ``xcpump.enb``. With the bias replaced by current sources at its operating point (a scratch run) it still
   stopped at 0.908 ns, now naming ``ibdac``. The bias alone with the same ripple at ff and -40 C ran through
   at 4 ps, and ``ptat_ngate_mid`` moved by 66 uV over the whole run, so the middle node of NN1a and NN1b is
   neither stiff nor ringing.
   Cause: the outputs of taps 1 to 20 carried only their wire load (0.15 fF) in the deck, where the design
   has the phase mux on them. With tap 0 alone the deck ran through. Any one of the other taps stopped it,
   between 0.70 and 9.6 ns. With 0.3 fF more on that tap's output, or 1 fF on its last inner node, the deck
   ran through. A looser truncation limit (trtol 50) and more Newton iterations (itl4 100) did not move the
   stop, and a 3 or 2.5 ps step ran through.
   Fix: in the ripple deck each tap drives its own input slice of the phase mux, deselected. The deck then ran
   through at ff and -40 C at 3.9, 4 and 4.1 ps and at the combination above. The whole phase mux and
   divider on the taps, as in the buffer deck, still stopped at 0.776 ns at ff and -40 C. With the design's
   dummy output buffers added on the taps, whose outputs carry only wire, it stopped at 68 ps. So the slices alone are used. The
   blocks bench at ff_cold (``python3 -m banspread.blocks`` with the crossing's header, commit 6b5f4f5,
   schematic) then printed every figure: kvdd_ghz_per_v 0.505 and supply_jitter_pp_ps 4.04, in 14.4 CPU
   minutes against 9.4 when the deck stopped. The other figures did not move (buffer_delay_ps_per_mv 0.00134
   in both runs). At ff, 0.665 V, 25 C with R 0.8 and C 1.2 the bench printed every figure as well (kvdd 0.496
   GHz/V, 4.17 ps), and at tt it met every blocks row with kvdd 0.505 GHz/V and 4.25 ps, against 0.50 GHz/V
   and 4.24 ps in the CI run of commit 92cb63c (both runs at commit 6b5f4f5, schematic).

Pump replica sink next in line
   Attempt 5 took the stacked source side of attempt 3 alone onto the stacked bias, with the sink side single.
   NRS and every source unit are four series segments at the density of the single device, the upper three
   segments of each trim unit on PAMP. EN low parks PAMP at VDD and turns every source stack off, so a 1-fin
   PMOS on EN now pulls each inner node of those stacks to VDD while EN is low, in place of leakage. The loop
   bench at ss (``python3 -m banspread.bench loop --corner ss``, a copy of commit d5ec915 with those stacks)
   then found every operating
   point and met its rows: no count error, correction ratio 1.076, settling wander 0.92 ps from 55.2 ps, spur
   -83.3 dBc, model step error 13.5 %, in 28.6 CPU minutes (21.3 with the single sources).
   The blocks bench at tt (``python3 -m banspread.blocks --corner tt``, same copy) met every row (bandwidth
   3.59 MHz, phase margin 62.4 degrees, pump 62.5 and 62.3 uA at T = 4, spread headroom 97.7 MHz) in 21.7 CPU
   minutes at a load near 4 to 5 on 8 cores. The crossings bench was not run.
   The matching bench at tt (``python3 -m banspread.matching --corner tt``, same copy, schematic DC runs)
   read the pump's up less down current at VMID from -36.4 to +12.9 % over the ten seeds, 17.7 % a sigma
   (sample deviation) against the 22.7 % recorded above for the single sources, with 0.2 % on the nominal die. Seed 10 still has
   no control window (best 11.9 %), and seeds 2, 5, 6 and 8 do not reach 4.0 GHz inside theirs. The trim
   margin (23.2 %) and band drift (2.24 %) rows held, and the bench took 12.2 CPU minutes. Over the seeds the mismatch follows the draw on the replica sink NRN (6 fins) with a correlation of
   0.89, so NRN is next. A copy with NRN as four segments of 24 fins on NBIAS,
   each inner node pulled to VSS by a 1-fin NMOS on ENB, cut the spread to 11.3 % a sigma and gave seed 10 a
   window, but moved the nominal die to -7.9 %, since the stack no longer matches the single-device sinks it
   copies, and five seeds still missed 4.0 GHz. That copy is not in the design.
   Cause: the down current comes from single sinks (NSNK of 27 fins and the trim sinks of 3 to 24 fins), and
   the replica sink must be built the same way as they are. Next: stack the sink units and NRN together, with
   the inner nodes pulled to VSS while EN is low as for the sources, and run the loop bench at ss again. Not
   fixed, and the source stacks are not in the design: they leave every missed matching row missed, add about
   7 CPU minutes to the loop bench at ss, which its budget line cannot carry, and were not run on the crossings.

Held trim at the hot crossing with low supply
   The crossings record (``make crossings-record RECORD_WORKERS=4`` at commit 3eed6b9, the whole blocks bench at
   each crossing, model loop on schematic DC and ring runs) printed every figure at all seven crossings. At
   ff_hot_low_vdd (ff devices, 0.665 V, R and C x0.8) the trim chosen at -40 C is BAND 9 and T = 1 (CAL step
   117.2 counts); held to 125 C, band 9 reaches 4 GHz only at VCTRL 0.107 V, near the bottom of the pump's
   window, where Kvco is 493 MHz/V and the pump gives 56 uA. The loop there has 2.38 MHz of bandwidth and
   54.8 degrees of phase margin with the ring's lag of 1.76 ns, against 2.6 to 5.4 MHz and 55 degrees. The
   other six crossings held (lowest 2.73 MHz at ff_hot_high_rc and 56.0 degrees at ss_hot), and the ripple
   deck ran through at every crossing.
   Cause: at the fast, low-supply crossing the band that is right at -40 C sits two bands low at 125 C, so the
   held loop runs at the low end of VCTRL, where both Kvco and the pump's current have fallen, and the
   smallest trim code leaves no pump current in reserve. Fixed with the pump that follows the held band's Kvco
   (next note): the crossings record at commit ffbaea6 gives 3.10 MHz and 58.2 degrees there.


Bandwidth above 5.4 MHz when the die cools after calibration
   With BAND and T chosen at 125 C and held at -40 C the blocks bench read 5.16 MHz at ff, inside the row, but it
   judged only the T of the counted step. The RTL counts each band over 256 reference cycles, so its step on the
   512-cycle scale is off by up to two counts, and the step at ff (89.1 counts) lay 0.15 counts above the boundary
   between T = 4 and 5 (1201 / 13.5). The blocks bench now judges every T that a step within two counts maps to
   (hand runs at commit 50a330d, model loop on schematic runs): trimmed at 125 C and run at -40 C the loop read
   5.52 MHz at ff (T = 5) and 5.43 MHz at tt (T = 8), against at most 5.4; ss held with 5.25 MHz (T = 14).
   Cause: the gain trim fixes Icp Kvco where calibration runs, and the pump took its current from the band
   reference, which rises from -40 to 125 C only as far as the ring needs to hold a band (1.16 at ff, 1.22 at tt,
   1.28 at ss in DC sweeps of the bias). At a held band Kvco falls much faster: on band 6 at ff it read 778 MHz/V
   at -40 C and 470 MHz/V at 125 C, while the pump at T = 5 rose from 92.0 to 107.2 uA, so Icp Kvco moved 1.42
   times over the range.
   The held band's Kvco falls about as the beta multiplier's core current rises (1.68 to 1.70 from -40 to 125 C
   at tt, ss, ff and three crossings in the same sweeps). A pump on that core alone was not taken: the trim
   would then leave the calibrated bandwidth on the ratio of the core to the band reference, which moves 1.25
   to 1.55 times over the range, and the pump at ss and 125 C would rise about 27 %, where the crossings'
   spread headroom had 1.5 MHz. A share of the core in the pump's reference fails at ff either way: the held
   loop there needs the pump's rise with temperature steeper by about 10 %, and the share that gives it moves
   the pump at ss and 125 C up relative to ff. Both were worked from the DC sweeps and were not built.
   Fix: the pump unit and the CAL cell both mirror the core. IBCP is 2.42 times the core current through a copy
   into the pump's NMOS diode, and a new bias output, IBCAL, 2.44 times the core current, feeds a reference of
   the CAL cell's own in band_dac (both equal the former currents at tt and 25 C). The counted step then scales
   with the pump unit at any calibration temperature, so the calibrated pump current does not move, and as the
   die moves the pump follows the held band's Kvco. The model's calunits now carries the CAL step (15.3 to 17.6
   units at the corners): with 16 units fixed the model's band law missed the structure by 0.62 band steps at
   ff, and with the step measured on the bands the RTL trims on by 0.30, since the DAC's mean step is not its
   local one, so calunits is fitted with the law within 20 % of the measured step (0.054 band steps at ff).
   Blocks bench at tt, ss and ff after the fix (hand runs, schematic and model): the loop trimmed at one end
   and run at the other lies within 3.54 to 4.31 MHz with at least 59.5 degrees of phase margin, at every T
   the count can reach, and the calibrated bandwidth reads 3.62, 3.50 and 3.94 MHz. The crossings bench met every row, with the spread
   headroom at ss_hot up from 1.49 to 2.95 MHz and the least trim margin 17.3 % (ss_cold_low_rc, CAL step
   116.9 counts) in place of 12.5 % at ss_hot. The loop bench at ff met its rows (correction ratio 1.019,
   spur -86.4 dBc).
   ``make crossings-record RECORD_WORKERS=4`` at commit ffbaea6 (doc/crossings.rst, 37.7 minutes of wall time)
   printed every figure at the seven crossings and met every row there. The held ways span 3.10 MHz
   (ff_hot_low_vdd, trimmed cold and run hot, 2.38 MHz before) to 5.02 MHz (ss_cold_low_rc, trimmed hot and run
   cold), with at least 57.6 degrees of phase margin. The thinnest spread headroom is 1.23 MHz at
   ff_hot_high_rc, where the bench's band choice moved from 16 to 17 (19.4 MHz on band 16 in the former record);
   the crossings bench, which reads that crossing its own way, gave 18.4 MHz.

Phase margin below 55 degrees when the supply droops as the die heats after calibration
   With ss devices and passives, BAND and T chosen at -40 C and 0.735 V (band 21, T = 6, or 5 within two
   counts) and held at 125 C and 0.665 V, the loop locks on band 21 near the top of its control window. The
   blocks bench took each held way's lag from the running end's own band and lock point, read over the last
   3 ns of a 12 ns run after the VCTRL step, and judged the ways at the setting's supply only. It now reads the
   lag on the held band at its lock point once two readings half a window apart agree (21 ns, again for 42 ns
   where they do not), and judges the ways from -40 C, 0.735 V to 125 C, 0.665 V and back. Hand run of the ss
   blocks bench on the former circuit (bench of commit 6b3c8f6 before its 0.2 ns floor): lag 4.14 ns at VCTRL
   0.496 V, 5.21 MHz and 51.7 degrees against at least 55. A scratch run at VCTRL 0.514 V settled at 5.6 ns
   after 40 ns, where a 12 ns run had read 3.6 ns.
   Cause: vtoi's input pair. With VCTRL at 0.5 V the tail sat at 0.34 V and the 8-fin diode load at 0.43 V,
   so NIa had 0.09 V of drain and the local loop's gain fell; its tail at IBVI drove the wide sense and copy
   gates on drive slowly. The same triode rise of degen above VCTRL (8 mV) lifts the window top.
   Attempts, each read at that point (scratch lag runs, ss passives, 125 C, 0.665 V, VCTRL 0.514 V) and at the
   ss_hot crossing (crossings bench by hand), where the spread headroom was 2.95 MHz:
   (1) load 32 and 8 fins, tail at twice IBVI: lag 2.4 ns, and the blocks bench at ss read 57.1 degrees, but
   without the triode rise the window top fell and ss_hot's headroom read -0.12 MHz against at least 0;
   (2) load kept at 8 and 2, tail at twice IBVI: headroom 18.2 MHz, lag 9.6 ns and still moving at 30 ns;
   (3) load 16 and 4, tail at three times IBVI: headroom 6.1 MHz, lag 3.3 ns.
   Fix: load 16 and 4 fins (NIa's drain 0.12 V at that point) with the tail at twice IBVI (NTt 16, NTb 10):
   lag 3.0 ns there, headroom 2.54 MHz at ss_hot, 17.1 MHz at ff_hot_low_vdd and 19.8 MHz at ff_hot_high_rc.
   Hand run of the ss blocks bench after the fix (16.9 min wall, 23.8 CPU min): trimmed at -40 C and 0.735 V
   and run at 125 C and 0.665 V the lag reads 2.32 ns at VCTRL 0.497 V and the loop 5.06 MHz with 55.7
   degrees; the other held ways lie within 3.49 to 4.55 MHz with at least 58.9 degrees. The matching bench
   at ss (hand run) kept its listed misses: the lowest locked bandwidth 0.611 MHz and phase margin 44.9 degrees
   (seed 7), the highest 4.00 MHz (seed 4).
   Reading the lag once settled also showed the bottom of the window at ff: trimmed at -40 C and run at 125 C
   (0.735 V) the held band locks at VCTRL 0.147 V, where the tail is near the rail and the lag settled at
   3.85 ns (56.6 degrees, hand run of the ff blocks bench on attempt 1, before the floor). At ff a small step's reading wanders by about 0.12 ns
   between windows 3 ns apart, so two readings need only agree within 0.2 ns.

Held loop read at the DC bands' lock point
   The blocks bench took each held way's lock point and Kvco from the DC-current bands at the running
   condition. With ss devices and passives, trimmed at -40 C and 0.735 V (band 21, T = 6, or 5 within two
   counts) and run at 125 C and 0.665 V, the bands put 4.0 GHz at VCTRL 0.497 V, where the ring runs at
   3.990 GHz. The bench so read Kvco (589 MHz/V) and the lag (2.32 ns) about 18 mV below the real lock
   point and gave 5.06 MHz with 55.7 degrees. Cause: near the top of vtoi's range the DC bands run about
   10 MHz high against the ring runs, on the steepest part of the tuning. Fix of the bench: each held way
   steps VCTRL 20 mV across a centre on the held band at the running condition, reads the ring's frequency
   on both sides and its lag once settled, and moves the centre along the line through the two frequencies
   until 4.0 GHz lies within 5 mV of it (three runs at most). The lock point, Kvco and lag are that run's.
   Hand run of the ss blocks bench (23.3 min wall, 34.4 CPU min): 4.0 GHz at VCTRL 0.5151 V, Kvco
   659 MHz/V and a lag of 3.27 ns, so 5.52 MHz and 51.9 degrees at T = 6 (5.25 MHz and 53.1 degrees at
   T = 5) against 2.6 to 5.4 MHz and at least 55. The first centre is now where the bands, moved by the
   running condition's own error at VMID, reach 4.0 GHz. In the clean-clone CI run of commit 7c2ee30 every
   other held way took a single run, and this one two: 4.0 GHz at VCTRL 0.5153 V, Kvco 647 MHz/V and a
   lag of 3.06 ns, so 5.43 MHz and 52.7 degrees (T = 6).
   Attempt (4), after the three of the note above: a 1.05 kOhm resistor (scaled with R) from the copy
   pair's drain to the fold diode, so that the copy sees about the sense pair's drain voltage at the top of
   the window and Kvi stops rising there. Scratch runs at ss, 125 C and 0.665 V: the held band then reaches
   4.0 GHz only at VCTRL 0.526 V, 2 mV below the window top of T = 6, with Kvco 580 MHz/V and a lag of
   5.0 ns, so 4.86 MHz and 51.8 degrees; the ss_hot crossing's spread headroom fell from 2.54 to
   -1.65 MHz (crossings bench by hand). Left out.
   Open: at 125 C and 0.665 V the held band must tune about 0.18 V above VMID, into the part of vtoi's range
   where the sense pair leaves saturation. The ring current that this region adds is what gives the ss_hot
   crossing its headroom at the window top, and taking it away moves the lock up into a longer lag. In the
   linear model at this point's Kvco, pump and lag, R1 10 % lower still gives 54.99 degrees (5.10 MHz),
   while every other bandwidth and the matching miss on the lowest locked bandwidth would fall by a tenth.
   Both rows of this way stand in signoff/pending with their figures.
