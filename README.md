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
nothing is extracted.

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| phase-law error, worst of 4 starts after HOLD | 0.017 LSB | at most 0.15 | phases bench, tt | schematic |
| phase-law error before HOLD, starts in modes 8 and 14 | 10.5 and 10.3 LSB | (shows the wrong mode) | phases bench, tt | schematic |
| narrowest CKMUX pulse, steps -3 to +2 and every code | 93.4 ps | at least 60 | phases bench, tt | schematic |
| CKMUX cycles miscounted over the walk | 0 | | phases bench, tt | schematic |
| CKMUX phase less the selected step, spread over the walk | 0.062 LSB | | phases bench, tt | schematic |
| settling run: FB - REF at the start, peak-to-peak over the last 20 of 375 cycles | 54.1 ps, 0.001 ps | at least 50, at most 5 | loop bench settling run, tt, `make loop-tt` from a clean clone | transistor detector, pump, filter, bias; fitted behavioural oscillator |
| settling run: static FB - REF after 1.5 us | -9.6 ps | | same run | as above |
| tuning fit at the band nearest 3.99 GHz: VCTRL for 4 GHz, Kvco | 0.413 V, 720 MHz/V | | loop bench tuning run, tt | schematic |
| pump fit: up and down current, reset overlap | 49.1 uA, 49.6 uA, 36.9 ps | | loop bench pump run, tt | schematic |
| ten transistor cycles: count, correction, spur, power, model agreement | not yet measured | see signoff/pending | loop bench transistor run, tt | schematic |
| band at 0.35 V nearest 4 GHz, Kvco, band step | code 26, 3.996 GHz, 734 MHz/V, 37.8 MHz | | benches/tuning_tb.sp, tt | schematic |
| pump window (up and down within 10 %), T = 5 | 0.02 to 0.615 V | | benches/cpump_tb.sp, tt | schematic |
| pfd reset overlap | 36.5 ps | 30 to 50 | benches/pfd_tb.sp, tt | schematic |
| divider ratio for k = -3 to +2 | 16 + k/21 within 0.005 LSB | | benches/divider_tb.sp, tt | schematic |
| ring at 4 GHz: current, VRING | 305 uA, 0.356 V | | benches/ring_tb.sp, tt | schematic |
| loop unity-gain frequency, phase margin (nominal values) | 3.79 MHz, 64.5 deg with sampling delay | | python3 -m banspread.model linear | model |

At ss the first-cut bands stop near 3.92 GHz, so the loop bench finds no 4 GHz lock point there, and at ff
ngspice finds no operating point for the open loop; both stand in `signoff/pending`. The phases bench at ss
gives 0.036 LSB and 104 ps.

The ten transistor reference cycles do not yet give figures: in the recorded run the open-loop and closed
runs each found their own operating point of the divider, whose TSPC nodes have no unique DC solution, so
the closed runs started out of lock. The runs now share one starting state; that change has not yet run
whole. Rows not met or not built yet are listed, with their reasons, in `signoff/pending`. CI prints that
list.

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

`bash .ci/run` does both and then runs `signoff run signoff/banspread.toml` whole. A whole run took 52 minutes on the 8 cores here, with other simulations sharing the machine, which is over the 45 minute aim; most of it is the loop bench's ten transistor cycles and the mux walk of the phases bench.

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
