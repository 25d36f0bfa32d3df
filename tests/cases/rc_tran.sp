differential rc network driven by a 1 GHz tone
vsrcp srcp 0 dc 0 sin(0 0.1 1g)
vsrcn srcn 0 dc 0 sin(0 -0.1 1g)
rsourcep srcp inp 50
rsourcen srcn inn 50
rseriesp inp outp 25
rseriesn inn outn 25
cload outp outn 1p
rloadp outp 0 50
rloadn outn 0 50

.control
tran 2p 30n 0 2p
write tran.raw v(outp) v(outn) v(srcp) v(srcn)
tran 2p 15n 0 2p
write tran_short.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
