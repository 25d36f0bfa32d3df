dda output compression of one tone, high range, with the cells' device voltages
.include spice/dda.spice
.include bench/board.spice

.param tone_ghz=1.0 tone_dbm=-20
.param step_ps=2 ramp_ns=2 stop_ns=60
.csparam tone_hz={tone_ghz*1e9}
.csparam step={step_ps*1e-12}
.csparam tstop={stop_ns*1e-9}

* peak EMF a side of tone_dbm available from the 100 ohm differential source
.param tone_v={0.5*sqrt(0.8*exp(0.2302585093*tone_dbm))}
.param ramp={ramp_ns*1e-9}

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* the tone rises under a raised-cosine envelope, so that a large one leaves no net charge on the
* DC blocks. the cells' mean current still rises with the drive, and the drains recover from
* that step through the chokes and loads in about 20 ns, so the record runs 60 ns
bsource_p srcp 0 v = {tone_v}*sin(6.283185307*{tone_ghz*1e9}*time)*0.5*(1 - cos(3.141592654*min(time, {ramp})/{ramp}))
bsource_n srcn 0 v = {-tone_v}*sin(6.283185307*{tone_ghz*1e9}*time)*0.5*(1 - cos(3.141592654*min(time, {ramp})/{ramp}))
rsource_p srcp sp 50
rsource_n srcn sn 50

xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out
rload_p loadp 0 50
rload_n loadn 0 50

.control
echo "tone_hz = $&tone_hz" > compression_tone.txt

* cell nets by their extracted names (xcellK_net); the schematic names them xcellK.net instead
save v(outp) v(outn) v(srcp) v(srcn) v(xdut.xcore.vcas)
+ v(xdut.d1p) v(xdut.d1n) v(xdut.g1p) v(xdut.g1n)
+ v(xdut.xcore.xcell1_xp_a) v(xdut.xcore.xcell1_xn_a) v(xdut.xcore.xcell1_sm_a) v(xdut.xcore.xcell1_sc_a)
+ v(xdut.xcore.xcell1_xp_b) v(xdut.xcore.xcell1_xn_b) v(xdut.xcore.xcell1_sm_b) v(xdut.xcore.xcell1_sc_b)
+ v(xdut.d2p) v(xdut.d2n) v(xdut.g2p) v(xdut.g2n)
+ v(xdut.xcore.xcell2_xp_a) v(xdut.xcore.xcell2_xn_a) v(xdut.xcore.xcell2_sm_a) v(xdut.xcore.xcell2_sc_a)
+ v(xdut.xcore.xcell2_xp_b) v(xdut.xcore.xcell2_xn_b) v(xdut.xcore.xcell2_sm_b) v(xdut.xcore.xcell2_sc_b)
+ v(xdut.d3p) v(xdut.d3n) v(xdut.g3p) v(xdut.g3n)
+ v(xdut.xcore.xcell3_xp_a) v(xdut.xcore.xcell3_xn_a) v(xdut.xcore.xcell3_sm_a) v(xdut.xcore.xcell3_sc_a)
+ v(xdut.xcore.xcell3_xp_b) v(xdut.xcore.xcell3_xn_b) v(xdut.xcore.xcell3_sm_b) v(xdut.xcore.xcell3_sc_b)
+ v(xdut.d4p) v(xdut.d4n) v(xdut.g4p) v(xdut.g4n)
+ v(xdut.xcore.xcell4_xp_a) v(xdut.xcore.xcell4_xn_a) v(xdut.xcore.xcell4_sm_a) v(xdut.xcore.xcell4_sc_a)
+ v(xdut.xcore.xcell4_xp_b) v(xdut.xcore.xcell4_xn_b) v(xdut.xcore.xcell4_sm_b) v(xdut.xcore.xcell4_sc_b)
tran $&step $&tstop 0 $&step
write compression.raw
.endc
.end
