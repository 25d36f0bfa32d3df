# Gain cell sizing

The gain cell (`dda_cell` in spice/dda_cell.spice) is a cascoded nfet_01v8 differential pair with a cross-coupled compensator pair on the same gates, after the cross-coupled compensator gain cell of *Distributed CMOS Bidirectional Amplifiers: Broadbanding and Linearization Techniques*, section 5.3. The compensator runs at a much lower current density than the main pair, so its third-order transconductance per unit of g_m is larger, and its drains are crossed to the opposite outputs so that it subtracts a little g_m and cancels most of the main pair's g_m''. Each cell is two equal segments, A on vbn_a and B on vbn_b. Each segment has its own main pair, compensator pair, main tail, compensator tail and one cascode per side, which carries that side's main and compensator currents. Pulling vbn_b to 0 V turns segment B off and halves g_m at unchanged current density, so the low range keeps the same cancellation. Each cell also holds the diodes that its tails mirror, one a segment, fed with currents from the bias, so that a vss drop between the bias and a tile moves only headroom.

## Ports

| pin | description |
|---|---|
| gp, gn | gate taps, common mode vg from the gate-line termination |
| dp, dn | drain taps, held near vdd by the off-chip chokes |
| vcas | cascode gate |
| ia | segment A's current from the bias, into the cell's own segment A diode |
| vbn_a | gate of the segment A tails, reached from that diode through xrfilt; the core's MIM on each vbn_a is the filter capacitor |
| ib | segment B's current, which the range switch passes to the segment B diode's drain |
| vbn_b | gate of the segment B diode and tails, joined to ib through the range switch in the high range and pulled to vss in the low range |
| vss | sources and substrate |

## Devices

Every transistor is nfet_01v8 in fingers of 5 um, with junction areas and perimeters from a diffusion length of 0.29 um. Segment B repeats segment A.

| instance | W (um) | nf | L (um) | sizing reason |
|---|---|---|---|---|
| xmain_ap, xmain_an | 70 | 14 | 0.15 | 1.77 mA a device at tt, 25 uA/um, gm/ID near 10 |
| xcomp_ap, xcomp_an | 50 | 10 | 0.15 | worst-corner IIP3 search on the whole cell |
| xcas_ap, xcas_an | 150 | 30 | 0.15 | low Vgs, so the compensator keeps 0.25 V of Vds at 1.7 V |
| xtail_am | 330 | 66 | 0.3 | 3.5 mA at tt from the 0.125 mA tile diode |
| xtail_ac | 40 | 8 | 0.3 | same search as the compensator width |
| xdiode_a, xdiode_b | 10 | 2 | 0.3 | 12.5 uA/um at tt, the tails' reference density |

xrfilt is a res_high_po of 0.69 um by 21.5 um (about 10 kohm) between segment A's diode and its tail gates. It carries no DC, and with the vbn_a bypass and the tail gates it puts a pole near 8 MHz against supply ripple (Records, Supply rejection). Segment B has no filter, because its diode must slew the segment's tail gates within the range settle.

The tails sit at a Vds of 0.25 V while their diode sits at its own Vgs of 0.81 V, and at L = 0.3 um a tail then carries only 86 % of the diode's current density. The main tail therefore has 66 fingers for 3.5 mA a segment, where the nominal ratio of 6.6 would give 53 fingers and only 2.8 mA. The extra current also holds the net g_m at 25 mS after the compensator's share. The cell's schematic carries no wire loads, because the drawn core's extraction supplies its wiring.

## Device tables

`python3 -m sizing.tables tables` sweeps one device of W = 10 um in 2 fingers in plain ngspice with `ngbehavior=hsa`, at every locked corner: nfet_01v8 at L = 0.15 and 0.3 um and pfet_01v8 at L = 0.5 and 1 um. Vgs runs from 0 to 1.8 V in 10 mV steps at 18 values of Vds, with the source and bulk grounded. Current density, gm/ID and gds come from the operating point. Cgg comes from the imaginary gate current of an AC run at 10 MHz, checked against 100 MHz, and fT is the current gain at 100 MHz times 100 MHz. The tables are written to build/tables/ as one CSV file for each device, length and corner.

`python3 -m sizing.tables check` compares one point of the same flow with the signoff bench bench/device.sp (W = 10 um, nf = 2, L = 0.15 um, Vgs 0.85 V, Vds 0.45 V, tt). Both must agree within 1 %.

| figure | sizing run | `signoff sim signoff/dda.toml device --corner tt` |
|---|---|---|
| drain current | 235.4 uA | 235.4 uA |
| Cgg | 12.51 fF | 12.51 fF |

## Bias stand-ins

The sizing benches replace the bias by ideal sources. The cell's own tile diodes are fed with the current that a constant-gm reference would give, and segment B's diode has its gate joined to ib, as the range switch joins them in the high range. A reference nfet_01v8 at L = 0.15 um and the main pair's density must have g_m proportional to 1/R of res_high_po, so its tt value is scaled by R_tt / R at each corner (R from a 1.41 um by 10 um res_high_po), and the tables give the density at that g_m. vg is set in each run so that the main tail's Vds is 0.25 V, as the bias replica does. vcas is 1.475 V at every corner, the middle of the 1.45 to 1.5 V window at 1.7 V.

| corner | R (ohm) | reference density (uA/um) | diode current (mA) | vg (V) |
|---|---|---|---|---|
| tt | 2581 | 25.2 | 0.125 | 1.149 |
| ss_hot | 3002 | 22.3 | 0.111 | 1.156 |
| ss_cold | 2837 | 17.9 | 0.0886 | 1.179 |
| ff_cold | 2164 | 29.1 | 0.144 | 1.120 |

At ss_hot and ss_cold the tile diode (10 um in 2 fingers) needs about 0.5 mV more gate voltage than the 40 um diode of 8 fingers that the stand-ins used before, at the same density, so the tails carry 0.6 to 0.7 % more current. At ff_cold they carry 0.7 % less, and at tt the same. This moves the cell's IIP3 by up to 0.35 dB (ss_hot) against the previous stand-ins. The vbn_a bypass (20 um by 20 um of MIM) is part of the stand-ins, because xrfilt leaves the tail gates to it at RF.

## Compensator

The first cut treats both pairs as pairs on ideal tails with fixed drains. For device derivatives f', f'' and f''' from the tables, a pair has g1 = f' and g3 = f'''/24 - f''^2/(8 f'), and the compensator width follows from equal g3 at a chosen current. It gives 48 to 242 um over the corners and currents, which is only a starting range, because the cascode source moves with the input and the real tails leave their knee.

The compensator is then chosen on the whole cell, with cascodes, real tails and the drains held at vdd. The gates are swept to vg +- v/2 from -0.3 to 0.3 V in 1 mV steps, and the IIP3 of a two-tone of -20 dBm per tone into 100 ohm is taken from the DC transfer with `iip3_from_transfer`. A coarse grid of 5 widths and 3 tail sizes is followed by a finer one of 5 widths in 2.5 um steps and 3 tail sizes around the best coarse point. The cell is scored by its worst corner, and in the finer grid by the least worst corner of the point and its grid neighbours, because the IM3 at this tone level passes through sharp nulls that a small shift in width or bias would lose. Only points with a net g_m of at least 25 mS at tt are taken. The chosen point is 50 um with 8 tail fingers, at 6.46 dBm worst corner and 6.22 dBm with its neighbours.

A compensator tail on a diode of its own, fed with a current that follows 1/R alone, was tried over 4 widths and 3 tail sizes. Its best worst corner was 6.31 dBm, no better than the shared mirror, and it would need two more bias lines and their range switching through the core. The compensator tails therefore share vbn_a and vbn_b with the main tails.

## Results

All figures come from `python3 -m sizing.cell` with the stand-ins above. g_m is the differential transconductance d(I_dp - I_dn)/d(v_gp - v_gn) at zero input, which is also the per-side g_m of the cell. The residual is 100 (g_m''_main + g_m''_comp) / g_m''_main at zero input, from the device currents. Capacitances are per side at 1 GHz, for a differential drive with the other taps at AC ground. The supply current is the total drain current of the cell.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| net g_m, high range (mS) | 25.77 | 22.63 | 23.89 | 29.21 |
| main g_m (mS) | 33.75 | 29.23 | 30.84 | 39.14 |
| compensator g_m (mS) | 7.99 | 6.60 | 6.96 | 9.93 |
| IIP3 at -20 dBm per tone (dBm) | 14.59 | 11.77 | 7.40 | 6.46 |
| residual (%) | -19.4 | -3.3 | -6.4 | -46.9 |
| gate capacitance, high range (fF) | 297.5 | 291.9 | 298.6 | 301.1 |
| drain capacitance, high range (fF) | 155.1 | 160.6 | 160.7 | 144.1 |
| supply current, high range (mA) | 7.95 | 7.13 | 5.65 | 9.00 |
| net g_m, low range (mS) | 12.88 | 11.31 | 11.94 | 14.61 |
| gate capacitance, low range (fF) | 239.5 | 235.5 | 238.0 | 243.7 |
| drain capacitance, low range (fF) | 147.1 | 154.4 | 153.8 | 136.7 |
| supply current, low range (mA) | 3.98 | 3.57 | 2.83 | 4.50 |
| main Vds (V) | 0.379 | 0.355 | 0.327 | 0.421 |
| compensator Vds (V) | 0.276 | 0.246 | 0.244 | 0.327 |
| cascode Vds (V) | 1.166 | 1.090 | 1.119 | 1.224 |

The low range has the same IIP3 as the high range at every corner, since segment A is unchanged and segment B carries no current. Note that the residual at zero input does not rank the corners. At the null the fifth-order term sets the IM3 at -20 dBm per tone, so ff_cold, at -47 %, and tt, at -19 %, are both well compensated at that tone level.

With the compensator tails tied to vss, the same cell gives 2.32, 2.38, -0.02 and 2.71 dBm at tt, ss_hot, ss_cold and ff_cold, with 33.3 to 38.4 mS of g_m.

Moving one stand-in at a time gives the following IIP3 values (dBm).

| change | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tail Vds 0.2 V | 17.17 | 9.30 | 5.83 | 7.00 |
| tail Vds 0.3 V | 10.49 | 17.40 | 10.00 | 6.11 |
| vcas -50 mV | 12.06 | 13.56 | 8.61 | 6.40 |
| vcas +50 mV | 20.40 | 10.45 | 6.56 | 6.56 |

## Running

| command | reads | writes |
|---|---|---|
| `python3 -m sizing.tables tables` | PDK models | build/tables/*.csv, runs in build/sizing/tables/ |
| `python3 -m sizing.tables check` | tables, bench/device.sp through signoff | comparison on stdout |
| `python3 -m sizing.cell` | tables, spice/dda_cell.spice | report on stdout, runs in build/sizing/ |

Every command runs at most two ngspice processes at a time, each on one thread, and exits non-zero when a run fails or a figure is missing. The cell command takes about a minute and a half on an idle machine, and `make cell-sizing` about two minutes with the tables.
