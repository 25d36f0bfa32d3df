* enable input and the power-down timing
.subckt dda_enable enable vdd vss en en_n ramp loop_off loop_off_n

* open-pin default
* an open pin must keep the amplifier off, so a weak nfet holds it at vss
xpulldown enable vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* antenna diode
xantenna vss enable sky130_fd_pr__diode_pw2nd_05v5 area=0.5 perim=3

* enable buffer
xinv1_n en_n enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p en_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n en en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* turn-off ramp
* a weak pfet charges xramp_cap when enable falls, so ramp rises at about 1 V/us and the tail
* pull-downs take the tile currents over several hundred ns. a rising enable clears it at once.
xramp_p ramp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_n ramp en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* loop stop, after the tails are off
* the first inverter's weak nfet puts its threshold near 1.05 V at tt, above the pull-downs' range
xinv3_n loop_off_n ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p loop_off_n ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv4_n loop_off loop_off_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_p loop_off loop_off_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dda_enable
