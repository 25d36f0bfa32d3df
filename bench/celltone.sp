dda gain cells: two-tone of the core's cells with ideal gate drive, high range
* the model takes each cell from a DC sweep; this repeats the cells' two-tone at a chosen
* frequency, with no line, to show how far their IM3 moves with frequency
.param tone_ghz=1.0 tone_mv=46.4
.csparam tone_hz={tone_ghz*1e9}
.csparam step={1/(tone_ghz*1e9*400)}
.csparam stop={30/(tone_ghz*1e9)}

vsupply vdd 0 {vdd}
vlevel range 0 {vdd}

* tones at f and 1.1 f, each of tone_mv differential peak, about the core's own vg; cosine
* phases start the pair from zero
vtone1 tone1 0 dc 0 sin(0 {tone_mv*0.5e-3} {tone_ghz*1e9} 0 0 90)
vtone2 tone2 0 dc 0 sin(0 {tone_mv*0.5e-3} {tone_ghz*1.1e9} 0 0 270)
esum_p drive_p vg tone1 0 1
esum_n drive_n vg tone1 0 -1
eadd_p gp drive_p tone2 0 1
eadd_n gn drive_n tone2 0 -1

* drain taps at the supply, as the chokes hold them
vdrain1p d1p 0 {vdd}
vdrain1n d1n 0 {vdd}
vdrain2p d2p 0 {vdd}
vdrain2n d2n 0 {vdd}
vdrain3p d3p 0 {vdd}
vdrain3n d3n 0 {vdd}
vdrain4p d4p 0 {vdd}
vdrain4n d4n 0 {vdd}

* enable held high through 1 kohm, as a controller drives it
renable vdd enable 1k
xcore gp gn gp gn gp gn gp gn d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd 0 dda_core

* the IM3 sits about 60 dB under the tones
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
echo "tone_hz = $&tone_hz" > celltone_tone.txt
tran $&step $&stop 0 $&step
let current = i(vdrain1n) - i(vdrain1p)
let drive = v(gp) - v(gn)
write celltone.raw current drive
.endc
.end
