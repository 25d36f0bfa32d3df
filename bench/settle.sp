dda gain settling after range-pin edges during a 1 ghz tone
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
* range low at 30 ns, high again at 100 ns, 1 ns edges
vlevel level 0 pwl(0 {vdd} 30n {vdd} 31n 0 100n 0 101n {vdd})
xrange level range board_range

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
echo "t_fall = 30e-9" > settle_edges.txt
echo "t_rise = 100e-9" >> settle_edges.txt
save v(outp) v(outn)
tran 5p 170n
write settle.raw v(outp) v(outn)
.endc
.end
