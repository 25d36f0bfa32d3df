dda mixed-mode s-parameters, both ranges
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* ports 1 and 2 drive inp and inn, 3 and 4 are the output loads; each port is its own 50 ohm
vport1 srcp 0 dc 0 ac 1 portnum 1 z0 50
vport2 srcn 0 dc 0 ac 1 portnum 2 z0 50
vport3 loadp 0 dc 0 ac 1 portnum 3 z0 50
vport4 loadn 0 dc 0 ac 1 portnum 4 z0 50

xin srcp srcn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out

.control
* 10 MHz steps, so that 0.1, 0.5, 1, 2.5, 3 and 10 GHz are grid points
sp lin 1000 10meg 10g
write sp_hi.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

alter vlevel dc = 0
sp lin 1000 10meg 10g
write sp_lo.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
