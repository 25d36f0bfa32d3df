behavioural cubic cells with drain-tap sources reversed
.param g1=25m
vsweep vdiff 0 dc 0
vsupply vdd 0 dc 1.8

* cell k carries g1 v + g3 v^3, split evenly over its two drains
b1p d1p 0 i = 0.5*(g1*v(vdiff) - 0.2*v(vdiff)^3)
b1n d1n 0 i = -0.5*(g1*v(vdiff) - 0.2*v(vdiff)^3)
b2p d2p 0 i = 0.5*(g1*v(vdiff) - 0.1*v(vdiff)^3)
b2n d2n 0 i = -0.5*(g1*v(vdiff) - 0.1*v(vdiff)^3)
b3p d3p 0 i = 0.5*(g1*v(vdiff) - 0.5*v(vdiff)^3)
b3n d3n 0 i = -0.5*(g1*v(vdiff) - 0.5*v(vdiff)^3)
b4p d4p 0 i = 0.5*(g1*v(vdiff) + 0.3*v(vdiff)^3)
b4n d4n 0 i = -0.5*(g1*v(vdiff) + 0.3*v(vdiff)^3)
vdrain1p d1p vdd dc 0
vdrain1n d1n vdd dc 0
vdrain2p d2p vdd dc 0
vdrain2n d2n vdd dc 0
vdrain3p d3p vdd dc 0
vdrain3n d3n vdd dc 0
vdrain4p d4p vdd dc 0
vdrain4n d4n vdd dc 0

* main and compensator of cell 1, leaving a residual of 10 %
bmain dmain 0 i = 33m*v(vdiff) - 2*v(vdiff)^3
bcomp dcomp 0 i = -8m*v(vdiff) + 1.8*v(vdiff)^3
vmain dmain vdd dc 0
vcomp dcomp vdd dc 0

.control
dc vsweep -0.3 0.3 1m
let imain = -i(vmain)
let icomp = -i(vcomp)
write cell.raw i(vdrain1p) i(vdrain1n) i(vdrain2p) i(vdrain2n) i(vdrain3p) i(vdrain3n) i(vdrain4p) i(vdrain4n) imain icomp
.endc
.end
