cubic cell driven by two tones for the celltone script
* current 0.025 u - 0.4 u^3 of the differential drive u, tones at 1.0 and 1.1 GHz of 46.4 mV each
bdrive udrive 0 v = 46.4m*(cos(2*pi*1g*time) - cos(2*pi*1.1g*time))
bcurrent icell 0 v = 0.025*v(udrive) - 0.4*v(udrive)^3

.control
echo "tone_hz = 1e9" > celltone_tone.txt
tran 1p 30n 0 1p
let current = v(icell)
let drive = v(udrive)
write celltone.raw current drive
.endc
.end
