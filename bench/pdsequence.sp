dda power-down sequences that a user can make: enable during a supply ramp, range change while down, supply dip while down
.include spice/dda.spice
.include bench/board.spice

* sequence 1: the supply ramps over 10 us while enable toggles on it, and ends high at 12 us.
* sequence 2: enable falls at 5 us, the range pin goes low at 20 us and high again at 40 us while
* the amplifier is down, and enable rises at 60 us. sequence 3: enable falls at 5 us, the supply
* dips to 1.0 V for 1 us at 20 us, and enable rises at 60 us.
.param sequence=1
.param chosen={sequence}

.if (chosen == 1)
vsupply vdd 0 pwl(0 0 10u {vdd})
venable enable_level 0 pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0 7u 0 7.01u {vdd} 9u {vdd} 9.01u 0 12u 0 12.01u {vdd})
vlevel level 0 {vdd}
.elseif (chosen == 2)
vsupply vdd 0 {vdd}
venable enable_level 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 60u 0 60.01u {vdd})
vlevel level 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 40u 0 40.01u {vdd})
.else
vsupply vdd 0 pwl(0 {vdd} 20u {vdd} 20.1u 1.0 21.1u 1.0 21.2u {vdd})
venable enable_level 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 60u 0 60.01u {vdd})
vlevel level 0 {vdd}
.endif

xrange level range board_range
xenable enable_level enable board_range

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

* gear, as in the powerdown bench, so that the 100 ns steps leave no trapezoidal ringing
.options method=gear

.control
save vsupply#branch v(enable) v(range) v(xdut.vg) v(xdut.xcore.vcas)
tran 100n 120u 0 100n
meas tran final_ma avg vsupply#branch from=110u to=120u
meas tran final_vg avg v(xdut.vg) from=110u to=120u
let final_ma = -1e3 * final_ma
print final_ma final_vg
.endc
.end
