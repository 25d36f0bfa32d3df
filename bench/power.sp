dda supply power and segment a tail current in both ranges
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
* range high to 200 ns, then low
vlevel level 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xrange level range board_range

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
xdut inp inn outp outn range vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.csparam supply_v={vdd}

.control
save vsupply#branch @m.xdut.xcore.xcell1.xtail_am.msky130_fd_pr__nfet_01v8[id]
tran 1n 400n
let supply = -vsupply#branch
let tail = @m.xdut.xcore.xcell1.xtail_am.msky130_fd_pr__nfet_01v8[id]
meas tran supply_hi avg supply from=150n to=200n
meas tran tail_hi avg tail from=150n to=200n
meas tran tail_lo avg tail from=350n to=400n
let supply_mw = supply_hi*supply_v*1000
let supply_ma = supply_hi*1000
let tail_a_hi_ma = tail_hi*1000
let tail_a_lo_ma = tail_lo*1000
let tail_a_shift_pct = 100*(tail_lo-tail_hi)/tail_hi
echo "supply_mw = $&supply_mw"
echo "supply_ma = $&supply_ma"
echo "tail_a_hi_ma = $&tail_a_hi_ma"
echo "tail_a_lo_ma = $&tail_a_lo_ma"
echo "tail_a_shift_pct = $&tail_a_shift_pct"
.endc
.end
