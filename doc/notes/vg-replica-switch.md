# Where the vg replica is opened

The vg replica must not conduct in power-down, so that vg keeps its charge. Two places to open
it were compared with a short in their place.

Cause: a switch at the replica's foot, between its tail and vss, puts 5 to 10 mV into the
replica's tail source. The loop holds the replica's current and moves vg by 23 to 41 mV to do
it, and the supply current by 1.4 to 1.5 %. A switch at the top, between vg and the cascode replica's
drain, runs as a follower with only 0.6 V of gate drive and drops 0.16 to 0.41 V, but the cascode
replica keeps 0.24 V or more, so the main replica does not see it.

Fix: the switch is at the top (xrep_switch, nfet, 10 um). vg moves by at most 2.2 mV against the
short at the four locked corners.

Figures from an operating-point deck of the whole amplifier with enable high, schematic, at tt,
ss_hot, ss_cold and ff_cold.
