dda high-range s-parameters on an extracted core, for the resistance record
* run from a folder that python -m measure.rc_record setup writes, with rgate.spice beside it.
* rgate.spice comes after spice/dda.spice, because ngspice keeps the last value of a parameter
.include corner.spice
.include core.spice
.include spice/dda.spice
.include rgate.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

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
* 50 MHz steps over the band only, which holds 0.1, 1 and 3 GHz; a point on the resistance
* extraction takes seconds
sp lin 59 0.1g 3g
write sp_hi.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
let rgate_ohm = @r.xdut.rgate1p[resistance]
echo rgate_ohm = $&rgate_ohm
.endc
.end
