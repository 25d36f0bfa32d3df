dda core: per-side capacitance at each gate and drain tap at 1 ghz, both ranges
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

* drain taps at the supply, with the same drive for the drain-side run
vdrain1p d1p 0 dc {vdd} ac 0
vdrain1n d1n 0 dc {vdd} ac 0
vdrain2p d2p 0 dc {vdd} ac 0
vdrain2n d2n 0 dc {vdd} ac 0
vdrain3p d3p 0 dc {vdd} ac 0
vdrain3n d3n 0 dc {vdd} ac 0
vdrain4p d4p 0 dc {vdd} ac 0
vdrain4n d4n 0 dc {vdd} ac 0

xcore g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range vdd 0 dda_core

.control
ac lin 1 1g 1g
* mean of the eight taps: each side carries 0.5 V, so C = |Im I| / (2 pi f 0.5)
let c_gate_hi_ff = abs(imag(i(vgate1p)) - imag(i(vgate1n)) + imag(i(vgate2p)) - imag(i(vgate2n)) + imag(i(vgate3p)) - imag(i(vgate3n)) + imag(i(vgate4p)) - imag(i(vgate4n)))/8/(2*pi*1e9*0.5)*1e15
echo "c_gate_hi_ff = $&c_gate_hi_ff"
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
let c_drain_hi_ff = abs(imag(i(vdrain1p)) - imag(i(vdrain1n)) + imag(i(vdrain2p)) - imag(i(vdrain2n)) + imag(i(vdrain3p)) - imag(i(vdrain3n)) + imag(i(vdrain4p)) - imag(i(vdrain4n)))/8/(2*pi*1e9*0.5)*1e15
echo "c_drain_hi_ff = $&c_drain_hi_ff"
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
* mean of the eight taps: each side carries 0.5 V, so C = |Im I| / (2 pi f 0.5)
let c_gate_lo_ff = abs(imag(i(vgate1p)) - imag(i(vgate1n)) + imag(i(vgate2p)) - imag(i(vgate2n)) + imag(i(vgate3p)) - imag(i(vgate3n)) + imag(i(vgate4p)) - imag(i(vgate4n)))/8/(2*pi*1e9*0.5)*1e15
echo "c_gate_lo_ff = $&c_gate_lo_ff"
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
let c_drain_lo_ff = abs(imag(i(vdrain1p)) - imag(i(vdrain1n)) + imag(i(vdrain2p)) - imag(i(vdrain2n)) + imag(i(vdrain3p)) - imag(i(vdrain3n)) + imag(i(vdrain4p)) - imag(i(vdrain4n)))/8/(2*pi*1e9*0.5)*1e15
echo "c_drain_lo_ff = $&c_drain_lo_ff"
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
