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
save vsense_vdd#branch vsense_outp#branch vsense_outn#branch @m.xdut.xcore.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xref.msky130_fd_pr__nfet_01v8[id]
tran 10n $&tstop 0 100n
let last = length(time) - 1
let pins = vsense_vdd#branch + vsense_outp#branch + vsense_outn#branch
let supply_ma = 1000*pins[last]
let start = abs(@m.xdut.xcore.xbias.xstart.msky130_fd_pr__nfet_01v8[id])
let reference = abs(@m.xdut.xcore.xbias.xref.msky130_fd_pr__nfet_01v8[id])
* a floor of 1 nA keeps a dead reference from dividing by zero
let release_pct = 100*start[last]/(reference[last] + 1e-9)
echo "supply_ma = $&supply_ma"
echo "release_pct = $&release_pct"
.endc
.end
