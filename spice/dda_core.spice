* drawn core: four gain cells, range switch and bias
.include spice/dda_cell.spice
.include spice/dda_bias.spice
.include spice/dda_range.spice

.subckt dda_core g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range vdd vss

xcell1 g1p g1n d1p d1n vcas vbn_a vbn_b vss dda_cell
xcell2 g2p g2n d2p d2n vcas vbn_a vbn_b vss dda_cell
xcell3 g3p g3n d3p d3n vcas vbn_a vbn_b vss dda_cell
xcell4 g4p g4n d4p d4n vcas vbn_a vbn_b vss dda_cell

xbias vdd vss vbn_a ib_b vg vcas dda_bias
xrange range vdd vss ib_b vbn_b dda_range

* bias bypass
xbyp_vbn_a vbn_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp_vcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends dda_core
