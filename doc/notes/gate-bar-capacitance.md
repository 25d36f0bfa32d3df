# Gate bars and the ripple

The first drawing with both ends contacted joined the dummy stripes in the gaps between islands
to both gate bars and widened both gate tracks to 1.2 um. Its gate resistance came to 5.80 ohm a
tap, but the wiring on each gate tap grew from 25 fF to 87 fF in Magic's extraction, and the
gatecap bench read 386 fF a side at each gate tap at tt against 322 fF with the one-end heads.
With the sections at 1.2 nH and 1.0 nH, ripple_hi at ss_hot read 1.72 dB and the least gain at
ss_cold fell to 6.41 dB.

Cause: the resistor corners tilt the gain in opposite directions. The terminations set the gain
at 0.1 GHz, while the tail currents, and with them g_m, follow 1/R of the bias resistor, so at
3 GHz, where the line impedance sets the gain, a high-resistor corner reads low and a low-resistor
corner high. The section inductances tilt every corner alike, so they can only share the spread
between ss_hot and ff_cold, and the sum of their two ripples stays nearly constant along a sweep.
That sum grows with the wire capacitance of the gate tap and falls slowly with the gate
resistance:

| drawing | wiring on a gate tap (fF) | rgate (ohm) | sections where the two meet, gate and drain (nH) | sum of the two ripples (dB) |
|---|---|---|---|---|
| one end, heads in two tiers | 25 | 21 | 1.1 and 1.3 | 2.53 |
| the same with the 8 ohm estimate | 25 | 8 | 1.0 and 1.2 | 2.57 |
| both ends, stripes on the bars, 1.2 um tracks | 87 | 5.80 | 0.9 and 1.6 | 2.68 |
| both ends, no gap stripes, 0.5 um tracks | 63 | 6.21 | 0.955 and 1.4 | 2.65 |

At fixed sections the sum moves by about +0.002 dB per fF of gate wiring and -0.006 dB per ohm of
gate resistance.

Fix: the gap stripes are left out. Joined to the bars they carried about 16 fF of each tap, and
every finger sits beside a gap, so all fingers keep the same poly surroundings without them. The
gate tracks are back at 0.5 um (9 fF less, 0.4 ohm more). With 63 fF of wiring the gatecap bench
reads 361 fF a side at tt, and the sections re-tuned to 0.955 nH (gate) and 1.4 nH (drain) give
1.31 dB at ss_hot and 1.33 dB at ff_cold with the least gain at ss_cold held at 6.81 dB.

The bars, with their licon rows, li1 strips, risers and the second gate track, add about 38 fF to
the 25 fF of the one-end drawing, so a ripple of 1.3 dB or less at every corner is out of reach of
the section inductances with this drawing. Fewer risers (every second gap) save only 4 fF.

Figures from `signoff sim signoff/dda.toml sp --corner CORNER --at dda_lgate=... --at
dda_ldrain=...` and `gatecap --corner tt`, on the extracted core. The wiring figures are the sum of
Magic's coupling capacitors on g1p in `build/extracted/dda_core.merged.spice`. The one-end rows were
run on the drawing as it stood before the bars, with rgate set in a scratch copy of
`spice/dda.spice`.
