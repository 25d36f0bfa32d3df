* gate artificial line, 50 ohm a side, four full sections with half sections at both ends
.subckt dda_gate_line inp inn t1p t1n t2p t2n t3p t3n t4p t4n vg vss lsection=1.1n

* p side
xlp0 inp t1p vss dda_ind l={lsection/2}
xlp1 t1p t2p vss dda_ind l={lsection}
xlp2 t2p t3p vss dda_ind l={lsection}
xlp3 t3p t4p vss dda_ind l={lsection}
xlp4 t4p endp vss dda_ind l={lsection/2}

* n side
xln0 inn t1n vss dda_ind l={lsection/2}
xln1 t1n t2n vss dda_ind l={lsection}
xln2 t2n t3n vss dda_ind l={lsection}
xln3 t3n t4n vss dda_ind l={lsection}
xln4 t4n endn vss dda_ind l={lsection/2}

* termination to vg, 50 ohm a side
* four 200 ohm legs in parallel, because one leg's head resistance alone is about 59 ohm
xrtp1 endp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtp2 endp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtp3 endp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtp4 endp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn1 endn vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn2 endn vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn3 endn vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn4 endn vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
.ends dda_gate_line
