dda model: two-tone of the core's cells on the drain line, each cell on its own tones from the model's gate line, both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/dda.spice
.include bench/board.spice
* each cell's tone amplitudes and phases, the drain wire and the runs, written by the model
.include tone_runs.spice

.csparam step={1/((tone_hz + 100e6)*steps)}

vsupply vdd 0 {vdd}
vlevel range 0 {high*vdd}

* each cell's differential drive, its lower and upper tone in series, split about the core's own vg
vlower1 lower1 0 dc 0 sin(0 {lower_v1} {tone_hz} 0 0 {lower_deg1})
vupper1 drive1 lower1 dc 0 sin(0 {upper_v1} {tone_hz + 100e6} 0 0 {upper_deg1})
esplit1p g1p vg drive1 0 0.5
esplit1n g1n vg drive1 0 -0.5
vlower2 lower2 0 dc 0 sin(0 {lower_v2} {tone_hz} 0 0 {lower_deg2})
vupper2 drive2 lower2 dc 0 sin(0 {upper_v2} {tone_hz + 100e6} 0 0 {upper_deg2})
esplit2p g2p vg drive2 0 0.5
esplit2n g2n vg drive2 0 -0.5
vlower3 lower3 0 dc 0 sin(0 {lower_v3} {tone_hz} 0 0 {lower_deg3})
vupper3 drive3 lower3 dc 0 sin(0 {upper_v3} {tone_hz + 100e6} 0 0 {upper_deg3})
esplit3p g3p vg drive3 0 0.5
esplit3n g3n vg drive3 0 -0.5
vlower4 lower4 0 dc 0 sin(0 {lower_v4} {tone_hz} 0 0 {lower_deg4})
vupper4 drive4 lower4 dc 0 sin(0 {upper_v4} {tone_hz + 100e6} 0 0 {upper_deg4})
esplit4p g4p vg drive4 0 0.5
esplit4n g4n vg drive4 0 -0.5

* enable held high through 1 kohm, as a controller drives it
renable vdd enable 1k
xcore g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd 0 dda_core

* drain taps on the drain line and the board's output, through the current probes
vdrain1p d1p t1p 0
vdrain1n d1n t1n 0
vdrain2p d2p t2p 0
vdrain2n d2n t2n 0
vdrain3p d3p t3p 0
vdrain3n d3n t3n 0
vdrain4p d4p t4p 0
vdrain4n d4n t4n 0
cwire_d1p t1p 0 {drain_wire}
cwire_d1n t1n 0 {drain_wire}
cwire_d2p t2p 0 {drain_wire}
cwire_d2n t2n 0 {drain_wire}
cwire_d3p t3p 0 {drain_wire}
cwire_d3n t3n 0 {drain_wire}
cwire_d4p t4p 0 {drain_wire}
cwire_d4n t4n 0 {drain_wire}
xdrain t1p t1n t2p t2n t3p t3n t4p t4n outp outn 0 dda_drain_line lsection={dda_ldrain}
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.save v(g1p) v(g1n) v(g2p) v(g2n) v(g3p) v(g3n) v(g4p) v(g4n)
.save i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
.save v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n)

* the IM3 sits 50 to 70 dB under the tones
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.end
