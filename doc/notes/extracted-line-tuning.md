# Section inductances after extraction

On the extracted core the high-range gain at tt falls by 0.14 dB from 0.1 to 3 GHz (ripple
0.146 dB, against 0.017 dB on the schematic without wire estimates), because the drawn taps carry
more capacitance. At 1 GHz the gatecap bench reads 322 fF a side at each gate tap against 298 fF
on the schematic, and 174 fF against 155 fF at each drain tap in the high range. Most of the drain
tap's wiring couples its straps to the cascode sources beside them.

The inductances were swept on the extracted core (gate line 1.2 to 1.35 nH, drain line 0.9 to
1.1 nH). The section inductances move every corner's tilt the same way, while the resistor
corners tilt the gain in opposite directions, so a flat tt curve puts the worst ripple at ff_cold.

| gate, drain (nH) | ripple tt (dB) | ss_hot (dB) | ff_cold (dB) | ss_cold (dB) | least gain (dB) |
|---|---|---|---|---|---|
| 1.2, 1.0 | 0.146 | 1.307 | 1.300 | 1.039 | 6.79 |
| 1.25, 1.0 | 0.067 | 1.233 | 1.385 | 0.962 | 6.86 |
| 1.3, 1.0 | 0.029 | 1.161 | 1.466 | 0.889 | 6.93 |
| 1.25, 1.05 | 0.035 | 1.140 | 1.477 | 0.868 | 6.95 |
| 1.2, 0.95 | 0.243 | 1.402 | 1.204 | 1.136 | 6.69 |

The lines stay at 1.2 and 1.0 nH, where ss_hot and ff_cold meet at 1.31 dB, the smallest worst
ripple of the sweep. Flattening tt (1.3 and 1.0 nH) would leave only 0.03 dB of margin at ff_cold.

Figures from `signoff sim signoff/dda.toml sp --corner CORNER --at dda_lgate=... --at
dda_ldrain=...` on the extracted core, `make compare` and `make gatecap` (extracted, and with
`--schematic`).
