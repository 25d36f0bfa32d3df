dda model: two-tone of the core's cells with ideal gate drive, on the model's tone pairs, both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* tone_mv_hi and tone_mv_lo, each cell's largest tone on the lines, written by the model
.include tone_level.spice

.param tone_hz=0.5e9 level={vdd} tone_mv={tone_mv_hi}
.csparam step={1/((tone_hz + 100e6)*200)}

vsupply vdd 0 {vdd}
vlevel range 0 {level}

* tones at f and f + 100 MHz, each of tone_mv differential peak about the core's own vg; cosine
* phases start the pair from zero
vtone1 tone1 0 dc 0 sin(0 {tone_mv*0.5e-3} {tone_hz} 0 0 90)
vtone2 tone2 0 dc 0 sin(0 {tone_mv*0.5e-3} {tone_hz + 100e6} 0 0 270)
esum_p drive_p vg tone1 0 1
esum_n drive_n vg tone1 0 -1
eadd_p gp drive_p tone2 0 1
eadd_n gn drive_n tone2 0 -1

* drain taps at the supply, as the chokes hold them
vdrain1p d1p 0 {vdd}
vdrain1n d1n 0 {vdd}
vdrain2p d2p 0 {vdd}
vdrain2n d2n 0 {vdd}
vdrain3p d3p 0 {vdd}
vdrain3n d3n 0 {vdd}
vdrain4p d4p 0 {vdd}
vdrain4n d4n 0 {vdd}

* enable held high through 1 kohm, as a controller drives it
renable vdd enable 1k
xcore gp gn gp gn gp gn gp gn d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd 0 dda_core

* the IM3 sits about 60 dB under the tones
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
* 20 ns: the cells settle in a few ns, and the last 10 ns are one period of the spacing
tran $&step 20n 0 $&step
write tones_hi_0.5.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=1.0e9
reset
tran $&step 20n 0 $&step
write tones_hi_1.0.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=1.5e9
reset
tran $&step 20n 0 $&step
write tones_hi_1.5.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=2.0e9
reset
tran $&step 20n 0 $&step
write tones_hi_2.0.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=2.5e9
reset
tran $&step 20n 0 $&step
write tones_hi_2.5.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)

* low range
alterparam level=0
alterparam tone_mv={tone_mv_lo}
alterparam tone_hz=0.5e9
reset
tran $&step 20n 0 $&step
write tones_lo_0.5.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=1.0e9
reset
tran $&step 20n 0 $&step
write tones_lo_1.0.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=1.5e9
reset
tran $&step 20n 0 $&step
write tones_lo_1.5.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=2.0e9
reset
tran $&step 20n 0 $&step
write tones_lo_2.0.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
alterparam tone_hz=2.5e9
reset
tran $&step 20n 0 $&step
write tones_lo_2.5.raw v(gp) v(gn) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
.endc
.end
