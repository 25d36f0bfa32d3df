stepped 1 GHz tone for the settle script
* the amplitude halves at 20 ns with a 2 ns time constant and returns at 50 ns with 0.8 ns
bamp amp 0 v = time < 20e-9 ? 1 : (time < 50e-9 ? 0.5 + 0.5*exp(-(time - 20e-9)/2e-9) : 1 - 0.5*exp(-(time - 50e-9)/0.8e-9))
ramp amp 0 1meg
boutp outp 0 v = 0.5*v(amp)*sin(6.283185307179586e9*time)
boutn outn 0 v = -0.5*v(amp)*sin(6.283185307179586e9*time)
rloadp outp 0 50
rloadn outn 0 50

.control
tran 5p 80n 0 5p
write settle.raw v(outp) v(outn)
.endc
.end
