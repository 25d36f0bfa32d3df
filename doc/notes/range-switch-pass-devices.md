# Series range switches too weak at ss_cold

A series switch from ib_b into segment B's diode must pass 0.5 mA near 0.8 V. At ss_cold the NMOS
is nearly off there (body effect) and the PMOS is off, so a series switch would have needed more
than 250 um.

Fix: the switches close the diode loop at the gates and carry no DC. In the low range an
identical dump diode takes ib_b at the same voltage, so the mirror in the bias never moves, and a
pull-down holds vbn_b at ground.

Figures from plain ngspice operating points of dda_range at ss_cold, schematic.
