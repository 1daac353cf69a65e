Full transistor lock at tt
==========================

``make loop-full`` runs the whole loop on transistors at tt, with the SEL path from the RTL through d_cosim,
from the band search, the tuning fit and an open-loop run that places the reference. Its default length is
1.5 us (``FULL_NS``), the settling run's length.

Recorded run
------------

We ran it once, in the background, as ``make loop-full FULL_NS=100`` on the first-cut schematic, beside
other runs on the same machine.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - time simulated
     - 100 ns (25 reference cycles)
   * - ngspice CPU time, one core
     - 56 minutes
   * - FB - REF at the first reference edge
     - -1875 ps
   * - FB - REF after 3, 6, 9, 12, 15, 18, 21, 24 cycles
     - -1367, -808, -339, 20, 281, 463, 583, 656 ps
   * - peak-to-peak over the last 20 cycles
     - 1643 ps

The run did not start 50 ps off as meant. The reference was placed one open-loop FB period after the
first FB edge that followed the ring's start, and that first period is longer while VRING settles, so the
loop started about half a reference period off and was still pulling in after 100 ns. It did not settle,
and 1.5 us at this rate would take about 14 hours of one core. The settling figures of the sign-off come
from the two-run form of the loop bench instead.
