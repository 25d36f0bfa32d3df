# Gate fingers contacted at one end

The first drawing of the pair rows contacted each 5 um gate finger at its south end only, through
a head of its own in one of two tiers. Every simulation carried an 8 ohm estimate at each gate tap,
which assumed both ends. The drawing gave about 21 ohm a tap:

| term | ohm |
|---|---|
| 48 fingers fed at one end, 1607 ohm / 3 / 48 | 11.2 |
| one licon a finger | 3.2 to 3.5 |
| 0.15 um necks between the two tiers of heads | about 3 |
| strap and vias | about 3.7 |

With rgate at 21 ohm and the sections left at 1.2 nH (gate) and 1.0 nH (drain), ripple_hi at ss_hot
read 1.604 dB against the 1.5 dB limit (extracted, `signoff sim signoff/dda.toml sp`, rgate set in a
scratch copy of `spice/dda.spice`).

Cause: a finger fed at one end presents a third of its resistance, a finger fed at both ends a
twelfth, and the heads added their own licon and neck per finger. The estimate was never computed
from the drawing.

Fix: every finger of the pair rows now runs into a poly bar at each end of the diffusion. Each bar
has a row of licons to a li1 strip. The south strip drops through mcons, a met1 strip and via1
along its whole length into the south gate track. The north strip is reached through an mcon and
a met1 riser in each of the 23 gaps between islands, because the S/D straps cover the rest, and
the risers land on a second gate track on the S/D side. Both tracks meet on the met4 gate tap. The
layout script computes the tap's resistance from the kit's sheet and cut values (6.21 ohm typical,
8.32 ohm at the wire models' high-resistance corner), prints its terms and stops if rgate in
`spice/dda.spice` differs by more than 0.05 ohm. The arithmetic is written beside rgate.

Gate resistance alone does not set the ripple, though. With the sections re-tuned (1.1 nH gate,
1.3 nH drain), the one-end drawing at 21 ohm reaches 1.26 dB at ss_hot and 1.27 dB at ff_cold with a
least gain of 6.84 dB at ss_cold, because the resistance damps the high-frequency rise of the
low-resistor corners (see *Gate bars and the ripple*). The both-end drawing is kept because the
rules of *Distributed driver amplifier: architecture*, section Resistance of the drawing, require
it, and because it holds the noise figure at ss_hot at 7.19 dB.
