dda start-up from a supply ramp, or after a supply dip from a running state, high range
.include spice/dda.spice
.include bench/board.spice

* a dip from a running state: 50 us after the ramp the supply falls in 100 ns to dip_v, stays
* there for dip_time and comes back in 100 ns. dip_time = 0 leaves the supply up.
.param dip_v=1.0 dip_time=0 dip_at=50u
.param dipping={dip_time > 0 ? 1 : 0}
.param settle_from={tramp + dipping*(dip_at + dip_time + 200n)}
.csparam ramp={tramp}
.csparam settle_from={settle_from}
.csparam dip_start={tramp + dip_at}

vramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
vdip vdd vdd_ramp pulse(0 {dipping*(dip_v - vdd)} {tramp + dip_at} 100n 100n {max(dip_time, 1u)} 1)
xrange vdd range board_range

* sense sources at the amplifier's own pins, so that the board's DC-block charging is not counted
vsense_vdd vdd vdd_pin 0
vsense_outp outp_board outp 0
vsense_outn outn_board outn 0

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd_pin enable board_range
xdut inp inn outp outn range enable vdd_pin 0 dda
xout outp_board outn_board loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.control
* settle window of 200 us after the ramp or the dip, ten time constants of the board's DC blocks
* a slow ramp takes a longer step, which the start-up's microsecond edges still resolve
let tstop = settle_from + 200u
let step_max = ramp/10000
if step_max < 100n
  let step_max = 100n
end
save vsense_vdd#branch vsense_outp#branch vsense_outn#branch v(xdut.xcore.start_source) v(xdut.xcore.ref_top) v(xdut.xcore.ref_drain)
tran 10n $&tstop 0 $&step_max
let pins_ma = 1000*(vsense_vdd#branch + vsense_outp#branch + vsense_outn#branch)
let last = length(time) - 1
let supply_ma = pins_ma[last]

* running current just before a dip, so that a dip starts from a running state
meas tran before_dip_ma find pins_ma at=$&dip_start

* start-up current as a share of iref, from the drops on resistors the bias already has
* start_source sits on four resistors equal to xrmatch, which carries iref
let start = abs(v(xdut.xcore.start_source))/4
let reference = abs(v(xdut.xcore.ref_top) - v(xdut.xcore.ref_drain))
* a floor of 1 uV keeps a dead reference from dividing by zero
let release_pct = 100*start[last]/(reference[last] + 1e-6)
echo "supply_ma = $&supply_ma"
echo "release_pct = $&release_pct"
.endc
.end
