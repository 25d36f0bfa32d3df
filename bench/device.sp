nfet_01v8 reference point for the sizing tables

vds d 0 0.45
vgs g 0 dc 0.85 ac 1
xdev d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
op
let id_ua = -i(vds) * 1e6
echo "id_ua = $&id_ua"

* gate current at 10 and 100 MHz, cgg from the lower one
ac dec 1 10meg 100meg
let cgg_ff = imag(-i(vgs)[0]) / (2 * pi * 10e6) * 1e15
echo "cgg_ff = $&cgg_ff"
.endc
.end
