dda noise figure at 1 ghz, high range
.include spice/dda.spice
.include bench/board.spice

vsupply vdd 0 {vdd}
vlevel level 0 {vdd}
xrange level range board_range

* differential source of 2 x 50 ohm; 1 Gohm gives the floating source a DC path
vin srcp srcn dc 0 ac 1
rsource_p srcp sp 50
rsource_n srcn sn 50
rfloat srcn 0 1g noisy=0
xin sp sn inp inn board_in
* enable held high through 1 kohm, as a controller drives it
xenable_pin vdd enable board_range
xdut inp inn outp outn range enable vdd 0 dda
xout outp outn loadp loadn vdd board_out

* noiseless loads, so that only the source and the amplifier count
rload_p loadp 0 50 noisy=0
rload_n loadn 0 50 noisy=0

.control
noise v(loadp,loadn) vin lin 1 1g 1g
setplot noise1
let kelvin = @rsource_p[temp] + 273.15
* source noise at the run's temperature, referred to the standard 290 K
let source = 4*1.380649e-23*kelvin*100
let standard = 4*1.380649e-23*290*100
let total = inoise_spectrum^2
let nf_db = 10*log10(1 + (total - source)/standard)
echo "nf_db = $&nf_db"
.endc
.end
