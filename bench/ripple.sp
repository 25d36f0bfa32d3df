dda supply ripple on vdd and the chokes under a 1 ghz tone, high range
.include spice/dda.spice
.include bench/board.spice

.param ripple_mhz=100 ripple_mv=10
.param settle_ns=300 window_ns=200 step_ps=2
.csparam ripple_hz={ripple_mhz*1e6}
.csparam window={window_ns*1e-9}
.csparam tstop={(settle_ns + window_ns)*1e-9}
.csparam step={step_ps*1e-12}

* the ripple starts at its crest, so the operating point sits on it and the onset has no step in
* value or slope
vsupply vdd 0 dc {vdd} sin({vdd} {ripple_mv*1e-3} {ripple_mhz*1e6} 0 0 90)
vlevel level 0 {vdd}
xrange level range board_range

* -20 dBm available from a 100 ohm differential source, as in the transient bench
vsource_p srcp 0 dc 0 sin(0 44.72m 1g)
vsource_n srcn 0 dc 0 sin(0 -44.72m 1g)
rsource_p srcp sp 50
rsource_n srcn sn 50

* sense sources at the amplifier's own pins
vsense_vdd vdd vdd_pin 0
vsense_outp outp_board outp 0
vsense_outn outn_board outn 0

xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd_pin enable board_range
xdut inp inn outp outn range enable vdd_pin 0 dda
xout outp_board outn_board loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.control
echo "ripple_hz = $&ripple_hz" > ripple_hz.txt
echo "window_s = $&window" > ripple_window.txt
save v(outp) v(outn) v(vdd) vsense_vdd#branch vsense_outp#branch vsense_outn#branch
+ v(xdut.xcore.vbn_a1) v(xdut.xcore.vbn_a2) v(xdut.xcore.vbn_a3) v(xdut.xcore.vbn_a4)
+ v(xdut.xcore.vbn_b1) v(xdut.xcore.vbn_b2) v(xdut.xcore.vbn_b3) v(xdut.xcore.vbn_b4)
tran $&step $&tstop 0 $&step

* plain names, which the post script reads
let out = v(outp) - v(outn)
let supply = v(vdd)
let pins = vsense_vdd#branch + vsense_outp#branch + vsense_outn#branch
let vbn_a1 = v(xdut.xcore.vbn_a1)
let vbn_a2 = v(xdut.xcore.vbn_a2)
let vbn_a3 = v(xdut.xcore.vbn_a3)
let vbn_a4 = v(xdut.xcore.vbn_a4)
let vbn_b1 = v(xdut.xcore.vbn_b1)
let vbn_b2 = v(xdut.xcore.vbn_b2)
let vbn_b3 = v(xdut.xcore.vbn_b3)
let vbn_b4 = v(xdut.xcore.vbn_b4)
settype voltage out
settype current pins
write ripple.raw out supply pins vbn_a1 vbn_a2 vbn_a3 vbn_a4 vbn_b1 vbn_b2 vbn_b3 vbn_b4
.endc
.end
