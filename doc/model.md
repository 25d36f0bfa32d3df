# Amplifier model

The model in `model/` computes the gain, ripple, S11, noise figure and input IP3 of the whole
amplifier in both ranges from a handful of runs of the extracted core at one corner. It is run by
the command bench `model` of `signoff/dda.toml`, which simulates the decks `bench/model_core.sp`,
`bench/model_amp.sp` and `bench/model_tones.sp` through the corner's `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, and so always reads the netlist that signoff checks against the schematic.

## Inputs from the core

| quantity | run | use |
|---|---|---|
| differential drain current of each cell against its differential gate voltage | 60 ms quasi-static ramp of -0.3 to 0.3 V on all gates about vg, drains held at vdd, `reltol=1e-6` | polynomial i = c0 + c1 u + ... + c5 u^5, fitted over the cell's own two-tone peak swing |
| gate-tap and drain-tap admittance a side | AC run of 0.1 to 3 GHz in 50 MHz steps, 0.5 V a side on all gates (drains held), then on all drains (gates held) | shunt admittance at each tap, real and imaginary part |
| differential drain-current noise of each cell | `.noise` at 1 GHz with the gates held | noise current at each drain tap |
| gate and drain termination, four res_high_po legs a side | AC run at each line's DC level | termination impedance of the corner |
| IM3 current of each cell | transient two-tone with ideal gate drive about vg, drains held at vdd, lower tone at 0.5, 1.0, 1.5, 2.0 and 2.5 GHz, tones 100 MHz apart, each at the largest tone that a cell sees on the lines | third-order kernel of each cell, interpolated between the five runs |

The ramp takes the place of a `.dc` sweep because the bias needs gmin stepping at every point of a
sweep under `ngbehavior=hsa` (note dc-sweep-gmin-stepping). The coefficients are named after the
transconductance and its derivatives at zero input: g_m = c1, g_m' = 2 c2, g_m'' = 6 c3,
g_m''' = 24 c4 and g_m'''' = 120 c5. The fifth-order term is kept because the compensator nulls
most of the third: at typical and -20 dBm per tone, c5 u^5 is about 0.6 times c3 u^3 at the peak
of the swing (`signoff sim signoff/dda.toml model --corner tt`).

The passive parts are read from the netlists by `model/parts.py`: the section inductances
(`dda_lgate`, `dda_ldrain`) with the loss of `spice/dda_ind.spice` (Q = 10 at 2 GHz) and its
50 fF and 20 ohm to substrate at each end, the 8 ohm gate resistance and the 30 fF of wire at each
tap from `spice/dda.spice`, and the board's DC blocks and chokes from `bench/board.spice`.

## Equations

The vg node and the drain termination's centre tap are virtual grounds for a differential signal,
so one side of the amplifier, with its terminations to ground and a 50 ohm port, gives every
differential figure. Each line is solved by nodal analysis at every grid frequency
(`model/network.py`). The gate line gives the gate voltage of cell k for a source EMF E a side,
a_k = v_g,k / E. The drain line gives the load voltage for a current into drain tap k,
z_k = v_load / i_k. A cell's drain current a side is half its differential current, and the
differential gate voltage is u_k = 2 v_g,k, so

    S21 = 2 v_load / E = -2 sum_k z_k c1_k a_k

S11 comes from the input impedance of the gate line at the port. The noise figure at 1 GHz adds
the Nyquist current of every lossy branch (4 k T Re Y at the corner's temperature: spiral loss,
substrate, gate resistance, terminations) through its transfer to the load, and each cell's drain
noise through z_k, against the source's 4 k (290 K) 50 ohm, as the noise bench does.

For two tones of -20 dBm available power each, at f1 and f2 = f1 + 100 MHz, the differential gate
phasors of cell k are U1 = 2 E a_k(f1) and U2 = 2 E a_k(f2), with E = 44.7 mV. The DC transfer
alone would give the cell's differential current at 2 f1 - f2 as

    I_IM3,k = U1^2 conj(U2) (3/4 c3 + c5 (5/4 |U1|^2 + 15/8 |U2|^2))

The cells' IIP3 falls with frequency, which a memoryless form cannot show. The bench `celltone`
(`signoff sim signoff/dda.toml celltone --corner tt --at tone_ghz=0.01,0.1,1.0,2.5`, extracted,
46.4 mV a tone) gives +11.90, +11.00, +9.44 and +8.92 dBm for the cells alone with the lower tone
at 10 MHz, 100 MHz, 1 GHz and 2.5 GHz, and at ss_hot (`--corner ss_hot --at tone_ghz=0.01,1.0,2.5
--at tone_mv=49`) +15.48 dBm at 10 MHz against +9.93 and +7.64 dBm at 1 and 2.5 GHz. The model therefore takes the IM3 from the cells' own
two-tone:

    I_IM3,k = K_k(f1) U1^2 conj(U2),    K_k = I_IM3 / (U1^2 conj(U2)) of the cell's two-tone

Each cell's product reaches the load through z_k at its own frequency, so the products add with
the phases that the two lines give them. The upper product at 2 f2 - f1 follows in the same way
with its own kernel. The input IP3 is P_tone + 10 log10(|V_fund| / |V_IM3|), with the fundamental
taken from the linear term and the larger of the two products. It is computed for f1 from 0.5 to
2.5 GHz in 100 MHz steps, and `iip3_min_dbm` is the least value in the high range. The bench also
prints the IIP3 from the DC form (`iip3_dc_*`), to show what the frequency dependence costs.

The specification has the model take each cell's g_m, g_m' and g_m'' from DC sweeps. The model
still does so for the gain, the noise figure and the DC form, but its IIP3 row uses the kernels,
because the DC form reads up to 13.4 dB above the transistors (Records, Two-tone of the whole
amplifier). The DC form's least value, +6.27 dBm at ss_cold (`signoff run`, extracted core),
also meets the +3 dBm limit, so the choice decides the margin and not the verdict.

## What the model leaves out

Each cell's g_m is its DC value, so the phase lag of the cascode node and of the compensator's
crossing is left out of the gain. The transistor gain falls faster with frequency than the
model's. The kernels are taken with the drains held at vdd and the gates driven about vg by ideal
sources, so the drain line's swing at the cascodes and the common-mode products that the lines
and their bypasses return to the cells are not in the IM3. A kernel is taken at one level, the
largest tone of any cell, and scaled by the cube of each cell's own tones. The gate and drain tap
admittances are taken with every cell driven in phase, so coupling between cells through the core
is not represented.

## Agreement

The bench prints the model's high-range gain at 1 GHz minus that of a transistor AC run of the
whole amplifier on the same grid (`model.gain_error_db`, limit 0.5 dB). In
`signoff sim signoff/dda.toml model` on the extracted core the difference is 0.03 to 0.04 dB in
the high range and 0.02 to 0.12 dB in the low range over the locked corners. Away from 1 GHz the
model reads higher, by 0.19 dB at 3 GHz at typical, because it leaves out the phase of g_m. Its
noise figure at 1 GHz is within 0.02 dB of the noise bench at every corner, and its S11 within
0.2 dB of the sp bench.

Against transistor two-tones of the whole amplifier at the same corner and frequency (Records,
Two-tone of the whole amplifier), the model's IIP3 is within 0.3 dB at tt, ss_hot and ss_cold and
reads 0.9 to 1.4 dB high at ff_cold. The DC form alone reads 0.45 to 13.4 dB high, most at ss_hot,
where the DC null is deepest. Its fifth-order fit matches a two-tone through the sampled DC
transfer within 0.04 dB at every corner (`model.fit_error_hi_db`, -0.01 dB at tt), so that
difference is in what a DC transfer leaves out, not in the fit.
