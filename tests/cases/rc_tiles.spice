* two tiles and a bias in the form of magic's resistance extraction
.subckt dda_core g1p d1p vg vdd vss
X0 vss__label1xt1 vbn_a1__label8xt1 xcell1_sm_a__a_100_50t1 vss__label1xt2 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X1 xcell1_sm_a__a_100_50t2 vbn_a1__label8xt2 vss__label1xt3 vss__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X2 xcell1_sc_a__a_110_50t1 vbn_a1__label8xt3 vss vss__label1xt2 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7
+ ps=5.28 w=5 l=0.3
X3 xcell1_sm_b__a_120_50t1 vbn_b1__label9xt1 vss__label1xt5 vss__label1xt6 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X4 xcell1_sc_b__a_130_50t1 vbn_b1__label9xt2 vss__label1xt5 vss__label1xt7 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X5 xcell1_xp_a__a_140_50t1 g1p__label10xt1 xcell1_sm_a__a_100_50t3 vss__label1xt8 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X6 xcell2_sm_a__a_300_50t1 vbn_a2__label12xt1 vss__label1xt9 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X7 vss__label1xt11 vbn_a2__label12xt2 xcell2_sc_a__a_310_50t1 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X8 xcell2_sm_b__a_320_50t1 vbn_b2__label13xt1 vss__label1xt12 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X9 xcell2_sc_b__a_330_50t1 vbn_b2__label13xt2 vss__label1xt13 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X10 ia1__label14xt1 ia1__label14xt2 vss__label1xt14 vss__label1xt15 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X11 vss__label1xt16 ia1__label14xt3 ia1__label14xt4 vss__label1xt15 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X12 ib1__label15xt1 vbn_b1__label9xt3 vss__label1xt17 vss__label1xt15 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X13 ia2__label16xt1 ia2__label16xt2 vss__label1xt18 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X14 ib2__label17xt1 vbn_b2__label13xt3 vss__label1xt19 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X15 ib1__label15xt2 xrange_dump_gate__a_5_5t1 vss__label1xt20 vss__label1xt21 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X16 xbias_tail_replica__a_20_10t1 xbias_vbn_rep__a_22_10t1 vss__label1xt22 vss__label1xt23 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X17 xbias_vbn_rep__a_22_10t2 xbias_vbn_rep__a_22_10t3 vss__label1xt24 vss__label1xt23 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X18 xbias_vg__a_30_10t1 xbias_vg__a_30_10t2 xbias_tail_replica__a_20_10t2 vss__label1xt23 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X20 ref_drain__label2xt1 xbias_ref_gate__a_40_10t1 vss__label1xt26 vss__label1xt23 sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=1.325 ps=10.53 w=5 l=0.15
X21 xbias_deg_drain__a_41_10t1 xbias_ref_gate__a_40_10t2 xbias_deg_source__a_42_10t1 vss__label1xt23 sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=1.325 ps=10.53 w=5 l=0.15
X19 vbn_a1__label8xt4 vss__label1xt25 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Rw0 vss vss__label1xn1 0.04
Rw1 vss__label1xn1 vss__label1xt1 0.5
Rw2 vss__label1xn1 vss__label1xt9 2.5
Rw3 g1p g1p__label10xt1 4.5
Cw0 d1p__label11xn1 vss 1.1e-15
.ends dda_core
