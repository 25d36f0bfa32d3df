cubic transfer driven by two tones for the twotone script
* differential output 1.25 x - 0.2 x^3 of the differential source EMF x, with tones at
* 1.0 and 1.1 GHz of -20 dBm and then -30 dBm each, available from 100 ohm
.param tone_v=44.72m
vtone1_p srcp mid_p dc 0 sin(0 {tone_v} 1g 0 0 90)
vtone2_p mid_p 0 dc 0 sin(0 {tone_v} 1.1g 0 0 270)
vtone1_n srcn mid_n dc 0 sin(0 {-tone_v} 1g 0 0 90)
vtone2_n mid_n 0 dc 0 sin(0 {-tone_v} 1.1g 0 0 270)
bout_p outp 0 v = 0.5*(1.25*(v(srcp) - v(srcn)) - 0.2*(v(srcp) - v(srcn))^3)
bout_n outn 0 v = -0.5*(1.25*(v(srcp) - v(srcn)) - 0.2*(v(srcp) - v(srcn))^3)
rload_p outp 0 50
rload_n outn 0 50

.control
echo "tone_hz = 1e9" > twotone_tone.txt
tran 1p 30n 0 1p
write twotone.raw v(outp) v(outn) v(srcp) v(srcn)
tran 1p 20n 0 1p
write twotone_short.raw v(outp) v(outn) v(srcp) v(srcn)
alterparam tone_v=14.14m
reset
tran 1p 30n 0 1p
write twotone_low.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
