.subckt dda_range range vdd vss ib_b vbn_b

* open-pin default
* an open pin must select the high range, so a weak pfet holds it at vdd. a driver that pulls the
* pin low through 1 kohm sees 2 to 4 mV of offset from it (range_low_v of the power bench).
xpullup range vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range buffer
xinv1_n range_n range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p range_n range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n range_on range_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_p range_on range_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* antenna diode
* ties down the pin's long met2 lane. sizes are in um2 and um as signoff extracts them, because
* magic's raw area=5e+11 perim=3e+06 simulates as a huge diode.
xantenna vss range sky130_fd_pr__diode_pw2nd_05v5 area=0.5 perim=3

* mirror and dump diodes
* the switches close the diode loop at the gates and carry no dc, so vbn_b equals ib_b exactly in
* the high range. in the low range the identical dump diode holds ib_b at the same 0.8 V, so the
* mirror output in the bias does not move.
xdiode_b ib_b vbn_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ identical to xdiode_a in the bias
xdump ib_b dump_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ identical to xdiode_b

* gate switches
* near 0.8 V at ss_cold the pfets are off and the nfets are weak. the tail gates still charge within
* 8 ns of the pin edge, because ib_b rises well above vbn_b while they slew.
xsel_n ib_b range_on vbn_b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsel_p ib_b range_n vbn_b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdel_n ib_b range_n dump_gate vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdel_p ib_b range_on dump_gate vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* pull-downs
xoff_b vbn_b range_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the segment b tails off within 4 ns of the pin edge
xoff_dump dump_gate range_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dda_range
