# A fast supply edge overstresses the cascodes when the outputs are unloaded

With the load of the application circuit, a supply edge of 10 ns at ff_cold lifts the outputs
only 30 mV over vdd, and no device of the cells sees more than 1.74 V. With the outputs left
unloaded the same edge rings the chokes to 2.93 V at outp and puts 2.55 V between the gate and
the drain of a cascode, over the 1.95 V operating range of the 1.8 V nfet.

Cause: the drains follow vdd through the 1 uH chokes while the bias is still off and vcas sits
near 0.2 V. The 50 ohm loads behind the 10 nF output blocks damp the chokes, and without them
the choke rings with the drain line's capacitance. Slower edges excite the ring less, though not
steadily: 1.84 V at 20 ns, 1.89 V at 50 ns and 1.86 V at 100 ns.

Fix: no change to the circuit. The datasheet rates the vdd rise time at 100 ns or more, which
holds both with and without the load, and keeps the rating that the design review asked for.

Figures from `make supply-edge` and from `signoff sim signoff/dda.toml supply_edge --corner
ff_cold --at load_ohm=1meg` at edges of 10, 20, 50 and 100 ns, extracted (Records, Supply edges).
