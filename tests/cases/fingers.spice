* two-cell netlist in the form magic writes, for the finger merge
.subckt pair a b g s vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.325 ps=10.53 w=5 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=1.325 pd=10.53 as=0.7 ps=5.28 w=5 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7
+ ps=5.28 w=5 l=0.15
X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X4 b vss b vss sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1 l=0.5
X5 s vss vss sky130_fd_pr__res_high_po_2p85 l=8
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 a b 1.5e-16
Cw1 g vss 2.0e-15
.ends
