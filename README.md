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
run of `.ci/run` recorded below (commit 90fb3c1); its benches ran inside `signoff run` at tt (0.7 V, 25 C),
ss (0.665 V, -40 C, passives +20 %) and ff (0.735 V, 125 C, passives -20 %). In that run the blocks bench at
ss stopped in its reset deck, which found no operating point, so it has no figures at ss ("none" below).
That deck and the ripple deck are mended, but a run of the blocks bench alone at ss after the mends stopped
in its noise budget's pump deck the same way, so the blocks rows at ss stand in `signoff/pending`. These FinFETs are slower cold,
so the slow corner is cold and the fast one hot. The crossings bench runs seven more combinations of the
ranges with headers of its own (the datasheet lists them).

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD, tt, ss, ff | 0.0066, 0.0012, 0.0086 LSB | at most 0.15 | phases bench, CI run | schematic |
| narrowest CKMUX pulse, ring walk over every step from -3 to +2, tt, ss, ff | 85.1, 92.2, 86.2 ps | at least 60 | phases bench, CI run | schematic |
| mux and divider from 4 GHz phase sources, all 32 codes in 32 FB periods with RSTB high: narrowest pulse, tt, ss, ff; miscounts | 94.3, 93.5, 94.3 ps; 0, 0, 0 | | phases bench, CI run | schematic |
| lowest and highest band frequency over the control window, tt, ss, ff | 3.04 to 5.75, none to none, 3.44 to 5.61 GHz | at most 3.6, at least 4.4 | blocks bench, CI run | schematic (DC currents and ring transients) |
| smallest overlap of adjacent bands, tt, ss, ff | 89.1, none, 86.6 % | at least 0 | blocks bench, CI run | schematic |
| band drift with BAND frozen and VCTRL at VMID, to the farther end of -40 to 125 C, tt, ss, ff | -0.69, none, -2.87 % | | blocks bench drift runs, CI run | schematic |
| spread headroom of the band nearest 3.99 GHz with that drift charged, tt (band 13), ss (none), ff (7) | 92.3, none, -22.7 MHz | at least 0 | blocks bench, CI run | schematic |
| ring current at 4 GHz, DAC unit, tt, ss, ff | 3.23, none, 3.90 mA; 96.1, none, 132.6 uA | | blocks bench, CI run | schematic |
| band step, CAL step over 512 reference cycles and its margin inside the trim's range, tt, ss, ff | 52.0, none, 47.6 MHz; 93.3, none, 85.4 counts; 11.9, none, 2.4 % | | blocks bench, CI run | schematic |
| BAND and T that the RTL chose from reset, tt, ss, ff | 12 and 12, none and none, 7 and 15 | | blocks bench, CI run | model with the RTL through d_cosim |
| loop unity-gain frequency at that T, tt, ss, ff | 4.55, none, 4.92 MHz | 2.6 to 5.4 | blocks bench, CI run | model |
| phase margin with sampling delay, tt, ss, ff; closed-loop -3 dB | 63.8, none, 63.2 deg; 6.66, none, 6.99 MHz | at least 55 deg | blocks bench, CI run | model |
| Kvdd from 5 mV of 50 MHz ripple on bias, vtoi, DAC and ring, tt, ss, ff | 0.49, none, 0.37 GHz/V | | blocks bench, CI run | schematic |
| added jitter for 5 mV of 50 MHz ripple through the divider path, tt, ss, ff (the row now belongs to the supply bench, not built) | 4.12, none, 3.39 ps pp | | blocks bench, CI run | model fed by the schematic Kvdd |
| random jitter, spread off, 100 kHz to 100 MHz, tt, ss, ff | 2.42, none, 1.85 ps rms | at most 5 | blocks bench, CI run | estimate from .noise and the ISF |
| random jitter by source at tt: VRING current from the DAC, vtoi and bias; ring devices; pump and R1 | 1.73, 1.16, 0.59; 1.02; 0.33 ps | | blocks bench, CI run | estimate from .noise and the ISF |
| peak deviation of the spread, tt, ss, ff | 0.4934, none, 0.4931 % | 0.45 to 0.55 | blocks bench, CI run | model with the RTL |
| spectral reduction at 100 kHz resolution, tt, ss, ff | 19.87, none, 19.86 dB | at least 15 | blocks bench, CI run | model with the RTL |
| lock time from reset, tt, ss, ff | 8.59, none, 8.59 us | stretch, at most 10 | blocks bench, CI run | model with the RTL |
| spread jitter (deterministic, the model has no noise), tt, ss, ff | 0.22, none, 0.27 ps | stretch, at most 15 | blocks bench, CI run | model with the RTL |
| vtoi headroom for 4.4 GHz, tt, ss, ff | 145, none, 162 mV | | blocks bench, CI run | schematic |
| worst over seven crossings: lowest and highest band frequency | 3.35, 4.90 GHz | at most 3.6, at least 4.4 | crossings bench, CI run | schematic |
| worst over the crossings: overlap and spread headroom (1 % drift) | 82.8 %, 13.7 MHz | at least 0 | crossings bench, CI run | schematic |
| worst over the crossings: trim margin | -23.0 % | at least 10 | crossings bench, CI run | schematic |
| worst over the crossings: VRING margin to vtoi's compliance at 4.4 GHz, and to the tap buffers' floor at 3.6 GHz | 9.2, 96.7 mV | at least 0 | crossings bench, CI run | schematic |
| band search and tuning, tt, ss: code, VCTRL for 4 GHz, Kvco | 13, 0.303 V, 594 MHz/V; 16, 0.359 V, 647 MHz/V | | loop bench, CI run | schematic |
| settling run, tt, ss: FB - REF at the start, peak-to-peak over the last 20 of 150 cycles | 54.7, 55.2 ps; 0.38, 0.38 ps | at least 50, at most 5 | loop bench settling run, CI run | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| ten transistor cycles, tt, ss: CKMUX cycles miscounted | 0, 0 | 0 | loop bench transistor run, CI run | schematic |
| ten transistor cycles, tt, ss: reference spur | -76.0, -55.0 dBc | at most -35 | same run | schematic |
| supply power in lock, tt | 3.16 mW | at most 13 | same run | schematic |
| correction of a 20 ps REF step, tt, ss: ratio of transistors to model | 0.902, 0.871 | at least 0.5 | transistor run and model run, CI run | schematic and model |
| model against transistors on that step, worst cycle, tt, ss | 2.28, 2.46 % | at most 20 | same runs | schematic and model |
| logic bench: failed checks, cases | 0, 9 | 0, at least 6 | logic bench, CI run | model with the RTL through d_cosim |
| outputs unknown after reset in Icarus | 0 | 0 | reset bench, CI run | RTL |
| planted fault logic_window_difference (running count cleared every window) | caught by logic_failures | | faults check, CI run | model with the RTL |

At ff the loop bench stops in its pump fit: refbuf's first stage meets a time step too small between
edges at the 50 ps longest step of that run, so the six loop rows stay open at ff. At ff the band chosen at
125 C drifts -2.9 % at -40 C, and with that drift charged the spread headroom is short. The counted CAL step
spreads about 2.2:1 over the crossings, more than the gain trim's range holds with 10 % margin. The random
jitter is an estimate from small-signal noise and the ring's impulse sensitivity, since ngspice's devices
are silent in transient. The plots in doc/figures were drawn from the CI run of commit d7c7e32, before the
ring's ideal capacitors and the beta-multiplier reference were replaced, and were not redrawn on this
design (`make plots`: tuning curve, settling run, VCTRL of the ten transistor cycles with and without the
step; `python3 -m banspread.noise --plot`: phase noise by source, an estimate; the logic bench's cold start:
lock from reset, model). Rows not met or not built yet are listed, with their reasons, in `signoff/pending`.
CI prints that list.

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
`signoff run signoff/banspread.toml` whole. The last clean-clone run (commit 90fb3c1, an empty HOME, 8
cores) ended SIGNOFF FAIL with exit 1 in 43.8 minutes of wall time and 269.9 CPU minutes summed over every
process (user 15,999 s, system 193 s). Signoff took 41.7 minutes of it. A crossings bench run shared the
machine for its first 4 minutes and the blocks bench at ss for its last 7. It failed only because the blocks
bench at ss stopped in its reset deck, so that bench's rows at ss had no figure; every other item failed
where signoff/pending lists it. That deck and the ripple deck are mended in a later commit, after which the blocks
bench at ss, run alone, stopped in its noise deck; the whole of CI was not run again, so every figure here is
from commit 90fb3c1. The specification's aim of 30 minutes for CI is not met: this run took 43.8. Each bench prints its CPU minutes
beside its budget line a corner (deck.BUDGET_MINUTES); the lines add up to about 360 CPU minutes with every
bench and fault of the specification in. CPU minutes a bench a corner, as each bench printed them with every
corner side by side:

| bench | budget line | tt | ss | ff |
| --- | --- | --- | --- | --- |
| phases | 15 | 30.6 | 30.4 | 28.8 |
| loop | 35 | 46.3 | 46.0 | stops in its pump fit |
| blocks | 20 | 23.2 | stopped in its reset deck | 21.8 |
| crossings (once, seven crossings) | 20 | 24.2 | | |
| logic, reset (once) | 4, 0.5 | 3.0, 0.01 | | |
| dnl, supply, flow (not built) | 22, 4, 8 | | | |

Phases, loop, blocks and crossings ran over their lines in this run, with the load near 14 on 8 cores for much of it. Hand runs beside other work took 25.7 to 27.0 CPU minutes for phases and 41.0 to 48.9 for loop, so those two are over their lines on a lighter load too. The planted logic fault reran the logic bench in 214 s. A failed bench prints no total, so
the loop bench's minutes at ff are only in the whole run's sum. On 2 cores the same work would take about
135 minutes of wall time (270 CPU minutes over 2 cores, more with the blocks bench at ss whole), past CI's
120, so the benches must come under their lines before this CI fits a 2-core machine.

Other targets: `make phases-tt` runs the phases bench at tt, `python3 -m banspread.bench codes` the codes bench (all 32
select codes on the mux and divider from phase sources, with RSTB, at tt), `make loop-full` runs the whole loop on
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
its status to doc/crossings.rst. It was run once, at commit 108f532 with four side by side (about 35 minutes while
other benches shared the machine); with the drift measured at each crossing, spread_headroom was not met at ss_hot,
ff_hot_low_vdd and ff_hot_high_rc, and two crossings stopped before their figures (both mended after the record,
which was not run again; see the failure notes).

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
