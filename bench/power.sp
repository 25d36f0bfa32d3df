dda supply power, open range pin and segment a tail gate in both ranges
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}

* range pin open to 150 ns, then driven high, then low from 300 ns
* the released driver sits low, so only the pull-up can hold an open pin high
vrelease release 0 pwl(0 0 150n 0 151n 1)
vlevel level 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0)
xrange level release range board_range_released

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.csparam supply_v={vdd}

.control
save vsupply#branch v(range) v(xdut.xcore.vbn_a1) v(xdut.xcore.vbn_a2) v(xdut.xcore.vbn_a3) v(xdut.xcore.vbn_a4)
+ v(xdut.xcore.vbn_b1) v(xdut.xcore.vbn_b4)
tran 1n 450n
let supply = -vsupply#branch
meas tran supply_open avg supply from=100n to=150n
meas tran supply_hi avg supply from=250n to=300n
meas tran range_open avg v(range) from=100n to=150n
meas tran range_low avg v(range) from=400n to=450n
meas tran vbn_a_hi avg v(xdut.xcore.vbn_a1) from=250n to=300n
meas tran vbn_b_open avg v(xdut.xcore.vbn_b1) from=100n to=150n
meas tran vbn_b_hi avg v(xdut.xcore.vbn_b1) from=250n to=300n
meas tran vbn_b_lo avg v(xdut.xcore.vbn_b4) from=400n to=450n

* segment a's tail gate of every tile, low range minus high range, the largest shift kept
let vbn_a_shift_mv = 0
let tile = 1
repeat 4
  meas tran tile_hi avg v(xdut.xcore.vbn_a$&tile) from=250n to=300n
  meas tran tile_lo avg v(xdut.xcore.vbn_a$&tile) from=400n to=450n
  let shift = 1000*(tile_lo - tile_hi)
  if abs(shift) > abs(vbn_a_shift_mv)
    let vbn_a_shift_mv = shift
  end
  let tile = tile + 1
end
let supply_mw = supply_hi*supply_v*1000
let supply_ma = supply_hi*1000
let open_pin_shift_pct = 100*(supply_open - supply_hi)/supply_hi
echo "supply_mw = $&supply_mw"
echo "supply_ma = $&supply_ma"
echo "range_open_v = $&range_open"
echo "open_pin_shift_pct = $&open_pin_shift_pct"
echo "range_low_v = $&range_low"
echo "vbn_a_hi_v = $&vbn_a_hi"
echo "vbn_a_shift_mv = $&vbn_a_shift_mv"
echo "vbn_b_open_v = $&vbn_b_open"
echo "vbn_b_hi_v = $&vbn_b_hi"
echo "vbn_b_lo_v = $&vbn_b_lo"
.endc
.end
