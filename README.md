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
run of `.ci/run` recorded below (commit d7c7e32); its benches ran inside `signoff run` at tt (0.7 V, 25 C),
ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %).

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD, tt, ss, ff | 0.0027, 0.0022, 0.0048 LSB | at most 0.15 | phases bench, CI run | schematic |
| narrowest CKMUX pulse, ring walk over every step from -3 to +2, tt, ss, ff | 95.4, 107.1, 92.8 ps | at least 60 | phases bench, CI run | schematic |
| mux and divider from 4 GHz phase sources, all 32 codes with RSTB high: narrowest pulse, tt, ss, ff; miscounts | 92.8, 105.1, 92.7 ps; 0 | | phases bench, CI run | schematic |
| lowest and highest band frequency over the control window, tt, ss, ff | 2.80 to 7.26, 2.58 to 5.48, 3.18 to 8.95 GHz | at most 3.6, at least 4.4 | blocks bench, CI run | schematic (DC currents and ring transients) |
| smallest overlap of adjacent bands, tt, ss, ff | 90.5, 78.9, 88.1 % | at least 0 | blocks bench, CI run | schematic |
| spread headroom of the band nearest 3.99 GHz, tt (band 12), ss (21), ff (3) | 137.3, 15.1, 244.3 MHz | at least 0 | blocks bench, CI run | schematic |
| band step, CAL step over 512 reference cycles, tt, ss, ff | 73.7, 51.7, 100.9 MHz; 139, 92, 192 counts | | blocks bench, CI run | schematic |
| BAND and T that the RTL chose from reset, tt, ss, ff | 11 and 5, 21 and 13, 3 and 1 | | blocks bench, CI run | model with the RTL through d_cosim |
| loop unity-gain frequency at that T, tt, ss, ff | 4.37, 4.57, 4.13 MHz | 2.6 to 5.4 | blocks bench, CI run | model |
| phase margin with sampling delay, tt, ss, ff; closed-loop -3 dB | 64.0, 61.4, 62.7 deg; 6.37, 7.06, 5.85 MHz | at least 55 deg | blocks bench, CI run | model |
| Kvdd from 5 mV of 50 MHz ripple on bias, vtoi, DAC and ring, tt, ss, ff | 0.72, 0.83, 0.90 GHz/V | | blocks bench, CI run | schematic |
| added jitter for 5 mV of 50 MHz ripple, tt, ss, ff | 5.77, 6.97, 7.19 ps pp | at most 8 | blocks bench, CI run | model fed by the schematic Kvdd |
| random jitter, spread off, 100 kHz to 100 MHz, tt, ss, ff | 3.55, 2.55, 4.35 ps rms | at most 5 | blocks bench, CI run | estimate from .noise and the ISF |
| random jitter by source at tt: VRING current from the DAC, vtoi and bias; ring devices; pump and R1 | 2.77, 1.72, 0.95; 0.95; 0.37 ps | | blocks bench, CI run | estimate from .noise and the ISF |
| the same at ff | 3.38, 2.14, 1.21; 1.13; below 0.1 from the reference path | | blocks bench, CI run | estimate |
| peak deviation of the spread, tt, ss, ff | 0.4935, 0.4935, 0.4933 % | 0.45 to 0.55 | blocks bench, CI run | model with the RTL |
| spectral reduction at 100 kHz resolution, tt, ss, ff | 19.87, 19.89, 19.86 dB | at least 15 | blocks bench, CI run | model with the RTL |
| lock time from reset, tt, ss, ff | 8.59, 8.85, 8.59 us | stretch, at most 10 | blocks bench, CI run | model with the RTL |
| spread jitter (deterministic, the model has no noise), tt, ss, ff | 0.21, 0.20, 0.23 ps | stretch, at most 15 | blocks bench, CI run | model with the RTL |
| vtoi headroom for 4.4 GHz, tt, ss, ff | 204, 48, 302 mV | | blocks bench, CI run | schematic |
| worst over seven crossings: lowest and highest band frequency (ff at 125 C and 0.665 V; ss at 125 C) | 4.78, 5.49 GHz | at most 3.6, at least 4.4 | crossings bench at commit dd83c29, outside CI | schematic |
| worst over the crossings: overlap and spread headroom with 1 % drift (both ss at 125 C) | 78.9 %, 16.4 MHz | at least 0 | same run | schematic |
| worst over the crossings: trim margin (ff at 125 C and 0.665 V) | 2.6 % | at least 10 | same run | schematic |
| worst over the crossings: VRING margin to vtoi's compliance at 4.4 GHz (ss at 125 C) and to the tap buffers' floor at 3.6 GHz (ff at 125 C and 0.665 V) | 47.9, 40.8 mV | at least 0 | same run | schematic |
| band drift with BAND frozen and VCTRL at VMID: tt band 12 to -40 C and to 125 C; ss band 42 to 125 C; ff band 0 to -40 C; ff devices at -40 C, band 3, to 125 C | -13.8, +17.3; +23.0; -29.6; +39.9 % | | drift runs of the blocks bench alone at tt, ss and ff; blocks bench at that crossing | schematic |
| band search and tuning, tt, ff: code, VCTRL for 4 GHz, Kvco | 12, 0.319 V, 839 MHz/V; 4, 0.322 V, 1454 MHz/V | | loop bench, CI run | schematic |
| pump fit, tt, ff: up and down current, reset overlap | 48.0, 49.0 uA, 37.3 ps; 47.5, 49.2 uA, 30.3 ps | | loop bench, CI run | schematic |
| settling run, tt, ff: FB - REF at the start, peak-to-peak over the last 20 of 375 cycles | 54.7, 54.9 ps; 0.0006, 0.00001 ps | at least 50, at most 5 | loop bench settling run, CI run | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| ten transistor cycles, tt, ff: CKMUX cycles miscounted, SEL changes | 0, 0 | 0 | loop bench transistor run, CI run | schematic |
| ten transistor cycles, tt, ff: reference spur | -71.7, -51.9 dBc | at most -35 | same run | schematic |
| supply power in lock, tt | 2.94 mW | at most 13 | same run | schematic |
| correction of a 20 ps REF step, tt, ff: ratio of transistors to model | 0.955, 0.977 | at least 0.5 | transistor run and model run, CI run | schematic and model |
| model against transistors on that step, worst cycle, tt, ff | 3.03, 2.77 % | at most 20 | same runs | schematic and model |
| logic bench: failed checks, cases | 0, 9 | 0, at least 6 | logic bench, CI run | model with the RTL through d_cosim |
| outputs unknown after reset in Icarus | 0 | 0 | reset bench, CI run | RTL |
| planted fault logic_window_difference (running count cleared every window) | caught by logic_failures | | faults check, CI run | model with the RTL |

The loop bench at ss stops in its pump fit: refbuf's first stage meets a time step too small between edges
at the 50 ps longest step of that run. The same deck finishes at a 10 ps step, but the whole loop bench at
ss would add about 45 CPU minutes to CI, past its 240, so the six loop rows stay open at ss. The random
jitter is an estimate from small-signal noise and the ring's impulse sensitivity, since ngspice's devices
are silent in transient. The plots in doc/figures are drawn from the CI run's loop bench at tt (`make plots`:
tuning curve, settling run, VCTRL of the ten transistor cycles with and without the step), from the noise
budget at tt on the band, VCTRL, Kvco and pump of the CI run's blocks bench (phase noise by source, an
estimate, `python3 -m banspread.noise --plot`), and from the logic bench's cold start at nominal model
parameters (lock from reset, model). Rows not met or not
built yet are listed, with their reasons, in `signoff/pending`. CI prints that list.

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
`signoff run signoff/banspread.toml` whole. The last clean-clone run (commit d7c7e32, an empty HOME, 8
cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 36 minutes of wall time and 220 CPU
minutes summed over every process (user 13,030 s, system 187 s). Signoff took 35 minutes of it. CPU
minutes a bench a corner, as each bench printed them with the three corners side by side:

| bench | tt | ss | ff |
| --- | --- | --- | --- |
| phases | 29.3 | 26.7 | 31.8 |
| loop | 39.0 | stops in its pump fit | 45.7 |
| blocks | 11.4 | 10.8 | 12.8 |
| logic, reset | about 2.6 and 0.1, no corner | | |

The planted logic fault reran the logic bench in 135 s. A failed bench prints no total, so the loop bench's
minutes at ss are only in the whole run's sum. On 2 cores the same work would take about 110 minutes of
wall time, within CI's 120 but close to it.

Other targets: `make phases-tt` runs the phases bench at tt, `make loop-full` runs the whole loop on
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
(`CROSSINGS="ss_hot tt_low_rc"` picks some) and writes every figure with its status to doc/crossings.rst.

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
