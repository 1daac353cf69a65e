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

RESULTS_TABLE

At ss the first-cut bands stop near 3.92 GHz, so the loop bench finds no 4 GHz lock point there, and at ff
ngspice finds no operating point for the open loop. Rows not met or not built yet are listed, with their
reasons, in `signoff/pending`. CI prints that list.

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
`signoff run signoff/banspread.toml` whole. CI_TIME

Other targets: `make phases-tt` runs the phases bench at tt, `make loop-full` runs the whole loop on
transistors from a 50 ps phase error (long, see doc/full_loop.rst), `make plots` redraws the figures in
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
