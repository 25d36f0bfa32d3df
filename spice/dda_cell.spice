* cross-coupled compensator gain cell, two equal segments
.subckt dda_cell gp gn dp dn vcas ia vbn_a ib vbn_b vss

* tile diodes
* the bias hands each segment its current, so these sit on the tile's own vss beside its tails, in
* the tail row, at the tails' finger and density. segment a's diode reaches its tail gates through
* xrfilt, which with the vbn_a bypass and the tail gates (about 2 pF) puts a pole near 8 MHz under
* the diode's own 120 MHz, against supply ripple. it carries no dc. segment b's diode keeps its
* node small for the range settle, and the range switch closes or opens its gate.
xdiode_a ia ia vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrfilt ia vbn_a vss sky130_fd_pr__res_high_po w=0.69 l=21.5 $ about 10 kohm, as xrcas
xdiode_b ib vbn_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* segment a
* main pair at about 25 uA/um (gm/ID near 10), 1.75 mA a device at tt
xmain_ap xp_a gp sm_a vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xmain_an xn_a gn sm_a vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
* compensator near weak inversion, width from the worst-corner IIP3 search on the whole cell
xcomp_ap xn_a gp sc_a vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcomp_an xp_a gn sc_a vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* cascodes at about twice the main width, so their low Vgs keeps the compensator saturated at 1.7 V
xcas_ap dp vcas xp_a vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xcas_an dn vcas xn_a vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
* tails in fingers of the mirror diode's 5 um
* a tail at 0.25 V carries only about 86 % of the diode's density, so the main tail takes 66 fingers for 3.5 mA at tt
* the compensator tail's 8 fingers come from the same search as its width
xtail_am sm_a vbn_a vss vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xtail_ac sc_a vbn_a vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* segment b, a copy of a on vbn_b
xmain_bp xp_b gp sm_b vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xmain_bn xn_b gn sm_b vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xcomp_bp xn_b gp sc_b vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcomp_bn xp_b gn sc_b vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcas_bp dp vcas xp_b vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xcas_bn dn vcas xn_b vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xtail_bm sm_b vbn_b vss vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xtail_bc sc_b vbn_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.ends dda_cell
