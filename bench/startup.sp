dda start-up from a supply ramp, high range
.include spice/dda.spice
.include bench/board.spice
.csparam ramp={tramp}

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xrange vdd range board_range

* sense sources at the amplifier's own pins, so that the board's DC-block charging is not counted
vsense_vdd vdd vdd_pin 0
vsense_outp outp_board outp 0
vsense_outn outn_board outn 0

rsource_p sp 0 50
rsource_n sn 0 50
xin sp sn inp inn board_in
xdut inp inn outp outn range vdd_pin 0 dda
xout outp_board outn_board loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.control
* settle window of 200 us after the ramp, ten time constants of the board's DC blocks
let tstop = ramp + 200u
save vsense_vdd#branch vsense_outp#branch vsense_outn#branch v(xdut.xcore.start_source) v(xdut.xcore.ref_top) v(xdut.xcore.ref_drain)
tran 10n $&tstop 0 100n
let last = length(time) - 1
let pins = vsense_vdd#branch + vsense_outp#branch + vsense_outn#branch
let supply_ma = 1000*pins[last]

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
