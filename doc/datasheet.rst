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

Registers
---------

The logic is an APB3 slave on REF with 32-bit registers at word addresses. Every transfer completes with
PREADY high, and PSLVERR is asserted for an unmapped address and for a write to a read-only register. The
counts are FB cycles normalised to 512 reference cycles, and the calibration target carries four fractional
bits, so its unit is one oscillator cycle.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - bits
     - field
     - reset
   * - 0x00
     - CTRL
     - RW
     - 0
     - ENABLE: runs the sequencer; when cleared, the bias is powered down and the loop opened
     - 1
   * -
     -
     -
     - 1
     - RECAL_ENABLE: recalibrates on loss of lock
     - 1
   * -
     -
     -
     - 2
     - SPREAD_ENABLE: runs the triangle while locked
     - 0
   * -
     -
     - W
     - 3
     - START: writing 1 starts a calibration, reads 0
     - 0
   * - 0x04
     - OVERRIDE
     - RW
     - 5:0, 6
     - BAND value and its override enable
     - 0
   * -
     -
     -
     - 11:8, 12
     - TRIM value and its override enable
     - 0
   * -
     -
     -
     - 20:16, 21
     - SEL value and its override enable
     - 0
   * - 0x08
     - SPREAD_DEPTH
     - RW
     - 24:0
     - offset at the bottom of the triangle, in phase steps per reference cycle with 24 fractional bits
     - 28185723 (1.68)
   * - 0x0C
     - SPREAD_PERIOD
     - RW
     - 15:0
     - reference cycles from top to bottom, and again from bottom to top
     - 4000
   * - 0x10
     - CAL_CONFIG
     - RW
     - 3:0
     - COARSE_LOG2: window of the first four band steps, 2 to the power given
     - 7
   * -
     -
     -
     - 7:4
     - FINE_LOG2: window of the last two band steps and of the trim count
     - 8
   * -
     -
     -
     - 31:16
     - BIAS_WAIT: reference cycles from power-up to the ring start
     - 250
   * - 0x14
     - CAL_TARGET
     - RW
     - 15:0
     - band search target, FB counts per 512 reference cycles with 4 fractional bits (3.99 GHz)
     - 8172
   * - 0x18
     - STATUS
     - R
     - 3:0
     - STATE, the sequencer state
     - 0
   * -
     -
     -
     - 4
     - LOCKED
     - 0
   * -
     -
     -
     - 10:8
     - CAL_STATUS, the calibration status code
     - 0
   * -
     -
     -
     - 21:16
     - BAND chosen by the last calibration
     - 0
   * -
     -
     -
     - 27:24
     - TRIM chosen by the last calibration
     - 0
   * - 0x1C
     - COUNTS
     - R
     - 15:0
     - BAND_COUNT, the last count of the chosen band
     - 0
   * -
     -
     -
     - 31:16
     - CAL_COUNT, the count with CAL on
     - 0

Window exponents outside 4 to 9 act as the nearest end of that range. A depth or period written while the
spread runs takes effect when the triangle next leaves its top.

.. list-table::
   :header-rows: 1

   * - STATE
     - name
     - PD
     - HOLD
     - PRESET
     - EN
     - RSTB
   * - 0
     - RESET
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 1
     - BIAS
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 2
     - RING_START
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 3
     - PREPARE
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 4
     - SEARCH
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 5
     - TRIM
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 6
     - CLOSE
     - 0
     - 0
     - 0
     - 1
     - 1
   * - 7
     - LOCKING
     - 0
     - 0
     - 0
     - 1
     - 1
   * - 8
     - LOCKED
     - 0
     - 0
     - 0
     - 1
     - 1
   * - 9
     - FAILED
     - 0
     - 0
     - 1
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - CAL_STATUS
     - meaning
   * - 0
     - no calibration run since reset
   * - 1
     - calibration running
   * - 2
     - calibrated
   * - 3
     - no band brackets the target, BAND left at the nearest end
   * - 4
     - FB does not toggle
   * - 5
     - counted step outside the trim range, TRIM clamped
   * - 6
     - no lock within 4096 reference cycles of closing the loop
