dda core: per-side capacitance at each gate and drain tap at 1 ghz, both ranges, against the lines
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* differential 1 V drive on every gate tap about vg, drains at AC ground
vgate1p g1p gcm1p dc 0 ac 0.5
vgate1n g1n gcm1n dc 0 ac -0.5
egcm1p gcm1p 0 vg 0 1
egcm1n gcm1n 0 vg 0 1
vgate2p g2p gcm2p dc 0 ac 0.5
vgate2n g2n gcm2n dc 0 ac -0.5
egcm2p gcm2p 0 vg 0 1
egcm2n gcm2n 0 vg 0 1
vgate3p g3p gcm3p dc 0 ac 0.5
vgate3n g3n gcm3n dc 0 ac -0.5
egcm3p gcm3p 0 vg 0 1
egcm3n gcm3n 0 vg 0 1
vgate4p g4p gcm4p dc 0 ac 0.5
vgate4n g4n gcm4n dc 0 ac -0.5
egcm4p gcm4p 0 vg 0 1
egcm4n gcm4n 0 vg 0 1

* drain taps at the supply, driven the same way in the drain-side run
vdrain1p d1p 0 dc {vdd} ac 0
vdrain1n d1n 0 dc {vdd} ac 0
vdrain2p d2p 0 dc {vdd} ac 0
vdrain2n d2n 0 dc {vdd} ac 0
vdrain3p d3p 0 dc {vdd} ac 0
vdrain3n d3n 0 dc {vdd} ac 0
vdrain4p d4p 0 dc {vdd} ac 0
vdrain4n d4n 0 dc {vdd} ac 0

* enable held high through 1 kohm, as a controller drives it
renable vdd enable 1k
xcore g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd 0 dda_core

* spiral ends (2 x 50 fF) and wire (30 fF) that every tap adds on the line side
.csparam line_extra=130f lgate={dda_lgate} ldrain={dda_ldrain}

.control
* each side carries 0.5 V, so C = |Im I| / (2 pi f 0.5)
ac lin 1 1g 1g
let c_gate1_hi_ff = (abs(imag(i(vgate1p))) + abs(imag(i(vgate1n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate1_hi_ff = $&c_gate1_hi_ff"
let c_gate2_hi_ff = (abs(imag(i(vgate2p))) + abs(imag(i(vgate2n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate2_hi_ff = $&c_gate2_hi_ff"
let c_gate3_hi_ff = (abs(imag(i(vgate3p))) + abs(imag(i(vgate3n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate3_hi_ff = $&c_gate3_hi_ff"
let c_gate4_hi_ff = (abs(imag(i(vgate4p))) + abs(imag(i(vgate4n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate4_hi_ff = $&c_gate4_hi_ff"
let c_section = (c_gate1_hi_ff + c_gate2_hi_ff + c_gate3_hi_ff + c_gate4_hi_ff)/4*1e-15 + line_extra
let z_gate_hi_ohm = sqrt(lgate/c_section)
echo "z_gate_hi_ohm = $&z_gate_hi_ohm"
alter vgate1p ac = 0
alter vgate1n ac = 0
alter vdrain1p ac = 0.5
alter vdrain1n ac = -0.5
alter vgate2p ac = 0
alter vgate2n ac = 0
alter vdrain2p ac = 0.5
alter vdrain2n ac = -0.5
alter vgate3p ac = 0
alter vgate3n ac = 0
alter vdrain3p ac = 0.5
alter vdrain3n ac = -0.5
alter vgate4p ac = 0
alter vgate4n ac = 0
alter vdrain4p ac = 0.5
alter vdrain4n ac = -0.5
ac lin 1 1g 1g
let c_drain_hi_ff = (abs(imag(i(vdrain1p))) + abs(imag(i(vdrain1n))) + abs(imag(i(vdrain2p))) + abs(imag(i(vdrain2n))) + abs(imag(i(vdrain3p))) + abs(imag(i(vdrain3n))) + abs(imag(i(vdrain4p))) + abs(imag(i(vdrain4n))))/8/(2*pi*1e9*0.5)*1e15
echo "c_drain_hi_ff = $&c_drain_hi_ff"
let z_drain_hi_ohm = sqrt(ldrain/(c_drain_hi_ff*1e-15 + line_extra))
echo "z_drain_hi_ohm = $&z_drain_hi_ohm"
alter vgate1p ac = 0.5
alter vgate1n ac = -0.5
alter vdrain1p ac = 0
alter vdrain1n ac = 0
alter vgate2p ac = 0.5
alter vgate2n ac = -0.5
alter vdrain2p ac = 0
alter vdrain2n ac = 0
alter vgate3p ac = 0.5
alter vgate3n ac = -0.5
alter vdrain3p ac = 0
alter vdrain3n ac = 0
alter vgate4p ac = 0.5
alter vgate4n ac = -0.5
alter vdrain4p ac = 0
alter vdrain4n ac = 0

alter vlevel dc = 0
ac lin 1 1g 1g
let c_gate1_lo_ff = (abs(imag(i(vgate1p))) + abs(imag(i(vgate1n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate1_lo_ff = $&c_gate1_lo_ff"
let c_gate2_lo_ff = (abs(imag(i(vgate2p))) + abs(imag(i(vgate2n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate2_lo_ff = $&c_gate2_lo_ff"
let c_gate3_lo_ff = (abs(imag(i(vgate3p))) + abs(imag(i(vgate3n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate3_lo_ff = $&c_gate3_lo_ff"
let c_gate4_lo_ff = (abs(imag(i(vgate4p))) + abs(imag(i(vgate4n))))/2/(2*pi*1e9*0.5)*1e15
echo "c_gate4_lo_ff = $&c_gate4_lo_ff"
let c_section = (c_gate1_lo_ff + c_gate2_lo_ff + c_gate3_lo_ff + c_gate4_lo_ff)/4*1e-15 + line_extra
let z_gate_lo_ohm = sqrt(lgate/c_section)
echo "z_gate_lo_ohm = $&z_gate_lo_ohm"
alter vgate1p ac = 0
alter vgate1n ac = 0
alter vdrain1p ac = 0.5
alter vdrain1n ac = -0.5
alter vgate2p ac = 0
alter vgate2n ac = 0
alter vdrain2p ac = 0.5
alter vdrain2n ac = -0.5
alter vgate3p ac = 0
alter vgate3n ac = 0
alter vdrain3p ac = 0.5
alter vdrain3n ac = -0.5
alter vgate4p ac = 0
alter vgate4n ac = 0
alter vdrain4p ac = 0.5
alter vdrain4n ac = -0.5
ac lin 1 1g 1g
let c_drain_lo_ff = (abs(imag(i(vdrain1p))) + abs(imag(i(vdrain1n))) + abs(imag(i(vdrain2p))) + abs(imag(i(vdrain2n))) + abs(imag(i(vdrain3p))) + abs(imag(i(vdrain3n))) + abs(imag(i(vdrain4p))) + abs(imag(i(vdrain4n))))/8/(2*pi*1e9*0.5)*1e15
echo "c_drain_lo_ff = $&c_drain_lo_ff"
let z_drain_lo_ohm = sqrt(ldrain/(c_drain_lo_ff*1e-15 + line_extra))
echo "z_drain_lo_ohm = $&z_drain_lo_ohm"
alter vgate1p ac = 0.5
alter vgate1n ac = -0.5
alter vdrain1p ac = 0
alter vdrain1n ac = 0
alter vgate2p ac = 0.5
alter vgate2n ac = -0.5
alter vdrain2p ac = 0
alter vdrain2n ac = 0
alter vgate3p ac = 0.5
alter vgate3n ac = -0.5
alter vdrain3p ac = 0
alter vdrain3n ac = 0
alter vgate4p ac = 0.5
alter vgate4n ac = -0.5
alter vdrain4p ac = 0
alter vdrain4n ac = 0
.endc
.end
