# Drain-line padding widened the ripple at the corners

With the drain line padded by MIM to the gate line's section capacitance, as first planned, the
high-range ripple was 1.46 dB at ss_hot and 1.51 dB at ff_cold against a limit of 1.5 dB, whatever
the section inductances.

Cause: the res_high_po terminations follow the resistor corner (42 to 58 ohm), so at 0.1 GHz the
gain follows them while at 3 GHz it follows the lines, and the gain tilts by about 1.3 dB at ss_hot
and the other way at ff_cold. The MIM corner (about 14 %) moves the drain line's impedance so that
it adds to that tilt at both corners. With ideal padding the sum of the two corners' ripple fell
from 2.86 to 2.77 dB, and with no padding to 2.57 dB.

Fix: the drain line has no padding. Its inductance was cut to 1.0 nH for the cells' own 0.17 pF of
drain capacitance, and the gate line's raised to 1.2 nH. The ripple is now 0.09 dB at tt, 1.23 dB
at ss_hot and 1.33 dB at ff_cold.

Figures from `signoff sim signoff/dda.toml sp` at each corner on copies of the project with the line parameters changed, schematic.
