dda range pin driven while vdd is unpowered, high range
.include spice/dda.spice
.include bench/board.spice

* an unpowered supply is left open, with rail_ohm to ground for its regulator's leakage and
* rail_f of board decoupling. the range drive rises to level_v over 1 us and holds, and the
* figures are the averages of the last 10 us of 40
.param level_v=1.8 rail_ohm=1meg rail_f=1n

vlevel level 0 pwl(0 0 1u {level_v})
xrange level range board_range
rrail vdd 0 {rail_ohm}
crail vdd 0 {rail_f}

* sense source at the range pin itself, so the pad capacitance is not counted
vsense_range range range_pin 0

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range_pin enable vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.control
save v(vdd) v(range_pin) vsense_range#branch
tran 10n 40u 0 10n
meas tran vdd_avg avg v(vdd) from=30u to=40u
meas tran pin_avg avg vsense_range#branch from=30u to=40u
meas tran pin_v_avg avg v(range_pin) from=30u to=40u
let vdd_v = vdd_avg
let pin_ua = 1e6*pin_avg
let pin_v = pin_v_avg
echo "vdd_v = $&vdd_v"
echo "pin_ua = $&pin_ua"
echo "pin_v = $&pin_v"
.endc
.end
