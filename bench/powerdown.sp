dda power-down: match and isolation with enable low, leakage, turn-off and wake-up
.include spice/dda.spice
.include bench/board.spice

.param off_ms=10 range_level={vdd}
.param t_fall=2u
.param slot={off_ms}
.param t_rise={t_fall + slot*1e-3}
.param t_stop={t_rise + 8u}
.csparam t_rise={t_rise}
.csparam t_stop={t_stop}

vsupply vdd 0 {vdd}
vlevel level 0 {range_level}
xrange level range board_range

* enable is driven as the range pin is, through 1 kohm. its dc value is the one of the s-parameter
* run (low), while the transient starts high, falls at t_fall and rises again after off_ms
venable enable_level 0 dc 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall+2n} 0 {t_rise} 0 {t_rise+2n} {vdd})
xenable enable_level enable board_range

* ports for the s-parameter run, which the transient replaces by a -20 dBm tone at 1 GHz that
* starts just before the rising edge
vport1 srcp 0 dc 0 ac 1 portnum 1 z0 50
vport2 srcn 0 dc 0 ac 1 portnum 2 z0 50
vport3 loadp 0 dc 0 ac 1 portnum 3 z0 50
vport4 loadn 0 dc 0 ac 1 portnum 4 z0 50

xin srcp srcn inp inn board_in
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out

* breakpoints every 2.5 ns through the first 4 us after the falling edge, and every 0.1 ns from
* just before the rising edge on, because the 10 ms slot takes 1 us steps and ngspice bounds its
* step by neither the tails' ramp nor a sine source. a pulse sets breakpoints only with a width
vstep_off step_off 0 pulse(0 1 {t_fall} 2.5n 2.5n 2.5n 10n 400)
rstep_off step_off 0 1k
vstep_on step_on 0 pulse(0 1 {t_rise-50n} 0.1n 0.1n 0.1n 0.4n)
rstep_on step_on 0 1k

* gear, because the trapezoidal rule leaves the enable buffer's nodes ringing on the slot's 1 us
* steps, which reads as several uA of supply current
.options method=gear

.control
sp lin 291 100meg 3g
write powerdown_sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* -20 dBm available from a 100 ohm differential source: 89.4 mV peak EMF, split between the sides.
* the running gain comes from a short record before the power-down run, which then has the tone
* only from just before the rising edge
alter @vport1[sin] = [ 0 44.72e-3 1e9 0 ]
alter @vport2[sin] = [ 0 -44.72e-3 1e9 0 ]
save v(outp) v(outn) v(srcp) v(srcn)
tran 0.1n 40n 0 0.1n
write powerdown_run.raw

let tone_start = $&t_rise - 20e-9
alter @vport1[sin] = [ 0 44.72e-3 1e9 $&tone_start ]
alter @vport2[sin] = [ 0 -44.72e-3 1e9 $&tone_start ]
* the cascodes' sources are saved by their schematic names and by their extracted ones (xcellK_net)
save vsupply#branch v(enable) v(outp) v(outn) v(srcp) v(srcn) v(xdut.vg) v(xdut.xcore.vcas)
+ v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(xdut.d3p) v(xdut.d3n) v(xdut.d4p) v(xdut.d4n)
+ v(xdut.xcore.xcell1.xp_a) v(xdut.xcore.xcell1_xp_a) v(xdut.xcore.xcell1.xn_a) v(xdut.xcore.xcell1_xn_a) v(xdut.xcore.xcell1.xp_b) v(xdut.xcore.xcell1_xp_b) v(xdut.xcore.xcell1.xn_b) v(xdut.xcore.xcell1_xn_b)
+ v(xdut.xcore.xcell2.xp_a) v(xdut.xcore.xcell2_xp_a) v(xdut.xcore.xcell2.xn_a) v(xdut.xcore.xcell2_xn_a) v(xdut.xcore.xcell2.xp_b) v(xdut.xcore.xcell2_xp_b) v(xdut.xcore.xcell2.xn_b) v(xdut.xcore.xcell2_xn_b)
+ v(xdut.xcore.xcell3.xp_a) v(xdut.xcore.xcell3_xp_a) v(xdut.xcore.xcell3.xn_a) v(xdut.xcore.xcell3_xn_a) v(xdut.xcore.xcell3.xp_b) v(xdut.xcore.xcell3_xp_b) v(xdut.xcore.xcell3.xn_b) v(xdut.xcore.xcell3_xn_b)
+ v(xdut.xcore.xcell4.xp_a) v(xdut.xcore.xcell4_xp_a) v(xdut.xcore.xcell4.xn_a) v(xdut.xcore.xcell4_xn_a) v(xdut.xcore.xcell4.xp_b) v(xdut.xcore.xcell4_xp_b) v(xdut.xcore.xcell4.xn_b) v(xdut.xcore.xcell4_xn_b)
tran 1u $&t_stop 0 1u
write powerdown.raw
.endc
.end
