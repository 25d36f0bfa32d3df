dda bias start-up: running reference current and the loop current at which the start-up lets go
.include spice/dda_bias.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 ia1 ia2 ia3 ia4 ib1 ib2 ib3 ib4 vg vcas start_source ref_top ref_drain dda_bias
xbyp_vg vg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xbyp_vcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tile diodes on the eight outputs
xdiode_a1 ia1 ia1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_a2 ia2 ia2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_a3 ia3 ia3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_a4 ia4 ia4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_b1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_b2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_b3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_b4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* the loop starts from the ramp, then from 100 us pmos_gate is taken from the loop through a
* closed switch and swept down from vdd, so the loop current rises slowly through the sense's trip
vforce force 0 pwl(0 {vdd} 100u {vdd} 1.1m {vdd-1.3})
vclose close 0 pwl(0 0 100u 0 101u 1)
sforce force xbias.pmos_gate close 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
.csparam supply={vdd}

.control
save v(xbias.sense) v(xbias.kick) v(xbias.casc_gate) v(force)
+ @m.xbias.xpref.msky130_fd_pr__pfet_01v8[id]
tran 20n 1.1m 0 200n uic
let iref = 1e6*@m.xbias.xpref.msky130_fd_pr__pfet_01v8[id]
let half = supply/2

* running state, 90 us after the ramp
meas tran iref_run_ua find iref at=90u
meas tran sense_run_v find v(xbias.sense) at=90u
meas tran kick_run_v find v(xbias.kick) at=90u
meas tran casc_gate_run_v find v(xbias.casc_gate) at=90u

* trip: the kick falls through half the supply as the forced loop current rises
meas tran iref_trip_ua find iref when v(xbias.kick)=half fall=last
meas tran sense_trip_v find v(xbias.sense) when v(xbias.kick)=half fall=last
let trip_margin = iref_run_ua/iref_trip_ua
echo "trip_margin = $&trip_margin"
.endc
.end
