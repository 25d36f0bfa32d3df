# Section inductances after extraction

The sections are tuned on the extracted core with the drawn gate resistance (6.21 ohm a tap). At
1 GHz the gatecap bench reads 361 fF a side at each gate tap in the high range (303 fF in the low
range) and 174 fF at each drain tap. With 0.1 pF of spiral ends and 30 fF of wire, the gate line
sits near 44 ohm and the drain line near 68 ohm with the chosen sections.

The resistor corners tilt the gain in opposite directions, and the section inductances tilt every
corner alike, so a tuning can only share the spread between ss_hot and ff_cold (see *Gate bars and
the ripple*). A lower gate inductance lowers the sum of the two ripples a little, and a higher
drain inductance raises the gain of the slow corners. Near the chosen point:

| gate, drain (nH) | ripple tt (dB) | ss_hot (dB) | ss_cold (dB) | ff_cold (dB) | least gain, ss_cold (dB) | S22 worst (dB) |
|---|---|---|---|---|---|---|
| 1.2, 1.0 (first drawing of the bars, 5.80 ohm) | 0.500 | 1.724 | 1.437 | 1.010 | 6.41 | -14.7 |
| 1.11, 1.2 | 0.142 | 1.337 | 1.054 | 1.331 | 6.79 | -11.4 |
| 1.12, 1.2 | 0.125 | 1.320 | 1.037 | 1.350 | 6.81 | -11.4 |
| 1.07, 1.25 | 0.134 | 1.325 | 1.042 | 1.337 | 6.80 | -10.9 |
| 0.95, 1.4 | 0.144 | 1.323 | 1.040 | 1.321 | 6.80 | -9.5 |
| 0.955, 1.4 | 0.135 | 1.313 | 1.029 | 1.332 | 6.81 | -9.5 |
| 0.96, 1.4 | 0.126 | 1.303 | 1.019 | 1.343 | 6.82 | -9.5 |

The lines are at 0.955 nH and 1.4 nH, the smallest worst ripple (1.332 dB at ff_cold) that keeps
the least gain at the 6.81 dB of the previous tuning. S22 is not a locked row; the drain line's
higher impedance takes its worst case from -14.7 dB with 1.0 nH drain sections to -9.5 dB at
ff_cold, and 1.12 nH with 1.2 nH would give -11.4 dB for 0.02 dB more ripple.

The previous tuning (1.2 nH and 1.0 nH) was made with the 8 ohm estimate and 322 fF gate taps, and
put ss_hot and ff_cold at 1.307 and 1.300 dB.

Figures from `signoff sim signoff/dda.toml sp --corner CORNER --at dda_lgate=... --at
dda_ldrain=...` and `gatecap --corner tt`, on the extracted core.
