.subckt dda_range range en_n vdd vss ib1 ib2 ib3 ib4 vbn_b1 vbn_b2 vbn_b3 vbn_b4

* open-pin default
* an open pin must select the high range, so a weak pfet holds it at vdd. a driver that pulls the
* pin low through 1 kohm sees 2 to 4 mV of offset from it (range_low_v of the power bench).
* xpullup is off in power-down, where the keeper alone holds an open pin high with under 1 uA
* into a pin held low (R35)
xpullup range en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep1 range vss keep1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep2 keep1 vss keep2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep3 keep2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range buffer
xinv1_n range_n range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p range_n range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n range_on range_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_p range_on range_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* antenna diode
* ties down the pin's long met2 lane. sizes are in um2 and um as signoff extracts them, because
* magic's raw area=5e+11 perim=3e+06 simulates as a huge diode.
xantenna vss range sky130_fd_pr__diode_pw2nd_05v5 area=0.5 perim=3

* steering
* each tile's segment b diode sits in its tile with its drain on ib1..ib4. the switches close that
* diode's loop at its gate, or move the current into a dump diode here, and carry no dc, so the
* mirror outputs see the same 0.8 V in both ranges. the four dump diodes share one gate, which
* makes them one diode of four in the low range.
xdump1 ib1 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as a tile diode
xdump2 ib2 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdump3 ib3 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdump4 ib4 dump_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate switches, a quarter of one switch for the whole row each, for a quarter of its tail gates
* near 0.8 V at ss_cold the pfets are off and the nfets are weak. the tail gates still charge within
* 8 ns of the pin edge, because ib rises well above vbn_b while they slew.
xsel1_n ib1 range_on vbn_b1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel1_p ib1 range_n vbn_b1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel1_n ib1 range_n dump_gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel1_p ib1 range_on dump_gate vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel2_n ib2 range_on vbn_b2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel2_p ib2 range_n vbn_b2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel2_n ib2 range_n dump_gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel2_p ib2 range_on dump_gate vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel3_n ib3 range_on vbn_b3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel3_p ib3 range_n vbn_b3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel3_n ib3 range_n dump_gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel3_p ib3 range_on dump_gate vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel4_n ib4 range_on vbn_b4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsel4_p ib4 range_n vbn_b4 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel4_n ib4 range_n dump_gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdel4_p ib4 range_on dump_gate vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pull-downs
* each turns its tile's segment b tails off within 4 ns of the pin edge
xoff_b1 vbn_b1 range_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_b2 vbn_b2 range_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_b3 vbn_b3 range_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_b4 vbn_b4 range_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_dump dump_gate range_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dda_range
