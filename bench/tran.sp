dda transient gain of a 1 ghz tone, high range
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* -20 dBm available from a 100 ohm differential source: 89.4 mV peak EMF, split between the sides
vsource_p srcp 0 dc 0 sin(0 44.72m 1g)
vsource_n srcn 0 dc 0 sin(0 -44.72m 1g)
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
save v(outp) v(outn) v(srcp) v(srcn)
tran 5p 30n
write tran.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
