dda model: dc transfer, tap admittances and drain noise of the core's cells, both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
vlevel range 0 {vdd}

* gate drive about the core's own vg
* vd carries the quasi-static ramp of the transfer (dc 0 holds the ac runs' operating point at zero
* input); the ac sources carry 0.5 V a side for the admittance runs. the ramp covers the swing of
* -10 dBm a tone
vdiff vd 0 dc 0 pwl(0 -0.5 100m 0.5)
edrive1p gd1p vg vd 0 0.5
edrive1n gd1n vg vd 0 -0.5
edrive2p gd2p vg vd 0 0.5
edrive2n gd2n vg vd 0 -0.5
edrive3p gd3p vg vd 0 0.5
edrive3n gd3n vg vd 0 -0.5
edrive4p gd4p vg vd 0 0.5
edrive4n gd4n vg vd 0 -0.5
vgate1p g1p gd1p dc 0 ac 0.5
vgate1n g1n gd1n dc 0 ac -0.5
vgate2p g2p gd2p dc 0 ac 0.5
vgate2n g2n gd2n dc 0 ac -0.5
vgate3p g3p gd3p dc 0 ac 0.5
vgate3n g3n gd3n dc 0 ac -0.5
vgate4p g4p gd4p dc 0 ac 0.5
vgate4n g4n gd4n dc 0 ac -0.5

* drain taps at the supply, as the chokes hold them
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

* differential drain current of each cell as a voltage, 1 V/A, for the noise runs
hsense1p idiff1 isense1 vdrain1p 1
hsense1n isense1 0 vdrain1n -1
hsense2p idiff2 isense2 vdrain2p 1
hsense2n isense2 0 vdrain2n -1
hsense3p idiff3 isense3 vdrain3p 1
hsense3n isense3 0 vdrain3n -1
hsense4p idiff4 isense4 vdrain4p 1
hsense4n isense4 0 vdrain4n -1

* one side of each line termination at the DC level of its line, with the legs of the line's own
* netlist, written by the model
egate_term vg_copy 0 vg 0 1
vterm_gate term_gate vg_copy dc 0 ac 1
vterm_drain term_drain vdd dc 0 ac 1
.include terminations.spice

* the default reltol of 1e-3 leaves about 1 % error in g_m'' on a transient
.options reltol=1e-6

.control
* high range
* transfer: a 100 ms ramp, because a .dc sweep of the bias needs gmin stepping at every point
tran 100u 100m 0 100u
write ramp_hi.raw v(vd) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)

* tap admittances on the model's grid, gates driven, then drains driven
ac lin 59 0.1g 3g
write gate_hi.raw i(vgate1p) i(vgate2p) i(vgate3p) i(vgate4p) i(vdrain1p) i(vdrain2p) i(vdrain3p) i(vdrain4p)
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
ac lin 59 0.1g 3g
write drain_hi.raw i(vdrain1p) i(vdrain2p) i(vdrain3p) i(vdrain4p)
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

* drain noise of each cell at 1 GHz, gates held
noise v(idiff1) vgate1p lin 1 1g 1g
write noise_hi1.raw onoise_spectrum
noise v(idiff2) vgate1p lin 1 1g 1g
write noise_hi2.raw onoise_spectrum
noise v(idiff3) vgate1p lin 1 1g 1g
write noise_hi3.raw onoise_spectrum
noise v(idiff4) vgate1p lin 1 1g 1g
write noise_hi4.raw onoise_spectrum

* low range
alter vlevel dc = 0
tran 100u 100m 0 100u
write ramp_lo.raw v(vd) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
ac lin 59 0.1g 3g
write gate_lo.raw i(vgate1p) i(vgate2p) i(vgate3p) i(vgate4p) i(vdrain1p) i(vdrain2p) i(vdrain3p) i(vdrain4p)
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
ac lin 59 0.1g 3g
write drain_lo.raw i(vdrain1p) i(vdrain2p) i(vdrain3p) i(vdrain4p)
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
noise v(idiff1) vgate1p lin 1 1g 1g
write noise_lo1.raw onoise_spectrum
noise v(idiff2) vgate1p lin 1 1g 1g
write noise_lo2.raw onoise_spectrum
noise v(idiff3) vgate1p lin 1 1g 1g
write noise_lo3.raw onoise_spectrum
noise v(idiff4) vgate1p lin 1 1g 1g
write noise_lo4.raw onoise_spectrum

* terminations
ac lin 59 0.1g 3g
write term.raw i(vterm_gate) i(vterm_drain)
.endc
.end
