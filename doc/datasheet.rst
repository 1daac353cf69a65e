banspread datasheet
===================

banspread multiplies a 250 MHz reference by 16 to 4.0 GHz. The oscillator is a phase-coupled ring of
seven three-inverter chains whose 21 taps, one T/21 (11.9 ps) apart, feed a glitch-free 21:1 mux ahead
of the divide-by-16. Moving the mux select by k during a count makes that count 16 + k/21, so a MASH 1-1
modulator on the select spreads the clock down by 0.5 % while the divider stays fixed. This first cut has
every analog block on transistors and the select path in RTL; the start-up and calibration logic and the
triangle come next.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - R and C scale
     - wire load on each local net
   * - tt
     - tt
     - 0.70
     - 25
     - 1.0
     - 0.15 fF
   * - ss
     - ss
     - 0.665
     - 125
     - 1.2
     - 0.15 fF
   * - ff
     - ff
     - 0.735
     - -40
     - 0.8
     - 0.15 fF

Ports of the analog core
------------------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 0.7 V +-5 %
   * - REFIN
     - in
     - 250 MHz reference, squared by refbuf
   * - PD
     - in
     - powers the bias down when high
   * - PRESET
     - in
     - holds VCTRL at VMID while the loop is open
   * - EN
     - in
     - enables the charge pump
   * - HOLD
     - in
     - holds the ring at its mode-11 levels; the ring starts when HOLD falls
   * - B[5:0], CAL
     - in
     - band code and the 16-unit calibration cell
   * - T[3:0]
     - in
     - pump current, (10 + T) x 3.3 uA
   * - SEL[4:0]
     - in
     - phase select, retimed at STROBE; codes 21 to 31 select tap 0
   * - RSTB
     - in
     - clears the select register (active low)
   * - CLKOUT
     - out
     - tap 0 through outbuf, 20 fF load
   * - FB, STROBE
     - out
     - divided clock to the pfd and the logic, and the mid-count strobe
   * - REF
     - out
     - squared reference for the logic

Loop
----

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - reference, N
     - 250 MHz, 16 (16 - 3/21 to 16 + 2/21 with the select moving)
   * - filter
     - R1 = 10 kOhm, C1 = 20 pF, C2 = 0.84 pF
   * - pump
     - (10 + T) x 3.3 uA, T = 5 nominal
   * - oscillator gain
     - aimed at 800 MHz/V at the band nearest 3.99 GHz

Measured figures
----------------

The measured figures, each with the run that made it and whether it is schematic, model or estimate, are
kept once, in the results table of the README. Rows not met or not built yet are in ``signoff/pending``.
