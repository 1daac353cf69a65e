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
run of `.ci/run` recorded below (commit a11635b); its benches ran inside `signoff run` at tt (0.7 V, 25 C),
ss (0.665 V, -40 C, passives +20 %) and ff (0.735 V, 125 C, passives -20 %). These FinFETs are slower cold,
so the slow corner is cold and the fast one hot. The crossings bench runs seven more combinations of the
ranges with headers of its own (the datasheet lists them).

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD, tt, ss, ff | 0.0062, 0.0058, 0.0084 LSB | at most 0.15 | phases bench, CI run | schematic |
| narrowest CKMUX pulse, ring walk over every step from -3 to +2, tt, ss, ff | 84.9, 92.1, 85.7 ps | at least 60 | phases bench, CI run | schematic |
| mux and divider from 4 GHz phase sources, all 32 codes in 32 FB periods with RSTB high, tt, ss, ff: narrowest pulse; miscounts; codes seen | 94.02, 93.55, 94.15 ps; 0, 0, 0; 32, 32, 32 | at least 60; 0; 32 | codes bench, CI run | schematic |
| lowest and highest band frequency over the control window, tt, ss, ff | 2.99 to 5.70, 2.47 to 5.47, 3.52 to 5.68 GHz | at most 3.6, at least 4.4 | blocks bench, CI run | schematic (DC currents and ring transients) |
| smallest overlap of adjacent bands, tt, ss, ff | 90.2, 91.4, 87.2 % | at least 0 | blocks bench, CI run | schematic |
| band drift with BAND frozen and VCTRL at VMID, to the farther end of -40 to 125 C, tt, ss, ff | +0.59, -0.47, -1.06 % | | blocks bench drift runs, CI run | schematic |
| spread headroom of the band nearest 3.99 GHz with that drift charged, tt (band 14), ss (23), ff (6) | 99.4, 126.4, 44.4 MHz | at least 0 | blocks bench, CI run | schematic |
| ring current at 4 GHz, DAC unit, tt, ss, ff | 3.22, 2.81, 3.90 mA; 93.0, 63.2, 139.6 uA | | blocks bench, CI run | schematic |
| band step, CAL step over 512 reference cycles and its margin inside the trim's range, tt, ss, ff | 50.8, 46.6, 50.0 MHz; 90.9, 83.9, 89.2 counts; 50.4, 54.3, 51.4 % | margin at least 10 | blocks bench, CI run | schematic |
| BAND and T that the RTL chose from reset, tt, ss, ff | 13 and 6, 22 and 7, 6 and 7 | | blocks bench, CI run | model with the RTL through d_cosim |
| loop unity-gain frequency at that T, tt, ss, ff | 3.87, 3.63, 4.27 MHz | 2.6 to 5.4 | blocks bench, CI run | model |
| phase margin with sampling delay, tt, ss, ff; closed-loop -3 dB | 64.5, 63.9, 62.8 deg; 5.58, 5.42, 6.04 MHz | at least 55 deg | blocks bench, CI run | model |
| Kvdd from 5 mV of 50 MHz ripple on bias, vtoi, DAC and ring, tt, ss, ff | 0.49, 0.61, 0.39 GHz/V | | blocks bench, CI run | schematic |
| added jitter for 5 mV of 50 MHz ripple through the divider path, tt, ss, ff (the row now belongs to the supply bench, not built) | 4.13, 5.38, 3.54 ps pp | | blocks bench, CI run | model fed by the schematic Kvdd |
| random jitter, spread off, 100 kHz to 100 MHz, tt, ss, ff | 2.70, 3.27, 2.02 ps rms | at most 5 | blocks bench, CI run | estimate from .noise and the ISF |
| random jitter by source at tt: VRING current from the DAC, vtoi and bias; ring devices; pump and R1 | 2.00, 1.23, 0.70; 1.08; 0.33 ps | | blocks bench, CI run | estimate from .noise and the ISF |
| peak deviation of the spread, tt, ss, ff | 0.4937, 0.4939, 0.4932 % | 0.45 to 0.55 | blocks bench, CI run | model with the RTL |
| spectral reduction at 100 kHz resolution, tt, ss, ff | 19.87, 19.89, 19.86 dB | at least 15 | blocks bench, CI run | model with the RTL |
| lock time from reset, tt, ss, ff | 7.54, 7.54, 7.54 us | stretch, at most 10 | blocks bench, CI run | model with the RTL |
| spread jitter (deterministic, the model has no noise), tt, ss, ff | 0.20, 0.18, 0.23 ps | stretch, at most 15 | blocks bench, CI run | model with the RTL |
| vtoi headroom for 4.4 GHz, tt, ss, ff | 145, 123, 162 mV | | blocks bench, CI run | schematic |
| worst over seven crossings: lowest and highest band frequency | 3.41, 4.82 GHz | at most 3.6, at least 4.4 | crossings bench, CI run | schematic |
| worst over the crossings: overlap and spread headroom (1 % drift) | 82.6 %, 3.6 MHz | at least 0 | crossings bench, CI run | schematic |
| worst over the crossings: trim margin | 11.1 % | at least 10 | crossings bench, CI run | schematic |
| worst over the crossings: VRING margin to vtoi's compliance at 4.4 GHz, and to the tap buffers' floor at 3.6 GHz | 10.6, 95.7 mV | at least 0 | crossings bench, CI run | schematic |
| band search and tuning, tt, ss, ff: code, VCTRL for 4 GHz, Kvco | 14, 0.312 V, 592 MHz/V; 23, 0.326 V, 646 MHz/V; 7, 0.254 V, 502 MHz/V | | loop bench, CI run | schematic |
| settling run, tt, ss, ff: FB - REF at the start, peak-to-peak over the last 20 of 110 cycles | 54.6, 55.2, 54.6 ps; 2.25, 1.15, 1.18 ps | at least 50, at most 5 | loop bench settling run, CI run | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| ten transistor cycles, tt, ss, ff: CKMUX cycles miscounted | 0, 0, 0 | 0 | loop bench transistor run, CI run | schematic |
| ten transistor cycles, tt, ss, ff: reference spur | -74.6, -52.8, -60.8 dBc | at most -35 | same run | schematic |
| supply power in lock, tt | 3.16 mW | at most 13 | same run | schematic |
| correction of a 20 ps REF step, tt, ss, ff: ratio of transistors to model | 0.921, 0.641, 0.954 | at least 0.5 | transistor run and model run, CI run | schematic and model |
| model against transistors on that step, worst cycle, tt, ss, ff | 3.04, 6.73, 3.64 % | at most 20 | same runs | schematic and model |
| logic bench: failed checks, cases | 0, 9 | 0, at least 6 | logic bench, CI run | model with the RTL through d_cosim |
| outputs unknown after reset in Icarus | 0 | 0 | reset bench, CI run | RTL |
| planted fault logic_window_difference (running count cleared every window) | caught by logic_failures | | faults check, CI run | model with the RTL |

Every row that is built is met at tt, ss and ff in the CI run; the seven rows of the dnl, supply and flow
benches, which are not built, stand in `signoff/pending`. The band reference follows the ring's own
temperature slope at each process (see the failure note on band drift), so the band chosen at one end of the
range drifts by at most 1.06 % at the other at tt, ss and ff. The thinnest margins are the crossings trim
margin (11.1 % at ss_hot against 10) and the loop's correction ratio at ss (0.641 against 0.5). The crossings
bench charges an assumed 1 % of drift; the crossings record, which charges the drift measured at each crossing,
is recorded in doc/crossings.rst with the commit it ran on. The random jitter is an estimate from small-signal
noise and the ring's impulse sensitivity, since ngspice's devices are silent in transient. The plots in
doc/figures come from the CI run of commit a11635b: `python3 -m banspread.plots --folder` on the loop bench's
tt folder (tuning curve of the band nearest 3.99 GHz, settling run, VCTRL of the ten transistor cycles with and
without the step; schematic, with the fitted behavioural oscillator in the settling run) and
`python3 -m banspread.noise --plot` at the blocks bench's tt lock point of that run (phase noise by source, an
estimate; it gave 2.73 ps rms against the blocks bench's 2.70). The lock from reset is the logic bench's cold
start run by hand (model with the RTL at its nominal parameters). matplotlib draws all five. Rows not met or
not built yet are listed, with their reasons, in `signoff/pending`. CI prints that list.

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
`signoff run signoff/banspread.toml` whole. The last clean-clone run (commit a11635b, an empty HOME, 8
cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 37.6 minutes of wall time and 220.6 CPU
minutes summed over every process (user 13,036 s, system 203 s). Signoff took 35.4 minutes of it, and the
tests passed (365). Every item that failed is on `signoff/pending`. The specification's aim of 30 minutes for
CI is not met: this run took 37.6. On 2 cores the same work would take about 110 minutes of wall time (221
CPU minutes over 2 cores), inside CI's 120 with little to spare. Each bench prints its CPU minutes beside its
budget line a corner (deck.BUDGET_MINUTES); the lines add up to about 360 CPU minutes with every bench and
fault of the specification in. CPU minutes a bench a corner in that run, with every corner side by side:

| bench | budget line | tt | ss | ff |
| --- | --- | --- | --- | --- |
| phases | 15 | 11.7 | 12.1 | 11.2 |
| codes | 10 | 8.4 | 8.6 | 8.2 |
| loop | 35 | 31.3 | 32.1 | 29.7 |
| blocks | 17 | 14.6 | 14.3 | 13.5 |
| crossings (once, seven crossings) | 20 | 16.8 | | |
| logic, reset (once) | 4, 0.5 | 2.6, 0.01 | | |
| dnl, supply, flow (not built) | 22, 4, 8 | | | |

The commits after a11635b change the docs and the pending list, and one (b80a117) takes three copies of a
time-weighted mean from one measure helper; that one was checked by the tests and a blocks bench run at tt,
whose figures matched the CI run's, not by CI. Every bench ran inside its line. The codes bench's rows name no corner, so it runs at every corner; the
blocks line was lowered from 20 to 17 to keep the sum. The planted logic fault reran the logic bench in 195 s.

Other targets: `make phases-tt` runs the phases bench at tt, `python3 -m banspread.bench codes` the codes bench (all 32
select codes on the mux and divider from phase sources, with RSTB; `--corner` picks the corner), `make loop-full` runs the whole loop on
transistors from a 50 ps phase error (long, recorded in the note "Full transistor lock at tt" in doc), `make plots` redraws the figures in
doc/figures from the last loop run at tt (matplotlib). The other benches of the sign-off run by hand as
`python3 -m banspread.blocks --corner tt` (blocks, the model fit and the noise budget),
`python3 -m banspread.logic` (the RTL around the behavioural loop, every case or the cases named) and
`python3 -m banspread.reset` (the logic in Icarus from reset). A block bench runs with
`python3 -m banspread.run benches/NAME_tb.sp --corner tt`. The phase-noise plot is drawn by
`python3 -m banspread.noise` with `--plot`, and the lock from reset by `python3 -m banspread.logic cold_start --plot FILE`.

The crossings bench (`make crossings`, or `python3 -m banspread.crossings` with crossing names) writes its own
corner headers for seven crossings of the corner ranges and runs DC currents and ring runs at each, two
crossings side by side. It prints the band range, the smallest overlap, the spread headroom, the trim margin and
the VRING margins against vtoi's compliance and the tap buffers' floor at each crossing, then the worst of each,
which its rows judge. `make crossings-record` runs the whole blocks bench at every crossing instead
(`CROSSINGS="ss_hot tt_low_rc"` picks some, `RECORD_WORKERS=4` runs four side by side) and writes every figure with
its status to doc/crossings.rst. It was last run at commit 4da708a with four side by side (26.7 minutes of
wall time; a four-minute noise-budget run shared the machine at its start). With the drift measured at each crossing, spread_headroom was met at every
crossing that ran through (least +3.6 MHz, at ff_hot_high_rc); the trim margin at ss_hot read 7.34 % against
the 10 % wanted, and ff_cold stopped in its ripple deck (see the failure notes and `signoff/pending`).

## Layout of the project

| folder | contents |
| --- | --- |
| xschem | leaf cells (bias, vtoi, band_dac, ring, tapbuf, outbuf, phase_mux, div16, pfd, cpump, lfilter, refbuf) and the project's device symbols |
| spice | hand-written upper levels (oscillator, clockgen, detector, pll), the behavioural blocks and the d_cosim wrapper |
| models | the Verilog-A oscillator of the behavioural model, with band, calibration and mux-phase inputs |
| rtl | the logic on REF (registers, sequencer, band search, gain trim, lock detect, FB counter, triangle, MASH 1-1 and select) under banspread_logic, the d_cosim wrappers, and Icarus testbenches in rtl/tb |
| benches | block benches (plain ngspice decks) and the select walk used by the phases bench |
| banspread | bench scripts (phases, loop, blocks, crossings, logic, reset), the crossings record, measurements, the noise budget, the behavioural model runners and plots |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes and failure notes |
| tests | pytest tests; tests/cases holds inputs written here (the logic bench's cases among them) and tests/faults the planted faults |
