# Start-up sink's gate riser beside a mirror riser

xsink's gate goes to vdd. It was first taken up on a met3 riser to the vdd strap on the north edge
of the bias, which passed beside the vdd riser of a mirror unit, and Magic's DRC flagged met3.3c
between the two.

Fix: the riser ends on the south mirror row's vdd track, which is vdd already, so it no longer runs
past the mirror's risers. `signoff run signoff/dda_core.toml` is clean with it (no DRC violation,
LVS match of 117 devices).
