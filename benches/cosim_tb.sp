Phase select logic under d_cosim, spread off then on
.include ../build/corner/tt.inc
.include ../build/netlist/cells.spice
.include ../spice/select_cosim.sp

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* Ideal sources feed the pins through the same two-inverter buffers, so that every pin sees real edges.
vref ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrstb rstb_src 0 pwl(0 0 6.5n 0 6.52n {vdd})
vspread spread_src 0 pwl(0 0 34.5n 0 34.52n {vdd})
xref vdd vss ref_src ref select_buffer
xrstb vdd vss rstb_src rstb select_buffer
xspread vdd vss spread_src spread select_buffer

* DEVICE UNDER TEST
xdut vdd vss ref rstb spread sel4 sel3 sel2 sel1 sel0 select_cosim

* SELECT LOAD
xload4 vdd vss sel4 load4 select_buffer
xload3 vdd vss sel3 load3 select_buffer
xload2 vdd vss sel2 load2 select_buffer
xload1 vdd vss sel1 load1 select_buffer
xload0 vdd vss sel0 load0 select_buffer

* WIRE LOAD
cw_ref ref vss {cwire}
cw_rstb rstb vss {cwire}
cw_spread spread vss {cwire}
cw_sel4 sel4 vss {cwire}
cw_sel3 sel3 vss {cwire}
cw_sel2 sel2 vss {cwire}
cw_sel1 sel1 vss {cwire}
cw_sel0 sel0 vss {cwire}

* KLU is used because Sparse stops on a singular matrix at the ff operating point, and the 5 ps
* step is kept because 10 ps ends in a timestep too small at the SEL edges.
.option klu
.control
tran 5p 54n

* SEL at the middle of every reference cycle
* SEL can first move at the second REF edge after SPREAD rises (41 ns), so later samples count as spread on.
let threshold = vdd[0] / 2
let cycle = 2
let changes_off = 0
let moves_on = 0
let previous = -1
while cycle < 13
  let sample = cycle * 4n + 3n
  meas tran bit4 find v(sel4) at=$&sample
  meas tran bit3 find v(sel3) at=$&sample
  meas tran bit2 find v(sel2) at=$&sample
  meas tran bit1 find v(sel1) at=$&sample
  meas tran bit0 find v(sel0) at=$&sample
  let code = 16 * (bit4 gt threshold) + 8 * (bit3 gt threshold) + 4 * (bit2 gt threshold) + 2 * (bit1 gt threshold) + (bit0 gt threshold)
  echo "cycle $&cycle sel = $&code"
  if previous ge 0
    if code ne previous
      if sample lt 40n
        let changes_off = changes_off + 1
      else
        let moves_on = moves_on + 1
      end
    end
  end
  let previous = code
  let cycle = cycle + 1
end
echo "sel_changes = $&changes_off"
echo "sel_moves_spread_on = $&moves_on"

* SEL EDGE
let low = 0.2 * vdd[0]
let high = 0.8 * vdd[0]
meas tran sel4_rise trig v(sel4) val=$&low rise=1 targ v(sel4) val=$&high rise=1
.endc
.end
