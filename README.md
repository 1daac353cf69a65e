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
run of `.ci/run` recorded below (commit f19913b); its benches ran inside `signoff run` at tt (0.7 V, 25 C),
ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %).

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD, tt, ss, ff | 0.014, 0.0074, 0.066 LSB | at most 0.15 | phases bench, CI run | schematic |
| narrowest CKMUX pulse, ring walk over every step from -3 to +2, tt, ss, ff | 94.1, 108.0, 87.8 ps | at least 60 | phases bench, CI run | schematic |
| mux and divider from 4 GHz phase sources, all 32 codes with RSTB high: narrowest pulse, miscounts, tt | 92.8 ps, 0 | | phases bench, CI run | schematic |
| lowest and highest band frequency over the control window, tt, ss, ff | 2.64 to 5.43, 2.14 to 3.94, 3.15 to 6.96 GHz | at most 3.6, at least 4.4 | blocks bench, CI run | schematic (DC currents and ring transients) |
| smallest overlap of adjacent bands, tt, ss, ff | 92.0, 88.3, 92.6 % | at least 0 | blocks bench, CI run | schematic |
| spread headroom of the chosen band, tt (band 26), ss (63), ff (7) | 124.8, -8.3, 231.2 MHz | at least 0 | blocks bench, CI run | schematic |
| CAL step over 512 reference cycles, trim code, tt, ss, ff | 74, 34, 111 counts; T = 9, 15 (out of range), 0 | | blocks bench, CI run | schematic, trim rule computed in Python |
| loop unity-gain frequency, phase margin with sampling delay, closed-loop -3 dB, tt | 4.23 MHz, 64.2 deg, 6.14 MHz | 2.6 to 5.4 MHz, at least 55 deg | blocks bench, CI run | model |
| the same at ff | 3.52 MHz, 61.5 deg, 4.99 MHz | | blocks bench, CI run | model |
| Kvdd from 5 mV of 50 MHz ripple on bias, vtoi, DAC and ring, tt, ss, ff | 0.61, 0.90, 0.79 GHz/V | | blocks bench, CI run | schematic |
| added jitter for 5 mV of 50 MHz ripple, tt, ff (ss at the top of band 63) | 5.07, 6.33 (8.20) ps pp | at most 8 | blocks bench, CI run | model fed by the schematic Kvdd |
| random jitter, spread off, 100 kHz to 100 MHz, tt, ff | 17.8, 23.8 ps rms | at most 5 | blocks bench, CI run | estimate from .noise and the ISF |
| random jitter by source at tt: VRING current from the bias, DAC and vtoi; ring devices; pump and R1 | 13.4, 10.2, 4.9; 2.65; 0.36 ps | | blocks bench, CI run | estimate from .noise and the ISF |
| vtoi headroom for 4.4 GHz, tt, ss, ff | 196, 29, 302 mV | | blocks bench, CI run | schematic |
| band search and tuning at tt: code, VCTRL for 4 GHz, Kvco | 26, 0.362 V, 700 MHz/V | | loop bench, CI run | schematic |
| pump fit at tt: up and down current, reset overlap | 48.2 uA, 49.1 uA, 38.1 ps | | loop bench, CI run | schematic |
| settling run at tt: FB - REF at the start, peak-to-peak over the last 20 of 375 cycles | 54.1 ps, 0.0014 ps | at least 50, at most 5 | loop bench settling run, CI run | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| ten transistor cycles at tt: CKMUX cycles miscounted, SEL changes | 0, 0 | 0 | loop bench transistor run, CI run | schematic |
| ten transistor cycles at tt: reference spur, supply power in lock | -62.9 dBc, 0.64 mW | at most -35, at most 13 | same run | schematic |
| correction of a 20 ps REF step at tt: transistors, model, ratio | 5.13 ps, 4.99 ps, 1.03 | ratio at least 0.5 | transistor run and model run, CI run | schematic and model |
| model against transistors on that step, worst cycle, tt | 1.36 % | at most 20 | same runs | schematic and model |
| logic bench: failed checks, cases | 0, 9 | 0, at least 6 | logic bench, CI run | model with the RTL through d_cosim |
| lock from reset, cold start, nominal model parameters | 7.81 us (band 25, T = 5) | (stretch 10 us, not yet a row) | logic bench case cold_start, CI run | model with the RTL |
| spread case: peak deviation over two shortened triangles | 0.513 % | | logic bench case spread, CI run | model with the RTL |
| outputs unknown after reset in Icarus | 0 | 0 | reset bench, CI run | RTL |
| planted fault logic_window_difference (running count cleared every window) | caught by logic_failures | | faults check, CI run | model with the RTL |
| devices in the loop, in the phase mux | 1,016, 328 | | count of the netlists | schematic |

The loop bench at ss stops in its tuning fit (band 63 reaches 3.835 to 3.935 GHz over VCTRL 0.2 to 0.5 V,
so there is no 4 GHz lock point), and at ff the whole transistor loop finds no operating point for its open
run, though the band search, tuning and pump fit run there. The blocks bench at ss prints its loop figures
at the top of the control window only, since no band reaches 4.0 GHz. The random-jitter estimate misses by
more than three times, mostly through current noise on VRING. The plots in doc/figures are drawn from the
CI run's loop bench at tt (`make plots`: tuning curve, settling run, VCTRL of the ten transistor cycles with
and without the step), from the blocks bench's noise budget at tt (phase noise by source, an estimate) and
from the logic bench's cold start (lock from reset, model). Rows not met or not built yet are listed, with
their reasons, in `signoff/pending`. CI prints that list.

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
`signoff run signoff/banspread.toml` whole. The last clean-clone run (commit f19913b, an empty HOME, 8
cores, nothing else running) ended SIGNOFF OPEN with exit 0 in 42 minutes of wall time and 226 CPU
minutes summed over every process (user 13,434 s, system 114 s). Signoff took 40 minutes of it. CPU
minutes a bench a corner, as each bench printed them:

| bench | tt | ss | ff |
| --- | --- | --- | --- |
| phases | 33.9 | 32.3 | 35.1 |
| loop | 62.3 (settling run 19.5, closed and step runs 13.9 and 13.3) | stops after its tuning fit | stops at the open run's operating point |
| blocks | 9.7 | 5.9 | 9.9 |
| logic, reset | about 5.5 and 0.1, no corner | | |

The planted logic fault reran the logic bench in 340 s. A failed bench prints no total, so the loop bench's
minutes at ss and ff are only in the whole run's sum. On 2 cores the same work would take about two hours of
wall time, which is at the edge of CI's 120 minutes.

Other targets: `make phases-tt` runs the phases bench at tt, `make loop-full` runs the whole loop on
transistors from a 50 ps phase error (long, recorded in the note "Full transistor lock at tt" in doc), `make plots` redraws the figures in
doc/figures from the last loop run at tt (matplotlib). The other benches of the sign-off run by hand as
`python3 -m banspread.blocks --corner tt` (blocks, the model fit and the noise budget),
`python3 -m banspread.logic` (the RTL around the behavioural loop, every case or the cases named) and
`python3 -m banspread.reset` (the logic in Icarus from reset). A block bench runs with
`python3 -m banspread.run benches/NAME_tb.sp --corner tt`. The phase-noise plot is drawn by
`python3 -m banspread.noise` with `--plot`, and the lock from reset by `python3 -m banspread.logic cold_start --plot FILE`.

## Layout of the project

| folder | contents |
| --- | --- |
| xschem | leaf cells (bias, vtoi, band_dac, ring, tapbuf, outbuf, phase_mux, div16, pfd, cpump, lfilter, refbuf) and the project's device symbols |
| spice | hand-written upper levels (oscillator, clockgen, detector, pll), the behavioural blocks and the d_cosim wrapper |
| models | the Verilog-A oscillator of the behavioural model, with band, calibration and mux-phase inputs |
| rtl | the logic on REF (registers, sequencer, band search, gain trim, lock detect, FB counter, triangle, MASH 1-1 and select) under banspread_logic, the d_cosim wrappers, and Icarus testbenches in rtl/tb |
| benches | block benches (plain ngspice decks) and the select walk used by the phases bench |
| banspread | bench scripts (phases, loop, blocks, logic, reset), measurements, the noise budget, the behavioural model runners and plots |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes and failure notes |
| tests | pytest tests; tests/cases holds inputs written here (the logic bench's cases among them) and tests/faults the planted faults |
