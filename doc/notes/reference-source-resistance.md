# Resistance in the reference device's source

On Magic's resistance extraction every tile carried 12.8 to 15.0 % more current at tt than on
the capacitance-only netlist, and the vdd pin 13 % more, while the tiles stayed within 2 % of
each other. The excess came from the bias's reference current, which scales every tile.

Cause: the constant-gm loop compares the source drop of xref, one 5 um finger carrying iref,
with that of xdeg, eight fingers carrying an eighth each, across about 0.13 V on xrdeg. A
resistance in xref's source therefore acts against xrdeg ohm for ohm, and each millivolt there
moves iref by about 1.2 % at tt. xref's source reached vss through a single via1, the row's
0.4 um vss track, a single via2 and a met3 riser, about 12.6 ohm of wiring against about 0.8 ohm
under the lower head of xrdeg. With the finger's own licons the two branches read 27.6 and 16.0
ohm by the kit's figures, which puts iref 1.6 % high. Magic's network added far more, because it
joins a finger's source at one point of the gate edge and sends the whole current through the
two licons beside it, so it put 112 ohm in xref's source against 25 ohm on the xdeg side.

Fix: xref's source strap now has a met1 leg of its own straight down to a foot on the bias's vss
strap, with 27 via1, and the lower head of xrdeg has 24 via1 of its own into the strap. xref's
wiring to the strap is 1.1 ohm. The finger's 14 licons, diffusion and mcons keep 15.0 ohm, which
one finger cannot lose, so the degeneration branch keeps its single via2 and thin lane, and the
two branches read 16.2 and 15.5 ohm at tt. They stay within 1.3 ohm at the kit's high and low
resistance corners, because licons and vias move alike, and within 2.8 ohm from -40 to 85 C.
The layout script carries the arithmetic beside the leg, and a change to either branch's wiring
breaks the match.

On the resistance extraction the tiles still carry 10.7 to 12.9 % more than on the
capacitance-only netlist, because Magic's one-point source model still gives xref 98 ohm. Those
98 ohm and the 25 ohm of the xdeg side, put into the capacitance-only netlist, reproduce the
extraction's tiles within 1 %, and the drawing's own figures move them by 0.06 %. The resistance
extraction therefore overstates the bias current by about 11 %, and reads a single-finger device's
source about six times too high.

Figures from Records, Resistance extraction of the core (Reference source on the strap), with
`make rc-record CORNER=tt` and runs by hand on copies of its capacitance-only run folder.
