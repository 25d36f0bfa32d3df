dda gain cells: dc transfer of each cell in the core, high range
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* differential gate drive about the core's own vg, a quasi-static ramp of -0.3 to 0.3 V
* the bias needs gmin stepping at every point of a .dc sweep under ngbehavior=hsa, so the transfer
* is taken from a 60 ms ramp instead; 10 V/s moves about 10 pA through 1 pF of gate
vdiff vd 0 pwl(0 -0.3 60m 0.3)
edrive1p g1p vg vd 0 0.5
edrive1n g1n vg vd 0 -0.5
edrive2p g2p vg vd 0 0.5
edrive2n g2n vg vd 0 -0.5
edrive3p g3p vg vd 0 0.5
edrive3n g3n vg vd 0 -0.5
edrive4p g4p vg vd 0 0.5
edrive4n g4n vg vd 0 -0.5

* drain taps held at the supply, as the chokes hold them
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

* the default reltol of 1e-3 leaves about 1 % error in g_m'' on a transient
.options reltol=1e-6

.control
save v(vd) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
tran 100u 60m 0 100u
write cell.raw v(vd) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n)
.endc
.end
