dda bias start-up: running reference current and the loop current at which the start-up lets go
.include spice/dda_bias.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 vbn_a ib_b vg vcas start_source ref_top ref_drain dda_bias
vib ib_b 0 0.8
xbyp_vg vg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xbyp_vbn_a vbn_a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbyp_vcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
