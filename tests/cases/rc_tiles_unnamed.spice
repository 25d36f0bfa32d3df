* the same netlist with the segment b tail nets of tile 2 left unnamed, as an unlabelled extraction writes them
.subckt dda_core g1p d1p vg vdd vss
X0 vss__label1xt1 vbn_a__label8xt1 xcell1_sm_a__a_100_50t1 vss__label1xt2 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X1 xcell1_sm_a__a_100_50t2 vbn_a__label8xt2 vss__label1xt3 vss__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X2 xcell1_sc_a__a_110_50t1 vbn_a__label8xt3 vss vss__label1xt2 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7
+ ps=5.28 w=5 l=0.3
X3 xcell1_sm_b__a_120_50t1 vbn_b__label9xt1 vss__label1xt5 vss__label1xt6 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X4 xcell1_sc_b__a_130_50t1 vbn_b__label9xt2 vss__label1xt5 vss__label1xt7 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X5 xcell1_xp_a__a_140_50t1 g1p__label10xt1 xcell1_sm_a__a_100_50t3 vss__label1xt8 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X6 xcell2_sm_a__a_300_50t1 vbn_a__label8xt4 vss__label1xt9 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X7 vss__label1xt11 vbn_a__label8xt5 xcell2_sc_a__a_310_50t1 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X8 a_320_50t1 vbn_b__label9xt3 vss__label1xt12 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X9 a_330_50t1 vbn_b__label9xt4 vss__label1xt13 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X10 vbn_a__label8xt6 vbn_a__label8xt7 vss__label1xt14 vss__label1xt15 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X11 vss__label1xt16 vbn_a__label8xt8 vbn_a__label8xt9 vss__label1xt15 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X12 xbias_tail_replica__a_20_10t1 vbn_a__label8xt10 vss__label1xt17 vss__label1xt15 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X13 xcell1_vbn_a__a_150_50t1 xcell1_vbn_a__a_150_50t2 vss__label1xt18 vss__label1xt8 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X14 vbn_a__label8xt11 vss__label1xt19 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Rw0 vss vss__label1xn1 0.04
Rw1 vss__label1xn1 vss__label1xt1 0.5
Rw2 vss__label1xn1 vss__label1xt9 2.5
Rw3 g1p g1p__label10xt1 4.5
Cw0 d1p__label11xn1 vss 1.1e-15
.ends dda_core
