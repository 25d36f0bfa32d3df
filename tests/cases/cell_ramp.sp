behavioural cubic cells for the cell script, swept by a slow ramp
.param g1=25m
vsweep vd 0 pwl(0 -0.3 60m 0.3)
vsupply vdd 0 dc 1.8

* cell k carries g1 v + g3 v^3, split evenly over its two drains
b1p d1p 0 i = 0.5*(g1*v(vd) - 0.2*v(vd)^3)
b1n d1n 0 i = -0.5*(g1*v(vd) - 0.2*v(vd)^3)
b2p d2p 0 i = 0.5*(g1*v(vd) - 0.1*v(vd)^3)
b2n d2n 0 i = -0.5*(g1*v(vd) - 0.1*v(vd)^3)
b3p d3p 0 i = 0.5*(g1*v(vd) - 0.5*v(vd)^3)
b3n d3n 0 i = -0.5*(g1*v(vd) - 0.5*v(vd)^3)
b4p d4p 0 i = 0.5*(g1*v(vd) + 0.3*v(vd)^3)
b4n d4n 0 i = -0.5*(g1*v(vd) + 0.3*v(vd)^3)
vdrain1p vdd d1p dc 0
vdrain1n vdd d1n dc 0
vdrain2p vdd d2p dc 0
vdrain2n vdd d2n dc 0
vdrain3p vdd d3p dc 0
vdrain3n vdd d3n dc 0
vdrain4p vdd d4p dc 0
vdrain4n vdd d4n dc 0

* main and compensator of cell 1, leaving a residual of 10 %
bmain dmain 0 i = 33m*v(vd) - 2*v(vd)^3
bcomp dcomp 0 i = -8m*v(vd) + 1.8*v(vd)^3
vmain vdd dmain dc 0
vcomp vdd dcomp dc 0

* the default reltol leaves about 1 % error in g_m'' on a transient
.options reltol=1e-6

.control
tran 100u 60m 0 100u
write cell.raw v(vd) i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n) i(vmain) i(vcomp)
.endc
.end
