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

First cut, every analog block on transistors, typical corner (tt, 0.7 V, 25 C). Each figure names the
run that made it and whether it comes from the schematic, the model or an estimate. Nothing is drawn, so
nothing is extracted. "Loop bench, tt" is `make loop-tt` (`python3 -m banspread.bench loop --corner tt`)
and "phases bench, tt" is `make phases-tt`, both run on the committed design.

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD, tt and ss | 0.014 and 0.005 LSB | at most 0.15 | phases bench, CI run | schematic |
| phase-law error before HOLD, starts in modes 8 and 14, tt | 10.4 and 10.3 LSB | (shows the wrong mode) | phases bench, CI run | schematic |
| narrowest CKMUX pulse, steps -3 to +2 and every code, tt and ss | 93.6 and 108.2 ps | at least 60 | phases bench, CI run | schematic |
| CKMUX cycles miscounted over the walk, codes held a whole FB period | 0, 32 | | phases bench, CI run, tt | schematic |
| band frequency at VMID for codes 0, 16, 32, 48, 63, tt | 2.910, 3.597, 4.210, 4.765, 5.242 GHz | | loop bench, CI run | schematic |
| band 63 over VCTRL 0.2 to 0.5 V, ss | 3.835 to 3.936 GHz | (no 4 GHz lock point) | loop bench, CI run | schematic |
| tuning fit at code 26: VCTRL for 4 GHz, Kvco | 0.362 V, 700 MHz/V | | loop bench, CI run, tt | schematic |
| CKMUX frequency at that VCTRL, pump off, against 4 GHz | +430 ppm | | loop bench open run, CI run, tt | schematic |
| pump fit: up and down current, reset overlap | 48.3 uA, 49.1 uA, 37.1 ps | | loop bench, CI run, tt | schematic |
| settling run: FB - REF at the start, peak-to-peak over the last 20 of 375 cycles | 54.1 ps, 0.0015 ps | at least 50, at most 5 | loop bench settling run, CI run, tt | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| settling run: static FB - REF after 1.5 us | -9.56 ps | | same run | as above |
| ten transistor cycles: CKMUX cycles miscounted, SEL changes | 0, 0 | 0 | loop bench transistor run, CI run, tt | schematic |
| ten transistor cycles: reference spur | -68.7 dBc | at most -35 | same run | schematic |
| ten transistor cycles: supply power in lock | 0.64 mW | at most 13 | same run | schematic |
| correction of a 20 ps REF step over the cycles after it: transistors, model, ratio | 4.98 ps, 4.99 ps, 0.998 | ratio at least 0.5 | transistor run and model run, CI run, tt | schematic and model |
| model against transistors on that step, worst cycle | 0.93 % | at most 20 | same runs | schematic and model |
| devices in the loop, in the phase mux | 1,016, 328 | | count of the netlists | schematic |
| phase mux alone: narrowest pulse at tt, ss, ff | 92.1, 103.9, 92.7 ps | | benches/mux_tb.sp | schematic |
| loop unity-gain frequency, phase margin (nominal values) | 3.79 MHz, 64.5 deg with sampling delay | | python3 -m banspread.model linear | model |

The CI run is a clean-clone run of `.ci/run` of this design, recorded below. The plots in doc/figures
(tuning curve, settling run, VCTRL of the ten transistor cycles with and without the step) are drawn from
that run's loop bench at tt by `make plots`.

At ss the first-cut bands stop near 3.94 GHz, so the loop bench finds no 4 GHz lock point there, and at ff
the band-search runs find no operating point (Newton reaches NaN), so neither bench runs there. Rows not
met or not built yet are listed, with their reasons, in `signoff/pending`. CI prints that list.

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
`signoff run signoff/banspread.toml` whole. The last clean-clone run with an empty HOME, on 8 cores and
with a 60 ns full-loop run beside it for its first 25 minutes, took 41 minutes of wall time and 240 CPU
minutes summed over every process (phases bench 60 CPU minutes at tt and 55 at ss, loop bench 81 at tt),
which is at the 240-minute limit, not under it. Most of the rest went to the benches at ff, whose other
band-search runs went on for up to 16 minutes after the first one had failed. A failed run now ends the
rest of its batch: run alone afterwards, the loop and phases benches at ff took 14.7 and 14.9 CPU minutes.
The whole of CI has not been run again since that change, so its new total is not measured. Each bench
prints its own CPU minutes as `cpu_minutes`.

Other targets: `make phases-tt` runs the phases bench at tt, `make loop-full` runs the whole loop on
transistors from a 50 ps phase error (long, recorded in the note "Full transistor lock at tt" in doc), `make plots` redraws the figures in
doc/figures from the last loop run at tt (matplotlib). A block bench runs with
`python3 -m banspread.run benches/NAME_tb.sp --corner tt`.

## Layout of the project

| folder | contents |
| --- | --- |
| xschem | leaf cells (bias, vtoi, band_dac, ring, tapbuf, outbuf, phase_mux, div16, pfd, cpump, lfilter, refbuf) and the project's device symbols |
| spice | hand-written upper levels (oscillator, clockgen, detector, pll), the behavioural blocks and the d_cosim wrapper |
| models | the Verilog-A oscillator of the behavioural model |
| rtl | MASH 1-1 modulator and select accumulator, with their Icarus benches in rtl/tb |
| benches | block benches (plain ngspice decks) and the select walk used by the phases bench |
| banspread | bench scripts, measurements, the behavioural model runner and plots |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes and failure notes |
| tests | pytest tests; tests/cases holds inputs written here |
