# Floating dummy poly slowed the extracted core tenfold

The first drawing of the core left the dummy poly stripes at the row ends and between islands
unconnected. Magic extracted each of them as a net of its own (271 nets, 1,952 coupling
capacitors), and signoff tied each to ground through 1e15 ohm. With the fingers merged, the sp
bench took 129 s and the tran bench 399 s at tt, against 14 s and 15 s for the schematic.

Cause: every floating stripe couples to the gate, source and drain nets on both sides, so the
capacitance matrix filled in and each frequency point and time step factored a nearly dense
matrix. A floating gate stripe is poor practice in any case, because its potential is undefined.

Fix: every dummy stripe now has a poly head of its own between the diffusion and the row's tap
strip, tied by li1 to the strip (vss for an nfet row, vdd for a pfet row). The heads need 0.235 um
from licon to p diffusion (licon.9 with psdm.5a) and 0.19 um to any diffusion (licon.14), so the
tap strip moved from 0.3 to 0.65 um off the diffusion. The extracted core has no floating net
left and 483 wiring capacitors, and the sp and tran benches take 14 s and 15 s at tt.

Figures from `signoff sim signoff/dda.toml sp --corner tt` and `tran`, timed with `time`, on the
extracted core.
