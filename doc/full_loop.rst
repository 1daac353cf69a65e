Full transistor lock at tt
==========================

``make loop-full`` runs the whole loop on transistors at tt, with the SEL path from the RTL through d_cosim.
It makes the band search, the tuning fit and the pump fit of the loop bench, starts from the operating point
with VCTRL at the fitted lock voltage, and places a periodic reference 50 ps early against the first FB edge
of an open run. Its default length is 1.5 us (``FULL_NS``), the settling run's length.

Recorded run
------------

We ran it once, in the background, as ``make loop-full FULL_NS=60`` on the schematic with the 328-device
phase mux, beside a CI run on the same machine.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - time simulated
     - 62.8 ns (16 reference cycles)
   * - CPU time of the whole target (band search, tuning and pump fits, open run, full run)
     - 48 minutes
   * - wall time of the full run alone, with a CI run beside it
     - 43.5 minutes
   * - FB - REF at the first reference edge
     - 49.5 ps
   * - FB - REF after 2, 4, 6, 8, 10, 12, 14 and 15 cycles
     - 53.5, 59.8, 57.1, 49.9, 41.6, 33.4, 25.9, 22.6 ps
   * - peak-to-peak over the 16 cycles
     - 37.3 ps

The error first grows for four cycles, while the pump charges C1 through R1, then falls by about 3.5 ps a
cycle. After 60 ns it has not settled, which the slow closed-loop pole of the 0.8 MHz zero predicts. At this
rate 1.5 us would take about 16 hours of one core. The settling figures of the sign-off come from the
two-run form of the loop bench.

An earlier run of 100 ns on the 764-device mux started from node voltages with uic and placed the reference
after the first FB period. It started about half a reference period off (-1875 ps) and took 56 CPU minutes.
The uic start moved the bias filter, which is why the loop benches no longer start any run with uic.
