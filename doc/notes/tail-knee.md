# Tails short of their mirror ratio

With the main tail at the nominal ratio of 6.6 to its 0.5 mA diode (53 fingers), the cell gave
2.8 mA a segment and a net g_m of 22.7 mS instead of 25 mS.

Cause: the tails sit at 0.25 V of Vds while the diode sits at its own Vgs of 0.81 V, and at
L = 0.3 um a tail in its knee carries only 86 % of the diode's current density.

Fix: the main tail has 66 fingers, 3.5 mA a segment at tt.

Figures from `make cell-sizing` (bias stand-ins around the schematic cell).
