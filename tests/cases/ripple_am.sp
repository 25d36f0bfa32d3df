ripple bench's record with known sidebands, node ripples and a slow start tail
* carrier of 200 mV at 1 GHz with a lower sideband at -40 dBc and an upper one at -50 dBc
vcarrier out side_1 dc 0 sin(0 0.2 1g)
vlower side_1 side_2 dc 0 sin(0 2m 0.9g)
vupper side_2 tail dc 0 sin(0 0.632456m 1.1g)
vtail tail 0 exp(50m 0 0 20n 1 1)

* 10 mV on the supply, 0.27 mA into the pins, and tile k's gates at k x 0.1 mV and k x 0.05 mV
vsupply supply 0 dc 1.8 sin(1.8 10m 100meg 0 0 90)
ipins 0 pin_node dc 0 sin(0 0.27m 100meg 0 0 45)
vsense pin_node 0 0
va1 vbn_a1 0 dc 0.8 sin(0.8 0.1m 100meg)
va2 vbn_a2 0 dc 0.8 sin(0.8 0.2m 100meg)
va3 vbn_a3 0 dc 0.8 sin(0.8 0.3m 100meg)
va4 vbn_a4 0 dc 0.8 sin(0.8 0.4m 100meg)
vb1 vbn_b1 0 dc 0.8 sin(0.8 0.05m 100meg)
vb2 vbn_b2 0 dc 0.8 sin(0.8 0.1m 100meg)
vb3 vbn_b3 0 dc 0.8 sin(0.8 0.15m 100meg)
vb4 vbn_b4 0 dc 0.8 sin(0.8 0.2m 100meg)

.control
tran 2p 30n 0 2p
let pins = vsense#branch
write ripple.raw v(out) v(supply) pins v(vbn_a1) v(vbn_a2) v(vbn_a3) v(vbn_a4) v(vbn_b1) v(vbn_b2) v(vbn_b3) v(vbn_b4)
.endc
.end
