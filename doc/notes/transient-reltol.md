# Transient tolerance hides g_m''

On the quasi-static ramp of the cell bench, a behavioural cubic cell with known coefficients came
back with g_m'' 0.7 % low and a g_m' of 0.01 mS/V where there is none.

Cause: a transient point is accepted once it is within reltol (1e-3) of the previous iteration, an
error that is small in the current but not in its third derivative.

Fix: the cell bench and its pytest case set `reltol=1e-6`; the case then matches its closed form
exactly, and the transistor cell moved by less than 0.01 dB.

Figures from the pytest case tests/cases/cell_ramp.sp through measure.post_cell, and from `signoff sim signoff/dda.toml cell` at tt and ff_cold, schematic.
