* drain artificial line, the gate line's twin without padding
* MIM padding to the gate line's section capacitance was tried and dropped: the MIM corner (about
* 14 %) tilts the gain the same way as the termination corner, and the ripple at ss_hot and ff_cold
* came out 0.15 dB worse than with the cells' own drain capacitance alone and a shorter inductor

.subckt dda_drain_line t1p t1n t2p t2n t3p t3n t4p t4n outp outn vss lsection=1.0n

* p side
xlp0 backp t1p vss dda_ind l={lsection/2}
xlp1 t1p t2p vss dda_ind l={lsection}
xlp2 t2p t3p vss dda_ind l={lsection}
xlp3 t3p t4p vss dda_ind l={lsection}
xlp4 t4p outp vss dda_ind l={lsection/2}

* n side
xln0 backn t1n vss dda_ind l={lsection/2}
xln1 t1n t2n vss dda_ind l={lsection}
xln2 t2n t3n vss dda_ind l={lsection}
xln3 t3n t4n vss dda_ind l={lsection}
xln4 t4n outn vss dda_ind l={lsection/2}

* back termination, 50 ohm a side to a bypassed centre tap
* the tap sees DC only through these legs, so the terminations carry no supply current
xrtp1 backp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtp2 backp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtp3 backp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtp4 backp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn1 backn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn2 backn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn3 backn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrtn4 backn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xbypass ctap vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends dda_drain_line
