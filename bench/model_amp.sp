dda model: transistor ac run of the whole amplifier on the model's grid, both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* 1 V differential EMF behind 50 ohm a side, 50 ohm loads
vsource_p srcp 0 dc 0 ac 0.5
vsource_n srcn 0 dc 0 ac -0.5
rsource_p srcp sp 50
rsource_n srcn sn 50

xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.control
ac lin 59 0.1g 3g
write amp_hi.raw v(loadp) v(loadn) v(sp) v(sn)
alter vlevel dc = 0
ac lin 59 0.1g 3g
write amp_lo.raw v(loadp) v(loadn) v(sp) v(sn)
.endc
.end
