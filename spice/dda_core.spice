* drawn core: four gain cells, range switch and bias
.include spice/dda_cell.spice
.include spice/dda_bias.spice
.include spice/dda_range.spice
.include spice/dda_enable.spice

.subckt dda_core g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd vss

xcell1 g1p g1n d1p d1n vcas ia1 vbn_a1 ib1 vbn_b1 vss dda_cell
xcell2 g2p g2n d2p d2n vcas ia2 vbn_a2 ib2 vbn_b2 vss dda_cell
xcell3 g3p g3n d3p d3n vcas ia3 vbn_a3 ib3 vbn_b3 vss dda_cell
xcell4 g4p g4n d4p d4n vcas ia4 vbn_a4 ib4 vbn_b4 vss dda_cell

* start_source, ref_top and ref_drain are brought up to the core for the start-up bench, which
* then reaches them by one name in the schematic and in the extracted core
xbias vdd vss ia1 ia2 ia3 ia4 ib1 ib2 ib3 ib4 vg vcas start_source ref_top ref_drain ramp loop_off loop_off_n dda_bias
xrange range en_n vdd vss ib1 ib2 ib3 ib4 vbn_b1 vbn_b2 vbn_b3 vbn_b4 dda_range
xenable enable vdd vss en en_n ramp loop_off loop_off_n dda_enable

* bias bypasses, one of each beside every cell
* each vbn_a bypass is also the capacitor of its tile's segment a filter
xbyp_vcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vcas4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vbn_a1 vbn_a1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vbn_a2 vbn_a2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vbn_a3 vbn_a3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbyp_vbn_a4 vbn_a4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends dda_core
