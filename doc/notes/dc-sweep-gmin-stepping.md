# DC sweep of the core needs gmin stepping at every point

The cell bench first swept the gate drive with `.dc` from -0.3 to 0.3 V in 1 mV steps. With the
real bias in the core, every one of the 601 points failed its Newton iterations from the previous
point and fell back on gmin stepping, so one sample took about 110 s and the noise of the stepping
showed as a spurious g_m' of about 1.2 mS/V at ss_cold.

Cause: not fully found. The same sweep converges at once with ideal bias sources or without
`ngbehavior=hsa`, which signoff sets. Under hsa it also converged when a stronger pull-up held the
start-up sense node at 28 mV instead of 3 mV, so the nearly grounded sense node is the likely
trigger. Raising itl2, gmin, rshunt or the tolerances did not change it. The operating point, AC,
noise and transient analyses are unaffected.

Fix: the cell bench takes the transfer from a 60 ms quasi-static ramp in a transient, which moves
about 10 pA through a picofarad of gate. One sample now takes about 1.4 s and g_m' is below
1e-6 mS/V.

Figures from `signoff sim signoff/dda.toml cell` and plain ngspice reruns of its deck, schematic.
