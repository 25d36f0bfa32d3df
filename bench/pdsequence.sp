dda power-down sequences that a user can make: enable during a supply ramp, range change while down, supply dip while down
.include spice/dda.spice
.include bench/board.spice

* sequence 1: the supply ramps over 10 us while enable toggles on it, and ends high at 12 us.
* sequence 2: enable falls at 5 us, the range pin goes low at 20 us while the amplifier is down
* and stays low, and enable rises at 60 us. sequence 3: enable falls at 5 us, the supply
* dips to 1.0 V for 1 us at 20 us, and enable rises at 60 us.
.param sequence=1
.param ramping={sequence == 1 ? 1 : 0}
.param range_down={sequence == 2 ? 0 : 1}
.param dip_v={sequence == 3 ? 1.0 : vdd}

vsupply vdd 0 pwl(0 {(1-ramping)*vdd} 10u {vdd} 20u {vdd} 20.1u {dip_v} 21.1u {dip_v} 21.2u {vdd})
venable enable_level 0 pwl(0 {(1-ramping)*vdd} 2u {(1-ramping)*vdd} 2.01u {vdd} 4u {vdd} 4.01u {(1-ramping)*vdd} 5u {(1-ramping)*vdd} 5.01u 0 7u 0 7.01u {ramping*vdd} 9u {ramping*vdd} 9.01u 0 12u 0 12.01u {ramping*vdd} 60u {ramping*vdd} 60.01u {vdd})
vlevel level 0 pwl(0 {vdd} 20u {vdd} 20.01u {range_down*vdd})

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
meas tran supply_avg avg vsupply#branch from=110u to=120u
meas tran final_vg avg v(xdut.vg) from=110u to=120u
let final_ma = -1e3 * supply_avg
print final_ma final_vg
.endc
.end
