dda core: dc currents and vss rise on an extracted netlist, high range
* run from a folder that holds corner.spice (the corner's models), core.spice (the extracted
* dda_core, with its vss pins tied to ground where it has resistance) and probes.spice, which
* python -m measure.rc_record setup writes; make rc-record builds it
.include corner.spice
.include core.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* gate taps at the core's own vg, as the gate line's terminations hold them
rgate1p g1p vg 200
rgate1n g1n vg 200
rgate2p g2p vg 200
rgate2n g2n vg 200
rgate3p g3p vg 200
rgate3n g3n vg 200
rgate4p g4p vg 200
rgate4n g4n vg 200

* drain taps held at the supply, as the chokes hold them
vdrain1p d1p 0 {vdd}
vdrain1n d1n 0 {vdd}
vdrain2p d2p 0 {vdd}
vdrain2n d2n 0 {vdd}
vdrain3p d3p 0 {vdd}
vdrain3n d3n 0 {vdd}
vdrain4p d4p 0 {vdd}
vdrain4n d4n 0 {vdd}

* the deck's nets carry the port names, so probes.spice reaches a port node as v(vss). vground
* holds magic's one vss port node, and core.spice ties the other vss pins to node 0 itself.
vground vss 0 0
* enable held high through 1 kohm, as a controller drives it
renable vdd enable 1k
xcore g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd vss dda_core

.control
op
let tile1_ma = -1000*(i(vdrain1p) + i(vdrain1n))
let tile2_ma = -1000*(i(vdrain2p) + i(vdrain2n))
let tile3_ma = -1000*(i(vdrain3p) + i(vdrain3n))
let tile4_ma = -1000*(i(vdrain4p) + i(vdrain4n))
let supply_ma = -1000*i(vsupply)
let tiles = vector(4)
let tiles[0] = tile1_ma
let tiles[1] = tile2_ma
let tiles[2] = tile3_ma
let tiles[3] = tile4_ma
let spread_pct = 100*(vecmax(tiles)/vecmin(tiles) - 1)
echo tile1_ma = $&tile1_ma
echo tile2_ma = $&tile2_ma
echo tile3_ma = $&tile3_ma
echo tile4_ma = $&tile4_ma
echo supply_ma = $&supply_ma
echo spread_pct = $&spread_pct
.endc

.include probes.spice
.end
