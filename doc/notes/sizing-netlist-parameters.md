# Parameterised sizes changed the sizing runs

A device written with `w={p} nf={q}` in a sizing deck gave about 2 % more current and 0.7 mV more
Vth at ss than the same sizes written as numbers, which moved the compensator search by up to
0.3 dB. A second trap: `reset` after `alterparam` dropped the saved `@m...[id]` vectors, so the
device currents came back stale.

Fix: every sizing run writes a netlist with numeric sizes, and the search no longer uses
`alterparam`.

Figures from sizing runs of `make cell-sizing` at ss, schematic.
