banspread datasheet
===================

banspread multiplies a 250 MHz reference by 16 to 4.0 GHz. The oscillator is a phase-coupled ring of
seven three-inverter chains whose 21 taps, one T/21 (11.9 ps) apart, feed a glitch-free 21:1 mux ahead
of the divide-by-16. Moving the mux select by k during a count makes that count 16 + k/21, so a MASH 1-1
modulator on the select spreads the clock down by 0.5 % while the divider stays fixed. Every analog block
is on transistors. Logic on REF starts the loop, searches the band, trims the pump, watches lock and runs
the triangle and the modulator.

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
     - -40
     - 1.2
     - 0.15 fF
   * - ff
     - ff
     - 0.735
     - 125
     - 0.8
     - 0.15 fF

The band plan must also hold where the ranges cross. The crossings bench runs seven of them with corner
headers of its own:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - R and C scale
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.2
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.8
   * - ff_hot_low_vdd
     - ff
     - 0.665
     - 125
     - 0.8
   * - ss_cold_low_rc
     - ss
     - 0.665
     - -40
     - 0.8
   * - ff_hot_high_rc
     - ff
     - 0.735
     - 125
     - 1.2
   * - tt_low_rc
     - tt
     - 0.70
     - 25
     - 0.8
   * - tt_high_rc
     - tt
     - 0.70
     - 25
     - 1.2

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
     - pump current, (9 + T) x 5 uA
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
     - (9 + T) x 5 uA, T chosen by the gain trim at start-up so that Icp Kvco stays near its 4 MHz value
   * - oscillator
     - coupled ring on VRING from vtoi, 64 bands from a 6-bit DAC on a floor of 16 units; every ring node
       is loaded by an NMOS gate (704 fins, 84 nm) in place of an ideal capacitor, about 38 fC a node
   * - band reference
     - IBDAC and IBVI from the sum of one slvt NMOS in weak inversion (each device of the reference a
       series stack of like segments, against mismatch), its gate at 0.77 of the Vsg of an rvt PMOS diode
       less a PTAT drop, and a PTAT share mirrored from the beta multiplier; the sum rises from -40 to
       125 C by about 28 % at ss, 22 % at tt and 16 % at ff, as the device-loaded ring needs at a fixed
       band (DC runs of the bias); VMID at half the supply for the preset
   * - pump and CAL references
     - IBCP and IBCAL mirror the beta multiplier's core current (2.42 and 2.44 times, 9.4 uA at tt), which
       rises about 1.7 times from -40 to 125 C as the Kvco of a held band falls; the CAL cell takes IBCAL
       through a reference of its own, so the counted step scales with the pump unit (DC runs of the bias)

Measured figures
----------------

The measured figures, each with the run that made it and whether it is schematic, model or estimate, are
kept once, in the results table of the README. Rows not met or not built yet are in ``signoff/pending``.

Two sets of figures in that table bear on how the part is used. With BAND and T held from calibration at one
end of -40 to 125 C and the loop at the other, at the corner's supply and with the supply moved from 0.735 V
cold to 0.665 V hot or back, at every T that the RTL's count can reach, the bandwidth lies between 3.17 and
3.96 MHz with at least 57.5 degrees of phase margin at tt, ss and ff, each held band's lock point, Kvco and lag
read from ring runs at the running condition (model on schematic runs of the blocks bench, clean-clone CI run
of commit f2a544b), but for one way. At ss, trimmed at -40 C and 0.735 V and run at 125 C and 0.665 V, the
held band reaches 4.0 GHz only at VCTRL 0.515 V, near the top of its window, and the loop gives 5.43 MHz with
52.7 degrees, against 2.6 to 5.4 MHz and at least 55. So the part need not be recalibrated as the die warms or
cools or the supply moves within its range, except that at ss a part calibrated cold at the highest supply
misses the bandwidth and phase-margin rows when it runs hot at the lowest; both stand in ``signoff/pending``. The crossings record
(commit ffbaea6, before vtoi's present tail and load, without the supply moves and with the held lock points
from the DC bands) gave 3.10 to 5.02 MHz with
at least 57.6 degrees at the seven crossings, and was not made again. Under the specification's mismatch
(ten delvtrand seeds on the bias, vtoi, DAC and pump, matching bench of the same CI run) the stacked band
reference holds the trim margin and the band drift of every seed, but the pump's up and down balance moves
some seeds' band plan outside its control window, and those matching rows stand in ``signoff/pending``.
The tuning curve, the transistor cycles and the settling run below come from the loop bench's tt folder of
the clean-clone CI run of commit 862f891, the phase noise from the CI run of commit a11635b, and the lock from
reset is the logic bench's cold start run by hand on the nominal model.

.. figure:: figures/tuning_curve.png

   Tuning of the band nearest 3.99 GHz at tt, three transistor runs of the loop bench and their fit
   (schematic).

.. figure:: figures/step_vctrl.png

   VCTRL over the ten transistor reference cycles at tt, with and without a 20 ps REF step (schematic).

.. figure:: figures/settling.png

   FB - REF over the loop bench's settling run at tt (transistor detector, pump, filter and bias, fitted
   behavioural oscillator).

.. figure:: figures/lock_from_reset.png

   Lock from reset with the logic RTL around the behavioural loop (logic bench, cold start, model).

.. figure:: figures/phase_noise.png

   Phase noise by source at tt on the band and lock point that the blocks bench chose (estimate from
   ``.noise`` and the ring's impulse sensitivity; ngspice's devices are silent in transient).

Start-up sequence
-----------------

All logic runs on REF. Only the FB counter runs on FB, as a Gray counter whose value crosses into the REF
domain through two flops. The first of them samples on the falling edge of REF, because in lock the FB and
REF rising edges coincide and a rising-edge sample would catch the Gray code as it changes.

From reset, with ENABLE at its reset value of 1, the sequencer runs without any register access:

- BIAS powers the bias up (PD falls) and waits BIAS_WAIT reference cycles with the ring held.
- RING_START keeps HOLD high for 8 cycles more, and the ring starts when HOLD falls.
- PREPARE holds RSTB low for 8 cycles, which clears the mux retime register. RSTB is also low throughout
  reset, and every recalibration passes through PREPARE.
- SEARCH runs a binary search of BAND with the loop open and VCTRL at VMID. The first four steps count FB
  over 128 reference cycles and the last two over 256. The search then compares the 256-cycle counts of the
  two bands either side of the target, counting one of them again if it was only counted coarsely, and
  ends on the nearer one.
- TRIM counts the same band once more with CAL on and takes the step from the band count of the search.
  T is round(K / step) - 9, clamped to 0 to 15, with K = 1201. A step outside 49.0 to 141.3 counts is
  flagged, because T cannot hold the product there. K's derivation is given beside it in the RTL.
- CLOSE releases PRESET and enables the pump, and LOCKING waits for four consecutive 64-cycle windows in
  which FB counts exactly 64.
- LOCKED keeps the running FB - REF count difference since lock, and flags loss of lock when it reaches
  2 in either direction.

Counting, with its settling, takes 1350 to 1620 reference cycles. In the logic's own Icarus testbench (``tb_banspread_logic``,
with a behavioural loop that locks 200 ns after closing) lock came 1949 cycles (7.8 us) after reset.

The select moves only while locked. With SPREAD_ENABLE set, the triangle starts from its top (offset 0),
runs SPREAD_PERIOD cycles down to SPREAD_DEPTH and as many back up, and stops only at its top, so turning
the spread on or off never steps the frequency. Loss of lock stops the triangle and holds SEL at once. On
loss of lock the sequencer recalibrates from PREPARE if RECAL_ENABLE is set, and otherwise waits for lock
again with the loop closed.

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

Calibration failures
--------------------

A failed calibration stops in FAILED with the loop open (PRESET high, EN low) and its code in CAL_STATUS,
until START is written or ENABLE is cleared. BAND stays at the code nearest the target. An end band within
one 256-cycle count of the target counts as bracketing it, since the count cannot tell it apart from one
that does.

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
     - no band brackets the target, BAND left at the nearer end
   * - 4
     - FB does not toggle
   * - 5
     - counted step outside the trim range, TRIM clamped
   * - 6
     - no lock within 4096 reference cycles of closing the loop

Registers
---------

The logic is an APB3 slave on REF with 32-bit registers at word addresses. Every transfer completes with
PREADY high, and PSLVERR is asserted for an unmapped address and for a write to a read-only register, which
then changes nothing. The counts are FB cycles normalised to 512 reference cycles. The calibration target
carries four more fractional bits, so its unit is one oscillator cycle and its reset value is
3.99/4.0 x 16 x 512.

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
     - ENABLE runs the sequencer, and clearing it powers the bias down and opens the loop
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

Overrides
---------

Each override takes effect when its enable is set. With the BAND override set, the search counts the given
band once, and with the TRIM override set the trim count is skipped. SEL never jumps: it walks to its target
by steps of -3 to +2, the steps that the mux is built for, and only while locked. An SEL override takes over
once a running triangle has reached its top. Codes 21 to 31 can be written and read back, and the select
then walks to phase 0, the input that the mux selects for those codes. When the override is cleared, the
select walks back to the modulator and the spread resumes.

Window exponents outside 4 to 9 act as the nearest end of that range. A depth or period written while the
spread runs takes effect when the triangle next leaves its top. A SPREAD_PERIOD of 0 keeps the spread off.
