dda model: common-source node of every pair in the core's cells, on the DC ramp and by current injection, both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* a probe and a current source on each pair's common-source node, and the runs, written by the model
.include source_nodes.spice

.param ramp_s=0.1 ramp_v=0.5
.csparam ramp_s={ramp_s}

vsupply vdd 0 {vdd}
vlevel range 0 {vdd}

* gate drive about the core's own vg, the ramp of model_core.sp
vdiff vd 0 dc 0 pwl(0 {-ramp_v} {ramp_s} {ramp_v})
edrive1p g1p vg vd 0 0.5
edrive1n g1n vg vd 0 -0.5
edrive2p g2p vg vd 0 0.5
edrive2n g2n vg vd 0 -0.5
edrive3p g3p vg vd 0 0.5
edrive3n g3n vg vd 0 -0.5
edrive4p g4p vg vd 0 0.5
edrive4n g4n vg vd 0 -0.5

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
xcore g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd 0 dda_core

.options reltol=1e-6
.end
