dda two-tone intermodulation, high range
.include spice/dda.spice
.include bench/board.spice

.param tone_ghz=1.0
.param tone_dbm=-20 low_dbm=-30
.param step_ps=1 tolerance=1e-5
.csparam tone_hz={tone_ghz*1e9}
.csparam low={low_dbm}
.csparam step={step_ps*1e-12}
.csparam tolerance={tolerance}

* peak EMF a side of one tone of tone_dbm available from the 100 ohm differential source
.param tone_v={0.5*sqrt(0.8*exp(0.2302585093*tone_dbm))}

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* two tones 100 MHz apart in opposite cosine phase, so the pair starts from zero as a beat
* envelope and leaves no charge on the DC blocks and chokes, whose tails last tens of ns
vtone1_p srcp mid_p dc 0 sin(0 {tone_v} {tone_ghz*1e9} 0 0 90)
vtone2_p mid_p 0 dc 0 sin(0 {tone_v} {tone_ghz*1e9 + 100e6} 0 0 270)
vtone1_n srcn mid_n dc 0 sin(0 {-tone_v} {tone_ghz*1e9} 0 0 90)
vtone2_n mid_n 0 dc 0 sin(0 {-tone_v} {tone_ghz*1e9 + 100e6} 0 0 270)
rsource_p srcp sp 50
rsource_n srcn sn 50

xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

* IM3 at -30 dBm per tone is about 5 uV at the output, so vntol is set well under it
.options vntol=1e-9 abstol=1e-15

.control
echo "tone_hz = $&tone_hz" > twotone_tone.txt
save v(outp) v(outn) v(srcp) v(srcn)
option reltol=$&tolerance
tran $&step 30n 0 $&step
write twotone.raw v(outp) v(outn) v(srcp) v(srcn)

* reset restores the deck's own options, so reltol is set again
alterparam tone_dbm=$&low
reset
option reltol=$&tolerance
tran $&step 30n 0 $&step
write twotone_low.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
