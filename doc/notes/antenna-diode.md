# Antenna diode on the range pin

The first antenna diode was placed beside the range buffer's nfet and strapped on met1 to that
gate's poly head. `make antenna` still flagged the range net at metal2 with the same ratio
(437.2 against 400).

Cause: at the metal2 step Magic's check follows the first gate it meets on the net, here the pfet
buffer's, and counts that gate's own track and the pin's lane, not the nfet side where the diode
sat. Its partial model lets a diode tie down only the metal that is joined to the diode at that
step.

Fix: the diode sits in the gap west of the nmos buffer, directly under the range lane, with its
via1 straight onto the lane. `make antenna` then reports no violation and no feedback area.

A second failure came with it. Magic writes the diode as `area=5e+11 perim=3e+06` in its own
units, which ngspice simulates as a diode of hundreds of microfarads that leaks about 1 mA at
0.9 V of reverse bias. signoff's extracted netlist rewrites it as `area=0.5 perim=3` (um2 and um),
and the schematic uses those values, so LVS matches and the simulated diode is 0.58 fF with pA of
leakage.

Figures from `make antenna` on the core before and after the move, and from ngspice runs of the
diode alone in a scratch deck that is not kept.
