# One device a finger made the extracted benches slow

Magic writes one device for each finger, so the extracted core holds 1,908 transistors, which
merge into 96. On signoff's own extraction the sp bench took 33 s and the tran bench 112 s at
tt. Scaled to every bench at four corners, with the start-up faults at every corner and ramp,
those timings put a CI run near the 30 minutes that CI aims at (an estimate, not a run).

Fix: `make extract` runs Magic's extraction through `layout/extract.toml` (a configuration of its
own, because `signoff extract` refuses one whose extracted netlist does not exist yet) and then
`layout/merge_fingers.py`, which joins the fingers whose gate, bulk, length, finger width and pair
of source and drain nets agree into one device with nf fingers. Areas and perimeters add and the
wiring capacitors pass unchanged, so the merged netlist keeps every junction and wire of the
layout. Both configurations name it as their extracted netlist, and signoff holds it to the
schematic by LVS and to Magic's capacitance. The sp and tran benches take 14 s and 15 s, and
`.ci/run` on a clean clone took 2.5 minutes (4 min 37 s once the model bench, which runs about a
minute at each corner, was added).

The merge does not give exactly the figures of the netlist a finger at a time, because the
models treat a multi-finger device a little differently. At tt the least high-range gain is
7.92 dB merged against 7.95 dB, and the ripple 0.146 dB against 0.116 dB, so the merged netlist
reads slightly worse on the tightest row.

Figures from `signoff sim signoff/dda.toml sp --corner tt` and `tran`, with and without the
`extracted` key, on the extracted core.
