# The power bench ran with the amplifier off

Once every bench drove the new enable pin, the power bench read 4.3 mW at tt instead of 61 mW.

Cause: the power bench already had a net called enable, the control of the switch that releases
the range pin's driver. The enable pin's 1 kohm source joined that net, so the pin followed the
release control, which sits at 0 V to 150 ns and at 1 V after it.

Fix: the release control is named release. The bench reads 61.3 mW again, and the range_open and
tail_a_range_shift rows read as before.

Figures from `signoff sim signoff/dda.toml power --corner tt --schematic`.
