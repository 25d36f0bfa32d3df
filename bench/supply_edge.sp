dda supply edge through the chokes, with the cells' device voltages, high range
.include spice/dda.spice
.include bench/board.spice

* the chokes ring within the first microsecond, while the bias starts only as vg charges the
* input DC blocks, tens of microseconds later. a long record with a coarse step covers that
* (after_us=60 step_ps=1000), and the breakpoints of the edge still hold the step down there
.param edge_ns=100 after_us=2 step_ps=50

* load_ohm a side, 50 as in the application circuit; a large value leaves the outputs unloaded
.param load_ohm=50
.csparam tstop={after_us*1e-6 + edge_ns*1e-9}
.csparam step={step_ps*1e-12}

vramp vdd 0 pwl(0 0 {edge_ns*1e-9} {vdd})
xrange vdd range board_range

* sense sources at the amplifier's own pins, as in the start-up bench
vsense_vdd vdd vdd_pin 0
vsense_outp outp_board outp 0
vsense_outn outn_board outn 0

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd_pin enable board_range
xdut inp inn outp outn range enable vdd_pin 0 dda
xout outp_board outn_board loadp loadn vdd board_out
rload_p loadp 0 {load_ohm}
rload_n loadn 0 {load_ohm}

.control
* cell nets by their extracted names, as in the compression bench
save v(outp) v(outn) v(xdut.xcore.vcas) vsense_vdd#branch vsense_outp#branch vsense_outn#branch
+ v(xdut.d1p) v(xdut.d1n) v(xdut.g1p) v(xdut.g1n)
+ v(xdut.xcore.xcell1_xp_a) v(xdut.xcore.xcell1_xn_a) v(xdut.xcore.xcell1_sm_a) v(xdut.xcore.xcell1_sc_a)
+ v(xdut.xcore.xcell1_xp_b) v(xdut.xcore.xcell1_xn_b) v(xdut.xcore.xcell1_sm_b) v(xdut.xcore.xcell1_sc_b)
+ v(xdut.d2p) v(xdut.d2n) v(xdut.g2p) v(xdut.g2n)
+ v(xdut.xcore.xcell2_xp_a) v(xdut.xcore.xcell2_xn_a) v(xdut.xcore.xcell2_sm_a) v(xdut.xcore.xcell2_sc_a)
+ v(xdut.xcore.xcell2_xp_b) v(xdut.xcore.xcell2_xn_b) v(xdut.xcore.xcell2_sm_b) v(xdut.xcore.xcell2_sc_b)
+ v(xdut.d3p) v(xdut.d3n) v(xdut.g3p) v(xdut.g3n)
+ v(xdut.xcore.xcell3_xp_a) v(xdut.xcore.xcell3_xn_a) v(xdut.xcore.xcell3_sm_a) v(xdut.xcore.xcell3_sc_a)
+ v(xdut.xcore.xcell3_xp_b) v(xdut.xcore.xcell3_xn_b) v(xdut.xcore.xcell3_sm_b) v(xdut.xcore.xcell3_sc_b)
+ v(xdut.d4p) v(xdut.d4n) v(xdut.g4p) v(xdut.g4n)
+ v(xdut.xcore.xcell4_xp_a) v(xdut.xcore.xcell4_xn_a) v(xdut.xcore.xcell4_sm_a) v(xdut.xcore.xcell4_sc_a)
+ v(xdut.xcore.xcell4_xp_b) v(xdut.xcore.xcell4_xn_b) v(xdut.xcore.xcell4_sm_b) v(xdut.xcore.xcell4_sc_b)
tran $&step $&tstop 0 $&step
let pins = vsense_vdd#branch + vsense_outp#branch + vsense_outn#branch
settype current pins
write supply_edge.raw
.endc
.end
