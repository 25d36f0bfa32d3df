.subckt dda_bias vdd vss ia1 ia2 ia3 ia4 ib1 ib2 ib3 ib4 vg vcas start_source ref_top ref_drain ramp loop_off loop_off_n

* beta multiplier
xref ref_drain ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um finger of a main device, at its density with 118 uA at tt
xdeg deg_drain ref_gate deg_source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ eight fingers, so the drop on xrdeg is about 0.13 V
xrdeg deg_source vss vss sky130_fd_pr__res_high_po w=2.85 l=8 $ 1.05 kohm at tt sets iref

* pmos mirror
* one unit is 40 um at l = 0.5 and carries iref / 4. at 1.7 V the two see about 0.8 V and 1.1 V
* of vsd, which moved the ratio by 9 % at ss_cold with l = 0.25 and moves it by 4 % here.
xpdiode pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 4 units
xpref ref_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 4 units

* drain matching
* the vth of an l = 0.15 device falls by 50 to 100 mV per volt of vds. xref and xdeg are both
* cascoded from casc_gate and xrmatch copies xrdeg into the reference drain, so the two see
* nearly the same vds (about 0.3 V, as the main pairs do) at every supply.
xref_cas ref_gate casc_gate ref_top vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same density as xcasc_diode
xrmatch ref_top ref_drain vss sky130_fd_pr__res_high_po w=2.85 l=8 $ equal to xrdeg
xdeg_cas pmos_gate casc_gate deg_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ equal to xref_cas
xpcasc casc_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1 unit
xcasc_diode casc_gate casc_gate casc_low vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrcasc casc_low vss vss sky130_fd_pr__res_high_po w=0.69 l=40 $ puts ref_drain near 0.39 V at tt and 0.3 V at ss_cold

* start-up
* xcopy carries iref / 4 into sense against the 2 to 5 uA of xsink, so sense sits near vdd while
* the loop runs and near vss while it is dead, whatever the cascodes do. the start-up lets go at
* 7 to 21 uA of iref, at least 4 times below the running iref at the corners and crossings.
* xpull and xinv turn sense into kick, which fires xstart, and xlift holds casc_gate up while
* sense is low, so that the cascodes cannot starve the loop.
xcopy sense pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1 unit, drawn in the mirror array
xsink sense loop_off_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l = 20 falls in a bin that fails at ss
xpull kick loop_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 to 2 uA
xinv kick sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlift casc_gate sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 to 2 uA, as xpull
* the source legs are four copies of xrdeg, so v(start_source) / (4 x the drop on xrmatch) is the
* start-up current as a share of iref at any corner. they also limit the kick to about 0.1 mA.
xstart pmos_gate kick start_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstart1 start_source start_1 vss sky130_fd_pr__res_high_po w=2.85 l=8
xrstart2 start_1 start_2 vss sky130_fd_pr__res_high_po w=2.85 l=8
xrstart3 start_2 start_3 vss sky130_fd_pr__res_high_po w=2.85 l=8
xrstart4 start_3 vss vss sky130_fd_pr__res_high_po w=2.85 l=8

* tile currents
* each tile mirrors its own diode, so a vss drop between the bias and a tile moves only headroom.
* an output is 17 quarter units (34 fingers), iref x 17 / 16 or 0.125 mA at tt, a quarter of the
* 0.5 mA that one diode of 40 um fed four tiles with, and the tile diodes keep its 12.5 uA/um.
* the eight outputs carry what the two did before, so only the vg replica's own diode (xp_rep)
* is new: 0.125 mA at tt, 0.23 mW, about 0.4 % of the amplifier's supply current.
xp_ia1 ia1 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ia2 ia2 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ia3 ia3 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ia4 ia4 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ib1 ib1 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ib2 ib2 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ib3 ib3 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xp_ib4 ib4 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9

* replica tail bias, a tile diode of its own
xp_rep vbn_rep pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=24.65 pd=179.9 ps=179.9
xdiode_rep vbn_rep vbn_rep vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as a tile diode

* gate and cascode levels
* vg is the vgs of a main finger plus the vds of a tail. a tail replica fed its own current has no
* defined vds, so the stack carries one iref and xrtail takes what the tail replica does not.
* tail_replica is then an IR drop, which follows the tails' vdsat under a constant-gm bias.
xp_vg vg pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ 3 units
xp_vcas vcas pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1 unit, reaches the stack through xrcas
* vcas follows vg, so at 1.7 V it spans 1.36 V (ss_cold) to 1.50 V (ss_hot) rather than sitting
* in 1.45 to 1.5 V. this keeps the main pair at least 0.11 V above vdsat at every corner and
* xp_vcas saturated at ss_hot.
xrcas vcas vg vss sky130_fd_pr__res_high_po w=0.69 l=21.5 $ vcas - vg is 0.29 V at tt
xcas_rep rep_top vcas cas_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds the main replica at the vds of the cells
xmain_rep cas_source vg tail_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main density, as xref
xtail_rep tail_replica vbn_rep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail density, about iref / 2
xrtail tail_replica vss vss sky130_fd_pr__res_high_po w=1.41 l=19.5 $ 0.28 V at tt, 0.22 V at ss_cold

* power-down
* ramp takes the tile currents into the pull-downs first, so the chokes see a slow edge, and
* loop_off then stops the loop and its start-up and opens the vg replica, so vg keeps its charge
xdown_ia1 ia1 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks a whole segment current at 0.1 V once ramp is high; l = 0.5 keeps its leakage off ia in use
xdown_ia2 ia2 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown_ia3 ia3 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown_ia4 ia4 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown_ib1 ib1 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown_ib2 ib2 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown_ib3 ib3 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown_ib4 ib4 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the loop is held off from both ends, so that no leakage can keep it at a low state of its own
xoff_pmos pmos_gate loop_off_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ref ref_gate loop_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_kick kick loop_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up held off while down; xpull is off then too
xoff_sense sense loop_off_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense held high, as when running, with xsink off
xrep_switch vg loop_off_n rep_top vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ drops 0.16 to 0.41 V as a follower, which leaves xcas_rep 0.24 V or more and moves vg by at most 2.2 mV against a short (schematic op, locked corners)

.ends dda_bias
