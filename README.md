# banspread

banspread is a 4.0 GHz spread-spectrum clock generator for ASAP7 FinFETs at 0.7 V +-5 % and -40 to 125 C.
A 250 MHz reference is multiplied by 16 in a charge-pump loop whose oscillator is a phase-coupled ring:
seven three-inverter chains joined by NMOS latch couplers give 21 phases spaced T/21 (11.9 ps). A 21:1
phase mux between the ring and the divider, stepped by a MASH 1-1 modulator once a reference cycle, makes
the loop fractional, so the clock can be spread 0.5 % down without touching the divider. Every analog
block is designed at transistor level on the kit's BSIM-CMG models.

```
 REFIN -> refbuf -> pfd -> cpump -> lfilter (VCTRL) -> vtoi -> ring (7 x 3) -> tapbuf x 21 -> phase_mux -> div16 -> FB -> pfd
                                                         ^        |                 |  P0 -> outbuf -> CLKOUT (20 fF)
                                   bias -> cpump, vtoi, band_dac -+   HOLD (start)     +- SEL[4:0] <- modulator RTL (REF rate)
```

## Results

Every analog block is on transistors. Each figure names the run that made it and whether it comes from the
schematic, the model or an estimate. Nothing is drawn, so nothing is extracted. "CI run" is the clean-clone
run of `.ci/run` recorded below (commit f2a544b); its benches ran inside `signoff run` at tt (0.7 V, 25 C),
ss (0.665 V, -40 C, passives +20 %) and ff (0.735 V, 125 C, passives -20 %). These FinFETs are slower cold,
so the slow corner is cold and the fast one hot. The crossings bench runs seven more combinations of the
ranges with headers of its own (the datasheet lists them).

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD, tt, ss, ff | 0.0059, 0.0038, 0.0089 LSB | at most 0.15 | phases bench, CI run | schematic |
| narrowest CKMUX pulse, ring walk over every step from -3 to +2, tt, ss, ff | 84.7, 92.2, 85.8 ps | at least 60 | phases bench, CI run | schematic |
| mux and divider from 4 GHz phase sources, all 32 codes in 32 FB periods with RSTB high, tt, ss, ff: narrowest pulse; miscounts; codes seen | 94.02, 93.55, 94.15 ps; 0, 0, 0; 32, 32, 32 | at least 60; 0; 32 | codes bench, CI run | schematic |
| lowest and highest band frequency over the control window, tt, ss, ff | 2.99 to 5.68, 2.47 to 5.46, 3.53 to 5.66 GHz | at most 3.6, at least 4.4 | blocks bench, CI run | schematic (DC currents and ring transients) |
| smallest overlap of adjacent bands, tt, ss, ff | 89.3, 91.1, 84.8 % | at least 0 | blocks bench, CI run | schematic |
| band drift with BAND frozen and VCTRL at VMID, to the farther end of -40 to 125 C, tt, ss, ff | +0.57, -0.42, -1.45 % | | blocks bench drift runs, CI run | schematic |
| spread headroom of the chosen band, read from its ring runs at VMID and at both ends of the control window, with that drift charged, tt (band 14), ss (23), ff (6) | 102.2, 120.5, 42.8 MHz | at least 0 | blocks bench, CI run | schematic (ring transients) |
| ring current at 4 GHz, DAC unit, tt, ss, ff | 3.23, 2.81, 3.89 mA; 93.0, 63.3, 139.4 uA | | blocks bench, CI run | schematic |
| band step; CAL step over 512 reference cycles from the band's ring runs and its margin inside the trim's range (K = 1201, nine fixed units), tt, ss, ff | 51.0, 46.7, 50.1 MHz; 87.9, 78.7, 96.2 counts; 37.8, 44.3, 31.9 % | margin at least 10 | blocks bench, CI run | schematic |
| BAND and T that the RTL chose from reset, tt, ss, ff | 13 and 4, 23 and 5, 6 and 3 | | blocks bench, CI run | model with the RTL through d_cosim |
| model's band law against the structure where the RTL reads the bands, in band steps, tt, ss, ff | 0.017, 0.007, 0.052 | at most 0.25 (own) | blocks bench, CI run | model against schematic |
| the model's CAL step in DAC units, fitted with its band law, tt, ss, ff | 15.8, 15.3, 17.6 | | blocks bench, CI run | model fitted to schematic |
| loop unity-gain frequency at that T, tt, ss, ff | 3.70, 3.29, 3.96 MHz | 2.6 to 5.4 | blocks bench, CI run | model (linear loop with the ring's measured lag) |
| phase margin with sampling delay, tt, ss, ff; closed-loop -3 dB | 63.4, 63.2, 60.8 deg; 5.44, 5.00, 5.78 MHz | at least 55 deg | blocks bench, CI run | model |
| bandwidth with BAND and T held from calibration at -40 C and the loop at 125 C, and the other way, at the corner's supply, at every T the count can reach (the one farthest from 4 MHz), tt, ss, ff | 3.66 and 3.66, 3.17 and 3.79, 3.92 and 3.76 MHz | 2.6 to 5.4 (own) | blocks bench, CI run | model on schematic DC runs at each end, with lock point, Kvco and lag from ring runs on the held band |
| phase margin of the same, the least, tt, ss, ff | 62.0 and 63.5, 62.3 and 60.9, 57.5 and 61.4 deg | at least 55 (own) | blocks bench, CI run | model |
| bandwidth with BAND and T held from calibration at -40 C and 0.735 V and the loop at 125 C and 0.665 V, and the other way, tt, ss, ff | 3.47 and 3.60, 5.43 and 3.74, 3.86 and 3.96 MHz | 2.6 to 5.4 (own) | blocks bench, CI run | model on schematic DC runs at each end, with lock point, Kvco and lag from ring runs on the held band |
| phase margin of the same, the least, tt, ss, ff | 62.8 and 63.1, 52.7 and 60.0, 59.5 and 61.6 deg | at least 55 (own) | blocks bench, CI run | model |
| Kvdd from 5 mV of 50 MHz ripple on bias, vtoi, DAC and ring, tt, ss, ff | 0.42, 0.53, 0.32 GHz/V | | blocks bench, CI run | schematic |
| added jitter for 5 mV of 50 MHz ripple through the divider path, tt, ss, ff (the row now belongs to the supply bench, not built) | 3.52, 4.74, 2.99 ps pp | | blocks bench, CI run | model fed by the schematic Kvdd |
| random jitter, spread off, 100 kHz to 100 MHz, tt, ss, ff | 2.67, 3.46, 2.08 ps rms | at most 5 | blocks bench, CI run | estimate from .noise and the ISF |
| random jitter by source at tt: VRING current from the DAC, vtoi and bias; ring devices; pump and R1 | 2.00, 1.19, 0.67; 1.08; 0.31 ps | | blocks bench, CI run | estimate from .noise and the ISF |
| peak deviation of the spread, tt, ss, ff | 0.4937, 0.4941, 0.4934 % | 0.45 to 0.55 | blocks bench, CI run | model with the RTL |
| spectral reduction at 100 kHz resolution, tt, ss, ff | 19.87, 19.90, 19.86 dB | at least 15 | blocks bench, CI run | model with the RTL |
| lock time from reset, tt, ss, ff | 7.79, 7.54, 7.54 us | stretch, at most 10 | blocks bench, CI run | model with the RTL |
| spread jitter (deterministic, the model has no noise), tt, ss, ff | 0.19, 0.23, 0.22 ps | stretch, at most 15 | blocks bench, CI run | model with the RTL |
| vtoi headroom for 4.4 GHz, tt, ss, ff | 145, 123, 162 mV | | blocks bench, CI run | schematic |
| worst over seven crossings: lowest and highest band frequency | 3.45, 4.81 GHz | at most 3.6, at least 4.4 | crossings bench, CI run | schematic |
| worst over the crossings: overlap; spread headroom from the band's ring runs with the drift measured at each crossing; that drift | 81.9 %, 2.54 MHz, 1.59 % | at least 0 | crossings bench, CI run | schematic |
| worst over the crossings: trim margin, CAL step from the band's ring runs | 17.3 % | at least 10 | crossings bench, CI run | schematic |
| worst over the crossings: VRING margin to vtoi's compliance at 4.4 GHz, and to the tap buffers' floor at 3.6 GHz | 10.6, 95.8 mV | at least 0 | crossings bench, CI run | schematic |
| worst over ten delvtrand seeds, tt, ss, ff: trim margin; band drift | 19.6, 22.9, 19.7 %; +2.22, -3.06, -4.35 % | at least 10 (own); none | matching bench, CI run | schematic (DC runs of each seed), ring f(I) from transients |
| worst over the same seeds at ff: lowest and highest band frequency; spread headroom (no figure at tt and ss, where seed 10's pump has no control window; the rows stand in `signoff/pending`) | 3.92, 5.59 GHz; -315 MHz | at most 3.6, at least 4.4; at least 0 (own) | matching bench, CI run | schematic |
| ring frequency lag behind a 20 mV VCTRL step at the blocks bench's lock point, tt, ss, ff; on the held band at its lock point over the four held ways | 0.89, 1.17, 1.11 ns; 0.72 to 2.00, 1.04 to 3.06, 0.50 to 3.45 ns | | blocks bench, CI run (read once two windows agree) | schematic |
| band search and tuning, tt, ss, ff: code, VCTRL for 4 GHz, Kvco | 14, 0.313 V, 593 MHz/V; 23, 0.321 V, 644 MHz/V; 7, 0.259 V, 504 MHz/V | | loop bench, CI run | schematic |
| settling run, tt, ss, ff: FB - REF at the start, peak-to-peak over the last 20 of 110 cycles | 54.6, 55.2, 54.6 ps; 0.72, 0.88, 0.45 ps | at least 50, at most 5 | loop bench settling run, CI run | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| ring frequency lag behind a 20 mV VCTRL step across the lock voltage, tt, ss, ff | 1.07, 1.10, 1.35 ns | | loop bench open run, CI run | schematic |
| ten transistor cycles, tt, ss, ff: CKMUX cycles miscounted | 0, 0, 0 | 0 | loop bench transistor run, CI run | schematic |
| ten transistor cycles, tt, ss, ff: reference spur | -87.6, -86.5, -87.3 dBc | at most -35 | same run | schematic |
| supply power in lock, tt | 3.20 mW | at most 13 | same run | schematic |
| correction of a 20 ps REF step, tt, ss, ff: ratio of transistors to model (the model carries the measured lag) | 0.978, 0.970, 1.027 | 0.8 to 1.25 (own), at least 0.5 | transistor run and model run, CI run | schematic and model |
| model against transistors on that step, worst cycle over the model's correction, tt, ss, ff | 7.22, 9.15, 3.49 % | at most 20 | same runs | schematic and model |
| logic bench: failed checks, cases | 0, 9 | 0, at least 6 | logic bench, CI run | model with the RTL through d_cosim |
| planted fault logic_window_difference (running count cleared every window) | caught by logic_failures | | faults check, CI run | model with the RTL |

Every built row of the specification is met at tt, ss and ff in the CI run but seven matching rows and the two
held-trim rows of one supply way at ss, which stand in `signoff/pending` with the rows of the dnl, supply and
flow benches, which are not built. The matching bench
draws ten fixed seeds of delvtrand (25 mV over the root of the fin count) on every transistor of the bias,
vtoi, DAC and pump, and builds each seed's band plan, trim and loop from DC runs. The band reference and the
pump-to-DAC ratio are built from series stacks of like segments, so the trim margin and the band drift hold
for every seed, and the matching seeds and trim-margin rows are met. The pump's up and down currents still differ by about 23 % a sigma at VMID, so one seed has no
control window and several do not reach 4.0 GHz inside theirs; five attempts are recorded in the failure notes
on the band reference and the pump. The band reference follows the ring's own temperature slope at each
process (see the failure note on band drift). The pump unit and the CAL cell both mirror the beta
multiplier's core current, which rises about 1.7 times from -40 to 125 C as the Kvco of a held band falls.
The counted CAL step therefore scales with the pump unit, so the trim sets the same loop at any calibration
temperature. With BAND and T held from calibration at one end of -40 to 125 C, the loop at the other end stays
within 3.17 to 3.96 MHz with at least 57.5 degrees of phase margin at the three corners, at every T that the
RTL's count can reach, also where the supply moves from 0.735 V cold to 0.665 V hot or back, but for one way.
That way fails: at ss, trimmed at -40 C and 0.735 V and run at 125 C and 0.665 V, the held band reaches
4.0 GHz only at VCTRL 0.515 V near the top of its window, where Kvco is 647 MHz/V and the ring lags 3.06 ns,
and the loop gives 5.43 MHz with 52.7 degrees against 2.6 to 5.4 MHz and at least 55. There the ring current that vtoi adds as its sense pair leaves
saturation steepens the tuning, and the same current gives the ss_hot crossing its spread headroom at the
window top. Four circuit attempts are recorded in the failure notes on phase margin when the supply droops as
the die heats and on the held loop read at the DC bands' lock point. The crossings record (below) gives 3.10
to 5.02 MHz at the seven crossings on the former vtoi, with the held lock points from the DC bands. The
thinnest margins are the crossings' spread headroom (2.54 MHz at ss_hot in the crossings bench, 1.23 MHz at ff_hot_high_rc in
the record) and the least trim margin over the crossings (17.3 %, ss_cold_low_rc). The bandwidth and
phase-margin rows of the blocks bench carry the ring's lag behind VCTRL as a first-order pole, timed on the
bench's own cells at the lock point of each loop and read once two windows 3 ns apart agree (21 ns after the
step, or 42 ns where they do not). Each held way takes its lock point and Kvco from the same runs: the run is
centred again along the line through its two frequencies until 4.0 GHz lies within 5 mV of its centre. The
random jitter is an estimate from small-signal noise and the ring's
impulse sensitivity, since ngspice's devices are silent in transient. Three plots in doc/figures come from
`python3 -m banspread.plots --folder` on the loop bench's tt folder of the clean-clone CI run of commit 862f891
(tuning curve of the band nearest 3.99 GHz, settling run, VCTRL of the ten transistor cycles with and without
the step; schematic, with the fitted behavioural oscillator in the settling run). The phase-noise plot is older: `python3 -m banspread.noise --plot` at the blocks bench's tt
lock point of the CI run of commit a11635b (phase noise by source, an estimate; it gave 2.73 ps rms against
that run's 2.70). The lock from reset is the
logic bench's cold start run by hand (model with the RTL at its nominal parameters). matplotlib draws all
five. Rows not met or not built yet are listed, with their reasons, in `signoff/pending`. CI prints that list.

## Using it

The project needs these tools on the path: `ngspice` (45, with OSDI and XSPICE d_cosim), `xschem`,
`openvaf`, `iverilog`, Python 3.11 with NumPy and pytest, and `signoff`, the sign-off command of this
machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list.

Two commands set everything up from a clean clone:

| command | what it does |
| --- | --- |
| `make loop-tt` | builds the netlists, model and RTL, then runs the loop bench at tt and prints its figures |
| `make test` | builds everything and runs the tests (pytest) |

`bash .ci/run` installs the Python packages, does both builds and tests, and then runs
`signoff run signoff/banspread.toml` whole. The last clean-clone run (commit f2a544b, an empty HOME, 8
cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 43.6 minutes of wall time and 283.0 CPU
minutes summed over every process (user 16,779 s, system 199 s). The spec benches took 40.4 minutes of it,
and the tests passed (555). Every item that failed is on `signoff/pending`. The specification's aim of 30
minutes for CI is not met. The run is inside 60 minutes and 360 CPU minutes; on 2 cores the same work would
take about 141 minutes of wall time (283.0 CPU minutes over 2 cores), over CI's 120. This machine ran slower
than that of the former run of commit 58204c1 (235.4 CPU minutes): the unchanged codes bench took 4.6 to 4.7
CPU minutes a corner against 4.3 to 4.4 there. Each bench prints its CPU minutes beside its budget line a
corner (deck.BUDGET_MINUTES; the blocks and matching benches have a line a corner); the lines add up to 359.5
CPU minutes with every bench and fault of the specification in. In this run the blocks bench took more than
its line at every corner, since it runs four held conditions at tt and two at ss and ff and reads each held
way's lock point, Kvco and lag on lag runs of its own. The lines were not raised; with the blocks bench at this
run's figures the whole specification would take about 397 CPU minutes. signoff starts the blocks, phases and
loop benches together, two threads each, and the blocks bench's wall-time limit in signoff/banspread.toml is
60 minutes. CPU minutes a bench a corner in that run, with every corner side by side:

| bench | budget line | tt | ss | ff |
| --- | --- | --- | --- | --- |
| phases | 12 | 9.4 | 9.6 | 8.9 |
| codes | 6 | 4.7 | 4.7 | 4.6 |
| loop | 26 | 25.0 | 25.3 | 24.1 |
| blocks | 26, 20, 20 | 35.1 | 34.0 | 34.1 |
| matching | 12, 9, 8 | 11.1 | 9.4 | 7.7 |
| crossings (once, seven crossings) | 29 | 29.9 | | |
| logic, reset (once) | 3, 0.5 | 1.8, 0.01 | | |
| dnl, supply, flow (not built) | 19, 4, 8 | | | |

The commit after f2a544b changes the README, the datasheet and the open list only. Commit f2a544b is a read-back
of the held-trim code; its parent 7c2ee30 gave the same held-trim figures, the same crossings headroom and the
same failing items in its own clean-clone CI run (44.9 minutes, 298.5 CPU minutes). The clean-clone CI run of commit ccb60ad, which started each held way's lag runs at the DC
bands' lock point, also ended SIGNOFF OPEN with exit 0, in 47.9 minutes and 339.9 CPU minutes; its blocks bench
took 49.9, 42.1 and 47.8 CPU minutes at tt, ss and ff, since nearly every held way needed a second run.

Other targets: `make phases-tt` runs the phases bench at tt, `python3 -m banspread.bench codes` the codes bench (all 32
select codes on the mux and divider from phase sources, with RSTB; `--corner` picks the corner), `make loop-full` runs the whole loop on
transistors from a 50 ps phase error (long, recorded in the note "Full transistor lock at tt" in doc), `make plots` redraws the figures in
doc/figures from the last loop run at tt (matplotlib). The other benches of the sign-off run by hand as
`python3 -m banspread.blocks --corner tt` (blocks, the model fit and the noise budget),
`python3 -m banspread.matching --corner tt` (ten delvtrand seeds on the bias, vtoi, DAC and pump),
`python3 -m banspread.logic` (the RTL around the behavioural loop, every case or the cases named) and
`python3 -m banspread.reset` (the logic in Icarus from reset). A block bench runs with
`python3 -m banspread.run benches/NAME_tb.sp --corner tt`. The phase-noise plot is drawn by
`python3 -m banspread.noise` with `--plot`, and the lock from reset by `python3 -m banspread.logic cold_start --plot FILE`.

The crossings bench (`make crossings`, or `python3 -m banspread.crossings` with crossing names) writes its own
corner headers for seven crossings of the corner ranges and runs DC currents and ring runs at each, two
crossings side by side. It prints the band range, the smallest overlap, the spread headroom, the trim margin and
the VRING margins against vtoi's compliance and the tap buffers' floor at each crossing, then the worst of each,
which its rows judge. It reads the chosen band's headroom and CAL step from that band's own ring runs and
charges the drift it measures at each crossing. `make crossings-record` runs the whole blocks bench at every crossing instead
(`CROSSINGS="ss_hot tt_low_rc"` picks some, `RECORD_WORKERS=4` runs four side by side) and writes every figure with
its status to doc/crossings.rst. It was last run at commit ffbaea6, before vtoi's present tail and load and
before the held ways with the supply moved, with four side by side, in 37.7 minutes of wall time; it was not
run again on the present design. Every crossing printed every figure and met every row of the blocks
bench. With BAND and T held from calibration at one end of -40 to 125 C, the loop at the other end gives 3.10
(ff_hot_low_vdd) to 5.02 MHz (ss_cold_low_rc) with at least 57.6 degrees of phase margin, and the thinnest
spread headroom is 1.23 MHz at ff_hot_high_rc, where the bench chose band 17 (model loop on schematic runs, with
the held lock points from the DC bands).

## Layout of the project

| folder | contents |
| --- | --- |
| xschem | leaf cells (bias, vtoi, band_dac, ring, tapbuf, outbuf, phase_mux, div16, pfd, cpump, lfilter, refbuf) and the project's device symbols |
| spice | hand-written upper levels (oscillator, clockgen, detector, pll), the behavioural blocks and the d_cosim wrapper |
| models | the Verilog-A oscillator of the behavioural model, with band, calibration and mux-phase inputs |
| rtl | the logic on REF (registers, sequencer, band search, gain trim, lock detect, FB counter, triangle, MASH 1-1 and select) under banspread_logic, the d_cosim wrappers, and Icarus testbenches in rtl/tb |
| benches | block benches (plain ngspice decks) and the select walk used by the phases bench |
| banspread | bench scripts (phases, loop, blocks, crossings, matching, logic, reset), the crossings record, measurements, the noise budget, the behavioural model runners and plots |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes and failure notes |
| tests | pytest tests; tests/cases holds inputs written here (the logic bench's cases among them) and tests/faults the planted faults |
