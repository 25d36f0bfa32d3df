# Amplifier model

The model in `model/` computes the gain, ripple, S11, noise figure and input IP3 of the whole
amplifier in both ranges from runs of the extracted core at one corner. Each line is solved by
nodal analysis on a 50 MHz grid from 0.1 to 3 GHz, and the cells are placed on the lines as
Norton current sources with their own tap admittances.

## Equations

The vg node and the drain termination's centre tap are virtual grounds for a differential signal,
so one side of the amplifier, with its terminations to ground and a 50 ohm port, gives every
differential figure. The gate line gives the gate voltage of cell k for a source EMF E a side,
a_k = v_g,k / E. The drain line gives the load voltage for a current into drain tap k,
z_k = v_load / i_k. A cell's drain current a side is half its differential current, and the
differential gate voltage is u_k = 2 v_g,k, so

    S21 = 2 v_load / E = -2 sum_k z_k c1_k a_k

where the cell's DC transfer, fitted over its own two-tone peak swing, is

    i = c0 + c1 u + c2 u^2 + c3 u^3 + c4 u^4 + c5 u^5

with g_m = c1, g_m' = 2 c2, g_m'' = 6 c3. S11 comes from the input impedance of the gate line at
the port. The noise figure at 1 GHz adds the Nyquist current of every lossy branch (4 k T Re Y at
the corner's temperature) through its transfer to the load, and each cell's drain noise through
z_k, against the source's 4 k (290 K) 50 ohm.

For two tones of P dBm available power each, at f1 and f2 = f1 + 100 MHz, the differential gate
phasors of cell k are U1 = 2 E a_k(f1) and U2 = 2 E a_k(f2). The cell's differential current at
2 f1 - f2 is written with a third- and a fifth-order kernel:

    I_IM3,k = U1^2 conj(U2) (3/4 K3,k + K5,k (5/4 |U1|^2 + 15/8 |U2|^2))

For a memoryless cell K3 = c3 and K5 = c5, which is the DC form. The model takes K3 and K5 from a
two-tone of the cells at two levels instead. Each run gives the ratio
R = I_IM3 / (U1^2 conj(U2)) at its own weight W = 5/4 |U1|^2 + 15/8 |U2|^2, and two runs give

    K5 = (R_a - R_b) / (W_a - W_b),    K3 = 4/3 (R_a - K5 W_a)

The fundamental compresses in the same way. For a memoryless cell the current at f1 is

    I_1,k = c1 U1 (1 + M3 (3/4 |U1|^2 + 3/2 |U2|^2) + M5 (5/8 |U1|^4 + 15/4 |U1|^2 |U2|^2 + 15/8 |U2|^4))

with M3 = c3 / c1 and M5 = c5 / c1. From the cells' two-tone the model takes the ratio
Y = I_1 / U1 at both levels and fits Y = Y0 (1 + M3 W1) with W1 = 3/4 |U1|^2 + 3/2 |U2|^2, so
M3 = (Y_a - Y_b) / (Y0 (W1,a - W1,b)) and M5 = 0, because two levels cannot part the
fundamental's third and fifth order. The linear term stays c1 U1, as in the gain.

The upper product at 2 f2 - f1 and the upper tone have their own kernels, with U1 and U2
exchanged. The kernels are fitted at lower tones of 0.5, 1.0, 1.5, 2.0 and 2.5 GHz and
interpolated linearly between them (real and imaginary parts). Each cell's currents reach the load
through z_k at their own frequencies, so they add with the phases that the two lines give them:

    V_1 = -sum_k z_k(f1) I_1,k / 2,    V_IM3 = -sum_k z_k(2 f1 - f2) I_IM3,k / 2

The input IP3 is P + 10 log10(|V_1| / |V_IM3|), with the fundamental the mean of both tones and
the larger of the two products. It is computed for f1 from 0.5 to 2.5 GHz in 100 MHz steps, and
`iip3_min_dbm` is the least value in the high range.

### DC form with the common-source nodes

A DC sweep holds each pair's common-source node at its DC impedance Z(0) for the even-order
current of the pair, while at RF the node sees Z at the tone spacing and at twice the tone. The
second form corrects the DC kernel for this. The node voltage on the DC sweep is
v_s = b0 + b2 u^2 + ..., and b2 = Z(0) a2 / 2 defines a2. The pair's own third-order term from
its node is -a2^2 Z, so each pair p of cell k adds

    dK3 = s_p a2,p^2 (Z_p(0) - (2 Z_p(f1 - f2) + Z_p(2 f1)) / 3)

to c3, with s_p = +1 for the main pair and -1 for the cross-coupled compensator, and
Z(f1 - f2) = conj(Z(f2 - f1)). The fifth-order kernel stays c5, and the fundamental compresses
as the DC transfer's. The bench prints this form as `iip3_source_*` and the plain DC form as
`iip3_dc_*`. Neither sets a row.

## Inputs from the core

| quantity | run | use |
|---|---|---|
| differential drain current of each cell against its differential gate voltage | 100 ms quasi-static ramp of -0.5 to 0.5 V on all gates about vg, drains held at vdd, `reltol=1e-6` | c0 to c5 over the cell's two-tone peak swing |
| gate-tap and drain-tap admittance a side | AC run of 0.1 to 3 GHz in 50 MHz steps, 0.5 V a side on all gates (drains held), then on all drains (gates held) | shunt admittance at each tap |
| differential drain-current noise of each cell | `.noise` at 1 GHz with the gates held | noise current at each drain tap |
| gate and drain termination | AC run of one side's legs at each line's DC level, legs and size read from the line netlists | termination impedance of the corner |
| currents of each cell at the tones and the IM3 products | transient two-tone at the tone level and 6 dB under it (below) | K3, K5 and M3 of each cell |
| common-source node of each pair | the same ramp, then AC current injection at 1 kHz and from 50 MHz to 5.2 GHz, gates and drains held | b2, Z(0), Z(f) |

The ramp covers the peak swing of -10 dBm per tone (294 mV at typical, run `tt_-10`) and takes
the place of a `.dc` sweep because the bias needs gmin stepping at every point of a sweep under
`ngbehavior=hsa` (note dc-sweep-gmin-stepping).

In the cells' two-tone (`bench/model_tones.sp`) each cell's gates are driven about vg with its own
tones, U1 and U2 from the model's gate line at the tone level, and its drain taps sit on the
drain line of `spice/dda.spice` with the 30 fF tap wires, the board's output parts and 50 ohm
loads. The upper tone starts in antiphase, so each drive rises from near zero. The record is 20 ns
with at least 200 steps a period of the upper tone, and the phasors are read over the last 10 ns,
one period of the spacing. A tap's pin current holds the cell's drain admittance working on the
line's voltage at that tap, which the model's drain line already holds, so the Norton current at
each tone and product frequency f is

    I_k(f) = I_pin,k(f) - Y_drain,k(f) V_tap,k(f)

The passive parts are read from the netlists by `model/parts.py`: the section inductances
(`dda_lgate`, `dda_ldrain`) with the loss of `spice/dda_ind.spice` (Q = 10 at 2 GHz) and its
50 fF and 20 ohm to substrate at each end, the 8 ohm gate resistance and the 30 fF of wire at each
tap from `spice/dda.spice`, the board's DC blocks and chokes from `bench/board.spice`, the
termination legs (four res_high_po of 5.73 by 2.24 um a side) from the line netlists, and each
cell's pairs and their common-source nodes from `spice/dda_cell.spice`.

## Running the model

The command bench `model` of `signoff/dda.toml` runs the decks `bench/model_core.sp`,
`bench/model_amp.sp`, `bench/model_source.sp` and `bench/model_tones.sp` through the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so it always reads the netlist that signoff checks
against the schematic. The tone level is the bench parameter `tone_dbm`, -20 dBm unless set. It
must lie from -40 to -7 dBm, because the two-tone peak of -7 dBm per tone, about 440 mV at
ss_hot (scaled from 98 mV at -20 dBm in run `ss_hot_-20`), is the most that the ramp of -0.5 to
0.5 V covers with margin:

    signoff sim signoff/dda.toml model --corner tt --at tone_dbm=-10

One run takes about 3.5 minutes on one core. `make model-twotone` runs the model and the
transistor two-tone (`twotone` bench, lower tones at 1.0, 1.7 and 2.5 GHz) at each case of
`MODEL_CASES` one after the other, and prints the comparison table of the records.

| figure | meaning |
|---|---|
| `iip3_min_hi_dbm`, `iip3_min_dbm` | model IIP3, least from 0.5 to 2.5 GHz, high range (row `iip3`) |
| `iip3_1g_hi_dbm`, `iip3_1g7_hi_dbm`, `iip3_2g5_hi_dbm` | model IIP3 with the lower tone at 1.0, 1.7 and 2.5 GHz |
| `iip3_source_*` | DC form with the common-source nodes |
| `iip3_dc_*` | DC form |
| `gain_difference_hi_db`, `gain_error_db` | model minus transistor AC gain at 1 GHz (row `model_agreement`) |
| `fit_error_hi_db` | cell 1's DC-form IIP3 from the polynomial minus a two-tone through its sampled DC transfer |
| `swing_hi_mv` | largest two-tone peak of any cell's differential gate voltage |
| `tone_dbm` | tone level of the run |

The low range prints the same figures with `lo` in place of `hi`.

## What the model leaves out

Each cell's g_m is its DC value, so the phase lag of the cascode node and of the compensator's
crossing is left out of the gain, and the transistor gain falls faster with frequency than the
model's. The fundamental's compression is fitted as third order alone. The cells' gates are
driven by ideal sources in their two-tone, so the gate line's own IM3 voltage is not returned to
the gates. The tap admittances are taken with every cell driven in phase, so coupling between
cells through the core is not represented.

## Agreement

Against the transistor AC run of the whole amplifier, the model's high-range gain at 1 GHz is
within 0.03 to 0.07 dB at the locked corners and the crossing ff_hot_lowres (`model.gain_error_db`,
limit 0.5 dB, runs of `make model-twotone`, extracted core). Its noise figure at 1 GHz is within
0.02 dB of the noise bench at every corner, and its S11 within 0.2 dB of the sp bench.

Against the transistor two-tone of the whole amplifier (Records, Model against the two-tone), the
model's IIP3 at -20 dBm per tone is within 0.53 dB at every locked corner and at ff_hot_lowres,
and within 0.08 dB at ff_cold. It reads 0.18 to 0.28 dB high at typical with -10 dBm per tone.
The DC form with the common-source nodes is within 0.70 dB at tt, ss_hot, ss_cold and
ff_hot_lowres, and the plain DC form reads up to 16.3 dB high at ss_hot, where the compensator's
DC null is deepest.

The specification has the model take each cell's g_m, g_m' and g_m'' from DC sweeps. The model
does so for the gain, the noise figure and both DC forms, but its IIP3 takes each cell's IM3 from
the cells' two-tone, because that form is the closer one at ff_cold, where the DC form with the
common-source nodes reads 0.87 to 0.98 dB high. This is a deviation from the specification's
wording (Design review, R29).
