Records
=======

Runs outside CI whose results the design relies on. Each names the command that made it.

Cell mismatch at the extreme corners
------------------------------------

``make cell-mismatch`` runs the cell bench (``signoff sim signoff/dda.toml cell --samples 10``) at
ss_cold and ff_cold. The locked row runs its 10 samples at typical only. The figure is the worst
of the four cells, IIP3 of a two-tone at -20 dBm per tone through the cell's DC transfer, limit
+3 dBm. The first run was made on the schematic of the first circuit, which still carried wire
estimates inside the core and printed the compensator's residual from device probes. The second
is on the extracted core, where device probes name nothing, so the residual is left to
``make cell-sizing``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst sample, schematic (dBm)
     - Worst sample, extracted (dBm)
     - Best sample, extracted (dBm)
     - g_m per side, extracted (mS)
   * - tt (the locked row)
     - 8.96
     - 8.71
     - 22.6
     - not printed by ``signoff run``
   * - ss_cold
     - 4.32
     - 4.42
     - 11.49
     - 21.2 to 24.1
   * - ff_cold
     - 5.87
     - 5.68
     - 8.38
     - 26.8 to 29.4

The margin at ss_cold is 1.4 dB on the extracted core, the smallest of the three. The schematic
run gave a residual g_m'' of -34 to -14 % at tt, -14 to +5 % at ss_cold and -53 to -31 % at
ff_cold. Note that the residual at zero input does not rank the corners, because at the null the
fifth-order term sets the IM3 at this tone level. The tt figures are from ``signoff run`` of
``signoff/dda.toml`` (extracted) and of the first circuit (schematic).

The table above is the design in which every tile shared one tail gate. With every tile on its
own diodes, ``make cell-mismatch`` on the extracted core gives a worst sample of +2.72 dBm at
ss_cold (sample 9, best +14.60 dBm, g_m per side 19.9 to 24.8 mS) and +5.29 dBm at ff_cold (best
+9.50 dBm, g_m per side 25.8 to 29.9 mS), and the locked row at tt reads +7.47 dBm (``signoff run``,
extracted). The ss_cold draw under +3 dBm is the reference device's mismatch that the cell yield
record below traces, which moves all four cells of a draw together. The added devices reorder the
draws of the netlist, so these 10 samples are not the first design's 10.

Cell yield at ss_cold
---------------------

The project row ``cell_yield`` runs the cell bench with 30 mismatch draws at ss_cold and judges
the mean less three sigma of the worst cell's IIP3 (at least +3 dBm). A row has no seed of its
own, so ``signoff run`` draws samples 1 to 30, and ``--seed N`` draws N0001 onward. The runs are
``signoff sim signoff/dda.toml cell --corner ss_cold --schematic`` with ``--samples`` and
``--seed`` as given, on the schematic of the current design and, for the previous design (the
netlists as they stood before the tile currents, one vbn_a for all tiles), on the same command
in a scratch copy of them. The figures are the worst of the four cells in each draw.

.. list-table::
   :header-rows: 1

   * - Design, draws
     - Mean (dBm)
     - Sigma (dB)
     - Mean less 3 sigma (dBm)
     - Least (dBm), draw
     - Draws under +3 dBm
   * - current, 1 to 30 (the row)
     - 7.28
     - 2.67
     - -0.74
     - 2.34, 19
     - 1
   * - current, seed 1, 30 draws
     - 6.74
     - 2.43
     - -0.53
     - 2.72, 10003
     - 2
   * - current, seed 2, 100 draws
     - 6.74
     - 2.32
     - -0.21
     - 2.81, 20049
     - 1
   * - current, seed 3, 100 draws
     - 7.17
     - 3.11
     - -2.15
     - 2.69, 30051
     - 2
   * - previous, 1 to 30
     - 7.17
     - 2.25
     - +0.43
     - 4.03, 1
     - 0
   * - previous, seed 2, 100 draws
     - 7.88
     - 3.49
     - -2.60
     - 2.22, 20018
     - 3
   * - previous, seed 3, 100 draws
     - 7.17
     - 2.99
     - -1.80
     - 3.04, 30058
     - 0

The row misses in both designs, by 2.6 to 5.6 dB, and the tile currents did not change that: over the
same 200 draws of seeds 2 and 3 the current design has 3 draws under +3 dBm and the previous one
3. The distribution is skewed upward, because a draw that moves a cell towards the compensator's
null gains up to 10 dB, and 7 to 16 of 100 draws read above +11 dBm. Those draws widen the sigma
that the row judges. The mean less three times the deviation of the draws below the mean alone
is still only +0.3 to +1.4 dBm.

The locked row ``cell_balance`` (10 draws at tt) reads +6.47 dBm in the current design against
+8.79 dBm in the previous one. That is a change of draws, not of design: the added devices
reorder the mismatch draws of the netlist, and 100 draws of seed 2 at tt give a least of
+7.14 dBm in the current design and +7.15 dBm in the previous one.

The spread comes from the bias, not from the cells. In scratch runs on copies of the row's 30
decks, the mismatch of chosen devices was scaled by their ``mult`` instance parameter, which
enters only the kit's mismatch terms (as 1/sqrt(W L mult)), so every other device keeps its
draw. With mult = 1e8 a device has no mismatch, and with mult = 16 it matches as a device of 16
times its area would. The first line repeats the row exactly.

.. list-table::
   :header-rows: 1

   * - Mismatch left out or scaled, the same 30 draws
     - Mean (dBm)
     - Sigma (dB)
     - Mean less 3 sigma (dBm)
     - Least (dBm)
   * - none (the row)
     - 7.28
     - 2.67
     - -0.74
     - 2.34
   * - compensator pairs
     - 7.30
     - 2.69
     - -0.75
     - 2.35
   * - compensator tails
     - 7.25
     - 2.68
     - -0.79
     - 2.33
   * - main pairs
     - 7.28
     - 2.68
     - -0.74
     - 2.33
   * - main tails
     - 7.27
     - 2.63
     - -0.61
     - 2.40
   * - cascodes
     - 7.28
     - 2.67
     - -0.74
     - 2.34
   * - compensator pairs and every tail at 4 times their area
     - 7.28
     - 2.66
     - -0.70
     - 2.37
   * - tile diodes
     - 8.22
     - 3.52
     - -2.34
     - 2.79
   * - pmos mirror of the bias
     - 7.37
     - 2.52
     - -0.20
     - 3.06
   * - vg replica
     - 7.29
     - 2.71
     - -0.85
     - 2.40
   * - xdeg
     - 7.21
     - 2.56
     - -0.48
     - 2.36
   * - xref
     - 6.66
     - 1.38
     - +2.52
     - 4.60
   * - beta multiplier core (xref, xdeg, xref_cas, xdeg_cas, xpcasc, xcasc_diode)
     - 6.45
     - 0.99
     - +3.49
     - 4.62
   * - the same core at 16 times its area
     - 6.67
     - 1.40
     - +2.46
     - 3.98
   * - the same core at 64 times its area
     - 6.55
     - 1.15
     - +3.10
     - 4.29

xref, one 5 um finger at L = 0.15 um, sets every tail current of the die through the constant-gm
loop, so its threshold mismatch moves all four cells together along the compensator's null at
ss_cold (design note *Cell yield set by the reference device*). The compensator and the tails are not the lever.
No device was changed for this record.

Three attempts at the row were made on the schematic, in scratch copies of the netlists, on the
row's own draws 1 to 30 (``signoff sim signoff/dda.toml cell --corner ss_cold --schematic
--samples 30 --seed 0``). None is kept in the design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mean (dBm)
     - Sigma (dB)
     - Mean less 3 sigma (dBm)
     - Least (dBm)
   * - 1. compensator pairs and every tail at 4 times their area (the table above)
     - 7.28
     - 2.66
     - -0.70
     - 2.37
   * - 2. the reference loop drawn at 4 times its width and current (xref 4 fingers, xdeg 32,
       xref_cas and xdeg_cas 16, xpdiode and xpref 128 fingers, xrdeg, xrmatch and the four
       start-up legs at w = 11.4 um, so the tiles keep their currents), xrdeg l = 7.75 um to
       restore the nominal IIP3 of +7.5 dBm
     - 7.08
     - 1.91
     - +1.35
     - 4.08
   * - 3. attempt 2 with the vg replica at 4 times its width and current (xmain_rep, xcas_rep,
       xtail_rep 4 fingers, xdiode_rep 8, xp_vg and xp_rep 4 times, xrtail at a quarter), xrdeg
       l = 7.75, 7.5 and 7.25 um
     - 5.98, 7.05, 8.35
     - 1.32, 1.78, 1.93
     - +2.02, +1.71, +2.56
     - 3.61, 4.21, 4.92

Attempt 2 with xrdeg at 8 um (nominal +6.4 dBm) gives a mean of 5.72 dBm, a sigma of 0.97 dB and
+2.83 dBm on 100 draws of seed 2, with a least of 3.86 dBm and no draw under +3 dBm, against
three such draws in 200 for the design as drawn. The sigma falls with the reference's area, but
the draws that land near the compensator's null still reach +14 dBm, and moving the nominal
current up towards the null raises the mean and the sigma together, so the best of the three
attempts is +2.56 dBm. With the reference free of mismatch the row reads +3.49 dBm, which bounds
what the bias can give. The row stays open with that analysis in ``signoff/pending``.

Bias at the locked corners
--------------------------

``make bias CORNER=...`` (``signoff sim signoff/dda.toml bias``), the bias and range switch under
four tile stand-ins, schematic. Each stand-in has the tile diodes, xrfilt and segment A and B
tails of ``dda_cell`` and the core's vbn_a bypass, with the tail drains held at 0.25 V. The bench
has no mismatch samples, so the four tiles print the same currents (a spread under 1e-10 %).
The figures come from the current design, in which each tile has diodes of its own and the vg
replica a diode of its own (the last row).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - reference current (uA)
     - 118.3
     - 108.1
     - 80.1
     - 129.8
   * - segment A current, sum of the four tiles (mA)
     - 0.505
     - 0.462
     - 0.343
     - 0.552
   * - segment A tail current of one tile (mA)
     - 4.00
     - 3.70
     - 2.72
     - 4.29
   * - vg (V)
     - 1.177
     - 1.200
     - 1.139
     - 1.136
   * - vcas (V)
     - 1.468
     - 1.502
     - 1.356
     - 1.406
   * - tail replica Vds (V)
     - 0.277
     - 0.290
     - 0.217
     - 0.258
   * - bias supply current, with the eight tile currents (mA)
     - 1.52
     - 1.39
     - 1.03
     - 1.67
   * - replica diode current (mA)
     - 0.126
     - 0.115
     - 0.086
     - 0.138

vcas follows vg, so at ss_cold it is 1.36 V rather than the 1.45 to 1.5 V first planned. The main
pair still sits at least 0.11 V above its Vdsat at every corner, which is what vcas must ensure.

Against the bias of one shared 40 um diode (the same bench run on the netlists as they stood
before the tile currents, with four cells' tails on one vbn_a), the bias supply current is
0.126 mA higher at tt, the replica's own diode, and the tail current per um of tail width is the
same at tt, 0.5 % higher at ss_hot, 0.8 % higher at ss_cold and 0.7 % lower at ff_cold. The tile
diode of 2 fingers sits about 0.5 mV from the 8-finger diode at the same density at the three
extreme corners (Gain cell sizing, Bias stand-ins). vg and vcas move by at most 0.13 %.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` runs each block's shortest bench once at the crossings of the specification's
ranges that the four locked corners leave out, through ``bench/crossings.toml`` (the locked rows
and benches of ``signoff/dda.toml`` with six more corners). It simulates the extracted core by
default, and the schematic with ``CROSSING_VIEW=--schematic``. The cell and start-up benches run
their mismatch samples at every crossing, because their rows ask for them. A missed row that
``signoff/pending`` lists is recorded and does not stop the run.

The present design, with the gate fingers contacted at both ends, the drawn rgate of 6.21 ohm and
sections of 0.955 nH and 1.4 nH (Drawn gate resistance), from ``make crossings`` on the extracted
core (27 min 52 s on one core):

.. list-table::
   :header-rows: 1

   * - Figure, extracted core, drawn rgate
     - ss, 1.7 V, -40 C, low R and C
     - ff, 1.7 V, 85 C, low R and C
     - ff, 1.7 V, 85 C, high R and C
     - ss, 1.9 V, 85 C, low R and C
     - ff, 1.9 V, -40 C, high R and C
     - ff, 1.9 V, 85 C, low R and C
   * - reference current (uA)
     - 119.7
     - 179.8
     - 122.0
     - 166.5
     - 88.1
     - 191.4
   * - vcas (V)
     - 1.436
     - 1.585
     - 1.524
     - 1.644
     - 1.328
     - 1.690
   * - supply power, high range (mW)
     - 57.8
     - 89.1
     - 60.5
     - 93.5
     - 46.1
     - 107.5
   * - least gain 0.1 to 3 GHz, high range (dB)
     - 7.00
     - 6.52
     - 6.36
     - 7.39
     - 6.92
     - 6.97
   * - ripple 0.1 to 3 GHz, high range (dB)
     - 1.31
     - 0.90
     - 1.32
     - 1.00
     - 0.89
     - 0.93
   * - range step at 1 GHz (dB)
     - 5.93
     - 5.74
     - 5.78
     - 5.93
     - 5.87
     - 5.75
   * - S11, high / low range (dB)
     - -23.7 / -28.7
     - -21.6 / -30.5
     - -14.2 / -16.6
     - -22.3 / -32.9
     - -14.9 / -17.7
     - -21.7 / -30.7
   * - Rollett K, high / low range
     - 39 / 53
     - 35 / 47
     - 37 / 53
     - 38 / 52
     - 39 / 53
     - 34 / 44
   * - common-mode K, high / low range
     - 1.30 / 1.55
     - 1.36 / 1.66
     - 2.42 / 3.07
     - 1.37 / 1.56
     - 2.70 / 3.19
     - 1.55 / 1.84
   * - transient gain at 1 GHz (dB)
     - 7.29
     - 6.72
     - 7.45
     - 7.61
     - 7.64
     - 7.17
   * - least current after a supply ramp (mA)
     - 34.0
     - 52.4
     - 35.6
     - 49.2
     - 24.3
     - 56.6
   * - least current after a ramp or dip, 50 mismatch draws (mA)
     - 25.2
     - 44.5
     - 29.9
     - 40.2
     - 18.6
     - 48.0
   * - start-up trip margin (running over trip reference current)
     - 9.38
     - 19.68
     - 13.33
     - 18.98
     - 4.15
     - 17.31
   * - worst cell IIP3 of 10 samples (dBm)
     - 3.52
     - 5.43
     - 8.52
     - 4.46
     - 4.88
     - 5.24
   * - cell IIP3, mean less three sigma of 30 samples (dBm)
     - 2.06
     - 5.12
     - 6.99
     - 3.95
     - 1.06
     - 4.98


Every locked row holds at every crossing, with two known exceptions. The supply power at ff,
1.9 V and 85 C with low resistors is 107.5 mW, over the 100 mW that the specification sets at
typical only, as in the earlier runs below, so the target ends with an error after its last
bench. The cell yield row (mean less three sigma of 30
draws) reads +2.06 dBm and +1.06 dBm at the two ss-like crossings, as at the locked ss_cold corner
where it stands open in ``signoff/pending``. The worst ripple is 1.32 dB, at ff, 1.7 V, 85 C with
high resistors. On the schematic the same lines give 1.55 dB at ss, 1.7 V, -40 C with low
resistors (``signoff sim bench/crossings.toml sp --corner ss_cold_lowres --schematic``), because
the schematic's gate taps lack the bars' wiring, and the schematic is no longer the view the lines
are tuned for.

The two tables below are earlier runs. The first is from the schematic of ``dda_core`` as it stood
before the core was drawn, with wire estimates inside it. The second is from the extracted core
with the gate fingers contacted at one end, the 8 ohm estimate and sections of 1.2 nH and 1.0 nH.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.7 V, -40 C, low R and C
     - ff, 1.7 V, 85 C, low R and C
     - ff, 1.7 V, 85 C, high R and C
     - ss, 1.9 V, 85 C, low R and C
     - ff, 1.9 V, -40 C, high R and C
     - ff, 1.9 V, 85 C, low R and C
   * - reference current (uA)
     - 119.7
     - 179.8
     - 122.0
     - 166.5
     - 88.1
     - 191.4
   * - vcas (V)
     - 1.437
     - 1.584
     - 1.523
     - 1.645
     - 1.327
     - 1.689
   * - supply power, high range (mW)
     - 57.2
     - 89.1
     - 60.5
     - 92.8
     - 46.2
     - 107.4
   * - least gain 0.1 to 3 GHz, high range (dB)
     - 6.99
     - 6.55
     - 6.56
     - 7.39
     - 7.05
     - 6.99
   * - ripple 0.1 to 3 GHz, high range (dB)
     - 1.26
     - 0.95
     - 1.15
     - 0.96
     - 0.80
     - 0.98
   * - range step at 1 GHz (dB)
     - 5.92
     - 5.75
     - 5.78
     - 5.93
     - 5.86
     - 5.76
   * - S11, high / low range (dB)
     - -20.0 / -15.5
     - -21.8 / -16.8
     - -18.0 / -18.1
     - -21.0 / -16.2
     - -19.5 / -19.5
     - -21.7 / -16.8
   * - Rollett K, high / low range
     - 189 / 557
     - 79 / 232
     - 104 / 314
     - 187 / 543
     - 182 / 558
     - 76 / 224
   * - common-mode K, high / low range
     - 1.46 / 2.66
     - 1.47 / 3.01
     - 2.81 / 6.31
     - 1.49 / 2.56
     - 3.22 / 7.05
     - 1.81 / 3.19
   * - transient gain at 1 GHz (dB)
     - 7.28
     - 6.76
     - 7.55
     - 7.61
     - 7.73
     - 7.21
   * - least current after a supply ramp (mA)
     - 33.7
     - 52.4
     - 35.6
     - 48.9
     - 24.3
     - 56.5
   * - most start-up current after a ramp (% of iref)
     - 0.020
     - 0.010
     - 0.007
     - 0.011
     - 0.013
     - 0.0004
   * - worst cell IIP3 of 10 samples (dBm)
     - 4.24
     - 5.61
     - 9.29
     - 4.89
     - 6.24
     - 5.42

On the extracted core the bias, power and start-up figures are those of the schematic to within
0.01 mA, and the others are:

.. list-table::
   :header-rows: 1

   * - Figure, extracted core
     - ss, 1.7 V, -40 C, low R and C
     - ff, 1.7 V, 85 C, low R and C
     - ff, 1.7 V, 85 C, high R and C
     - ss, 1.9 V, 85 C, low R and C
     - ff, 1.9 V, -40 C, high R and C
     - ff, 1.9 V, 85 C, low R and C
   * - least gain 0.1 to 3 GHz, high range (dB)
     - 6.99
     - 6.55
     - 6.43
     - 7.39
     - 6.97
     - 6.99
   * - ripple 0.1 to 3 GHz, high range (dB)
     - 1.25
     - 0.88
     - 1.29
     - 0.95
     - 0.87
     - 0.91
   * - range step at 1 GHz (dB)
     - 5.94
     - 5.76
     - 5.80
     - 5.95
     - 5.89
     - 5.77
   * - S11, high / low range (dB)
     - -21.3 / -16.5
     - -23.3 / -18.0
     - -18.0 / -18.1
     - -22.4 / -17.3
     - -19.5 / -19.5
     - -23.3 / -17.9
   * - Rollett K, high / low range
     - 64 / 69
     - 54 / 60
     - 58 / 70
     - 61 / 67
     - 65 / 71
     - 52 / 57
   * - common-mode K, high / low range
     - 1.56 / 2.37
     - 1.40 / 2.30
     - 2.93 / 4.65
     - 1.64 / 2.25
     - 3.40 / 5.22
     - 1.73 / 2.52
   * - transient gain at 1 GHz (dB)
     - 7.27
     - 6.74
     - 7.53
     - 7.60
     - 7.71
     - 7.19
   * - most start-up current after a ramp (% of iref), first start-up
     - 0.003
     - 0.001
     - 0.003
     - 0.005
     - 0.004
     - 0.005
   * - least current after a supply ramp (mA), start-up that senses the loop current
     - 33.7
     - 52.4
     - 35.6
     - 48.9
     - 24.3
     - 56.5
   * - most start-up current after a ramp (% of iref), start-up that senses the loop current
     - 1.0e-10
     - 2.6e-06
     - 3.8e-06
     - 9.6e-07
     - 7.8e-10
     - 2.5e-06
   * - start-up trip margin (running over trip reference current), schematic of the bias
     - 9.38
     - 19.7
     - 13.3
     - 19.0
     - 4.15
     - 17.3
   * - worst cell IIP3 of 10 samples (dBm)
     - 4.20
     - 5.63
     - 9.22
     - 4.86
     - 6.78
     - 5.42

The start-up rows were run again on the extracted core after the start-up was changed to sense
the loop's current (``signoff sim bench/crossings.toml startup --corner CROSSING --samples 0``),
and the trip margin comes from ``make trip`` at each crossing (Start-up trip point below).

Every locked row but one holds at every crossing, on the schematic and on the extracted core.
The supply power at ff, 1.9 V and 85 C with low resistors is 107.4 mW, because the constant-gm
bias raises the currents as the resistors fall and mobility drops. The specification bounds power
at typical only (61.0 mW), so this is the maximum that the datasheet must give beside the typical
figure. The open range pin and segment A's tail gate held their project rows at every crossing
(no shift of the supply current with the pin open, at most 0.002 mV on vbn_a).

The lowest cell IIP3 is +4.24 dBm at ss, 1.7 V, -40 C with low resistors on the schematic and
+4.20 dBm on the extracted core, 1.2 dB above the limit and within 0.3 dB of the locked ss_cold
corner (+4.32 and +4.42 dBm). The fall of the nominal IIP3 that a review of the first circuit
expected where transistors and resistors sit at opposite corners is there (on the schematic the
samples' best figure drops from +10.6 dBm at ss_cold to +7.6 dBm), but the worst sample does not
move, so no bias or sizing change was made for it.

Two-tone of the whole amplifier
-------------------------------

``make twotone`` runs the two-tone bench (``signoff sim signoff/dda.toml twotone --corner tt``)
on the extracted core at typical, with tones at 1.0 and 1.1 GHz. ``make twotone-corners`` runs it
at the four locked corners with the lower tone at 1.0 GHz and at 2.5 GHz
(``signoff sim signoff/dda.toml twotone -j 2 --at tone_ghz=1.0,2.5``). The bench drives the whole
amplifier in the high range through the board parts of the transient bench. Two tones 100 MHz
apart, each of -20 dBm available power from a 100 ohm differential source (44.72 mV peak EMF a
side), feed 50 ohm loads a side, and the run is repeated at -30 dBm per tone. The post script
takes the tones and the IM3 products of v(outp) - v(outn) over the last 10 ns of a 30 ns record,
one period of the tone spacing. The tone power is taken from the source EMF over the same window,
and the IIP3 is referred to it. The bench has no row, so it gates nothing, and
``signoff run signoff/dda.toml`` lists it among the benches that no row uses and does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower tone (GHz)
     - IIP3 at -20 dBm (dBm)
     - IM3 at -20 dBm (dBc)
     - Tone gain (dB)
     - IIP3 at -30 dBm (dBm)
     - IM3 slope, -30 to -20 dBm (dB/dB)
   * - tt
     - 1.0
     - 9.23
     - -58.46
     - 8.08
     - 6.84
     - 2.53
   * - tt
     - 2.5
     - 8.99
     - -57.97
     - 7.96
     - 7.84
     - 2.77
   * - ss_hot
     - 1.0
     - 9.63
     - -59.26
     - 8.10
     - 9.00
     - 2.87
   * - ss_hot
     - 2.5
     - 7.73
     - -55.46
     - 7.24
     - 8.21
     - 3.09
   * - ss_cold
     - 1.0
     - 5.74
     - -51.49
     - 7.61
     - 7.54
     - 3.36
   * - ss_cold
     - 2.5
     - 4.41
     - -48.82
     - 6.91
     - 5.85
     - 3.28
   * - ff_cold
     - 1.0
     - 5.97
     - -51.93
     - 7.57
     - 4.64
     - 2.74
   * - ff_cold
     - 2.5
     - 6.51
     - -53.01
     - 8.38
     - 4.98
     - 2.70

The table above was run on the design whose tiles shared one tail gate. On the present design,
with the gate fingers contacted at both ends, the re-tuned lines and the power-down circuit, the
same ``make twotone-corners`` reads at 1.0 / 2.5 GHz +9.00 / +9.13 dBm at tt, +9.67 / +8.29 dBm at
ss_hot, +6.22 / +5.33 dBm at ss_cold and +5.97 / +6.60 dBm at ff_cold, extracted. The lowest,
+5.33 dBm at ss_cold with the tones at 2.5 and 2.6 GHz, lies 0.03 dB above the model's least
IIP3 at that corner (+5.30 dBm, ``signoff run signoff/dda.toml``).

The lowest IIP3 at -20 dBm per tone is +4.41 dBm, at ss_cold with the tones at 2.5 and 2.6 GHz.
At typical the tone gain at 1.0 GHz, 8.08 dB, is within 0.02 dB of the single-tone gain of the
transient bench (8.06 dB, ``signoff sim signoff/dda.toml tran --corner tt``). The output IM3 falls
at 2.53 to 3.36 dB/dB between the two levels rather than at 3 dB/dB, because the compensator
cancels most of the third-order term and the fifth order carries a share of the IM3 at -20 dBm
that it has lost at -30 dBm. The IIP3 therefore moves with the tone level, by -2.4 to +1.8 dB
from -20 to -30 dBm, and it is stated at -20 dBm per tone, as in the specification.

The IM3 lies 49 to 59 dB under the tones at -20 dBm and 69 to 78 dB under them at -30 dBm, so the
bench limits the time step to 1 ps and sets reltol to 1e-5 and vntol to 1 nV. The tones start in
opposite cosine phase, so the pair rises from zero as its own beat envelope and leaves no charge
in the DC blocks or the output chokes. The bench prints the spread of the IIP3 over windows that
end 1 to 10 ns before the end of the record, which a settled record repeats exactly. It is at
most 0.005 dB in every run. The step, reltol and a third tone level were varied through the
bench's parameters with ``make twotone TWOTONE_AT=...`` (``step_ps``, ``tolerance`` and
``low_dbm``), at typical and at the corners with the lowest figures:

.. list-table::
   :header-rows: 1

   * - Run
     - tt, 1.0 GHz (dBm)
     - tt, 2.5 GHz (dBm)
     - ss_cold, 2.5 GHz (dBm)
     - ff_cold, 1.0 GHz (dBm)
   * - IIP3 at -20 dBm, 1 ps step
     - 9.228
     - 8.987
     - 4.412
     - 5.966
   * - IIP3 at -20 dBm, 0.5 ps step (``step_ps=0.5``)
     - 9.228
     - 8.987
     - 4.412
     - not run
   * - IIP3 at -30 dBm, 1 ps step
     - 6.841
     - 7.843
     - 5.851
     - 4.639
   * - IIP3 at -30 dBm, 0.5 ps step (``step_ps=0.5``)
     - 6.842
     - 7.842
     - 5.849
     - not run
   * - IIP3 at -30 dBm, reltol 1e-6 (``tolerance=1e-6``)
     - 6.841
     - 7.842
     - not run
     - not run
   * - IIP3 at -40 dBm (``low_dbm=-40``)
     - 6.640
     - 7.699
     - 5.913
     - 4.524

Every run is on the extracted core. Halving the step moves the IIP3 by at most 0.002 dB, and a
reltol of 1e-6 by at most 0.001 dB, at both levels. The IIP3 changes by 1.1 to 2.4 dB from -20 to
-30 dBm per tone but by only 0.06 to 0.20 dB from -30 to -40 dBm, 8 to 23 times less. A
fifth-order share of the IM3 falls with the square of the tone amplitude, by a factor of 10 for
10 dB, while a numerical floor would make the change grow at the lower level, so the -30 dBm run
is clear of the floor.

One run of the bench at both levels takes 34 to 40 s with the 1 ps step and 68 to 76 s with
0.5 ps, from the times of each run's files. ``make twotone`` took 58 s with the extraction, and
``make twotone-corners`` took 3 min for its eight runs, two at a time. Every run printed all its
figures and none failed. The logs are in ``build/twotone/``.

Model against the two-tone
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-twotone`` runs, one after the other at each case, the two-tone bench with the lower
tone at 1.0, 1.7 and 2.5 GHz (``signoff sim CONFIG twotone -j 1 --corner CORNER --at
tone_ghz=1.0,1.7,2.5 --at tone_dbm=LEVEL``) and the model bench at the same tone level
(``signoff sim CONFIG model --corner CORNER --at tone_dbm=LEVEL``), and prints the table below
from their logs (``measure/model_twotone.py``). A crossing runs through ``bench/crossings.toml``,
every other case through ``signoff/dda.toml``. The runs are in ``build/model-twotone/``, named
after the case (``ff_cold_-20.twotone`` and ``ff_cold_-20.model``). Every figure is from the
extracted core, in the high range. The model is the level-true form of the amplifier model
(Amplifier model, Equations), with each cell's third- and fifth-order kernels from the cells'
two-tone at two levels on the drain line. Its error is the model minus the transistors.

.. list-table::
   :header-rows: 1

   * - Case (corner, tone level, lower tone)
     - Model (dBm)
     - Transistors (dBm)
     - Error (dB)
     - Run
     - View
   * - tt, -20 dBm, 1.0 GHz
     - 8.81
     - 9.05
     - -0.24
     - ``tt_-20``
     - extracted
   * - tt, -20 dBm, 1.7 GHz
     - 8.64
     - 8.90
     - -0.27
     - ``tt_-20``
     - extracted
   * - tt, -20 dBm, 2.5 GHz
     - 8.34
     - 8.88
     - -0.53
     - ``tt_-20``
     - extracted
   * - ss_hot, -20 dBm, 1.0 GHz
     - 9.26
     - 9.67
     - -0.41
     - ``ss_hot_-20``
     - extracted
   * - ss_hot, -20 dBm, 1.7 GHz
     - 8.07
     - 8.42
     - -0.35
     - ``ss_hot_-20``
     - extracted
   * - ss_hot, -20 dBm, 2.5 GHz
     - 7.45
     - 7.88
     - -0.44
     - ``ss_hot_-20``
     - extracted
   * - ss_cold, -20 dBm, 1.0 GHz
     - 6.19
     - 6.04
     - +0.15
     - ``ss_cold_-20``
     - extracted
   * - ss_cold, -20 dBm, 1.7 GHz
     - 5.23
     - 5.16
     - +0.08
     - ``ss_cold_-20``
     - extracted
   * - ss_cold, -20 dBm, 2.5 GHz
     - 4.65
     - 4.72
     - -0.07
     - ``ss_cold_-20``
     - extracted
   * - ff_cold, -20 dBm, 1.0 GHz
     - 5.99
     - 5.93
     - +0.06
     - ``ff_cold_-20``
     - extracted
   * - ff_cold, -20 dBm, 1.7 GHz
     - 6.12
     - 6.07
     - +0.05
     - ``ff_cold_-20``
     - extracted
   * - ff_cold, -20 dBm, 2.5 GHz
     - 6.30
     - 6.38
     - -0.08
     - ``ff_cold_-20``
     - extracted
   * - ff_hot_lowres, -20 dBm, 1.0 GHz
     - 5.97
     - 5.72
     - +0.24
     - ``ff_hot_lowres_-20``
     - extracted
   * - ff_hot_lowres, -20 dBm, 1.7 GHz
     - 6.10
     - 5.84
     - +0.26
     - ``ff_hot_lowres_-20``
     - extracted
   * - ff_hot_lowres, -20 dBm, 2.5 GHz
     - 6.32
     - 6.07
     - +0.25
     - ``ff_hot_lowres_-20``
     - extracted
   * - tt, -10 dBm, 1.0 GHz
     - 4.45
     - 4.18
     - +0.28
     - ``tt_-10``
     - extracted
   * - tt, -10 dBm, 1.7 GHz
     - 4.44
     - 4.20
     - +0.24
     - ``tt_-10``
     - extracted
   * - tt, -10 dBm, 2.5 GHz
     - 4.43
     - 4.24
     - +0.18
     - ``tt_-10``
     - extracted

At -20 dBm per tone the model is within 0.53 dB of the transistors in every case, and within
0.26 dB at ff_cold and at the crossing ff_hot_lowres (fast, 1.7 V, 85 C, low resistors and
capacitors), where the earlier kernel, taken at one level with the drain taps held by ideal
sources, read 0.86 to 1.37 dB high at ff_cold. No case at -20 dBm misses the 0.75 dB aim. At
-10 dBm per tone the model reads 0.18 to 0.28 dB high. There the transistors' tone gain at 1 GHz
is 7.42 dB against 8.08 dB at -20 dBm (``tt_-10`` and ``tt_-20``), and the model follows that
drop through each cell's fitted compression of the fundamental. The least model IIP3 at -20 dBm, +4.65 dBm at
ss_cold with the tones at 2.5 and 2.6 GHz, and the transistors' least, +4.72 dBm at the same
point, both meet the +3 dBm limit.

The two-tone runs of this table are newer than those of the table above and were made on the
core as it is drawn now. They differ from it by up to 0.31 dB (ss_cold, 2.5 GHz).

DC forms
^^^^^^^^

The same model runs print two IIP3 forms that take the cells' IM3 from DC sweeps alone. The DC
form uses each cell's fifth-order DC transfer. The DC form with the common-source nodes adds, to
each cell's third-order term, the second-order current of each pair through its common-source
node's impedance at the tone spacing and at twice the tone, from an AC run, in place of the DC
impedance that the sweep holds (Amplifier model, DC form with the common-source nodes).

.. list-table::
   :header-rows: 1

   * - Case (corner, tone level, lower tone)
     - Transistors (dBm)
     - DC form with common-source nodes (dBm)
     - Its error (dB)
     - DC form (dBm)
     - Its error (dB)
   * - tt, -20 dBm, 1.0 GHz
     - 9.05
     - 9.56
     - +0.50
     - 11.46
     - +2.40
   * - tt, -20 dBm, 1.7 GHz
     - 8.90
     - 9.23
     - +0.33
     - 11.41
     - +2.51
   * - tt, -20 dBm, 2.5 GHz
     - 8.88
     - 9.04
     - +0.16
     - 11.37
     - +2.49
   * - ss_hot, -20 dBm, 1.0 GHz
     - 9.67
     - 9.77
     - +0.10
     - 17.75
     - +8.08
   * - ss_hot, -20 dBm, 1.7 GHz
     - 8.42
     - 8.68
     - +0.26
     - 19.95
     - +11.53
   * - ss_hot, -20 dBm, 2.5 GHz
     - 7.88
     - 8.33
     - +0.45
     - 24.18
     - +16.30
   * - ss_cold, -20 dBm, 1.0 GHz
     - 6.04
     - 5.34
     - -0.70
     - 6.74
     - +0.70
   * - ss_cold, -20 dBm, 1.7 GHz
     - 5.16
     - 4.60
     - -0.56
     - 7.27
     - +2.11
   * - ss_cold, -20 dBm, 2.5 GHz
     - 4.72
     - 4.34
     - -0.37
     - 7.87
     - +3.15
   * - ff_cold, -20 dBm, 1.0 GHz
     - 5.93
     - 6.80
     - +0.87
     - 7.19
     - +1.27
   * - ff_cold, -20 dBm, 1.7 GHz
     - 6.07
     - 7.01
     - +0.94
     - 7.12
     - +1.06
   * - ff_cold, -20 dBm, 2.5 GHz
     - 6.38
     - 7.36
     - +0.98
     - 7.07
     - +0.69
   * - ff_hot_lowres, -20 dBm, 1.0 GHz
     - 5.72
     - 6.21
     - +0.48
     - 6.38
     - +0.65
   * - ff_hot_lowres, -20 dBm, 1.7 GHz
     - 5.84
     - 6.36
     - +0.52
     - 6.29
     - +0.45
   * - ff_hot_lowres, -20 dBm, 2.5 GHz
     - 6.07
     - 6.63
     - +0.56
     - 6.20
     - +0.13
   * - tt, -10 dBm, 1.0 GHz
     - 4.18
     - 3.53
     - -0.65
     - 3.71
     - -0.47
   * - tt, -10 dBm, 1.7 GHz
     - 4.20
     - 3.23
     - -0.98
     - 3.85
     - -0.35
   * - tt, -10 dBm, 2.5 GHz
     - 4.24
     - 2.99
     - -1.25
     - 4.01
     - -0.23

The plain DC form reads high by up to 16.3 dB at ss_hot, where the compensator's DC null is
deepest. The common-source nodes take most of that away, which places most of the cells' fall of
IIP3 with frequency at those nodes. At -20 dBm the corrected form is within 0.70 dB at tt,
ss_hot, ss_cold and ff_hot_lowres, but it reads 0.87 to 0.98 dB high at ff_cold, the size of the
error that the earlier kernel with its drain taps held at vdd had there, and both DC forms hold
the drains too. At -10 dBm it reads 0.65 to 1.25 dB low, and there the fifth-order polynomial
itself misses a two-tone through the sampled DC transfer of cell 1 by 0.47 dB
(``model.fit_error_hi_db``, against at most 0.04 dB at -20 dBm). The model therefore keeps the
cells' two-tone for its IIP3, and prints both DC forms beside it (Design review, R29).

The cells' IIP3 falls with frequency, which the plain DC form cannot show. The ``celltone`` bench
gives it on the cells alone, with ideal gate drive and the drains held, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner, tone level
     - 10 MHz (dBm)
     - 100 MHz (dBm)
     - 1.0 GHz (dBm)
     - 2.5 GHz (dBm)
   * - tt, 46.4 mV a tone
     - 11.90
     - 11.00
     - 9.44
     - 8.92
   * - ss_hot, 49 mV a tone
     - 15.48
     - not run
     - 9.93
     - 7.64

The runs are ``signoff sim signoff/dda.toml celltone --corner tt --at tone_ghz=0.01,0.1,1.0,2.5``
and ``--corner ss_hot --at tone_ghz=0.01,1.0,2.5 --at tone_mv=49``. The lower tone's frequency
is given, with the upper one 10 % above it, and the IIP3 is read over the last period of the
tone spacing. From 10 MHz to 1 GHz the cells' IIP3 falls by 2.5 dB at tt and by 5.5 dB at ss_hot.
At 1 and 2.5 GHz the cells alone were within 0.3 dB of the whole amplifier's two-tone at tt and
ss_hot in those runs, so the frequency dependence sits in the cells and the lines add little.

Start-up under mismatch
-----------------------

``make startup-mismatch`` runs the start-up bench (``signoff sim signoff/dda.toml startup
--samples 100``) on the extracted core, 100 mismatch draws a run. The ramp cases ramp the supply
from 0 V and read the current into the amplifier's own pins 200 us after the ramp. The dip cases
ramp the supply in 10 us, let the amplifier run for 50 us, then take the supply down in 100 ns,
hold it for the dip time and bring it back in 100 ns, and read the same current 200 us later.
The start-up share is the start-up device's current as a share of the reference current at the
same moment. The limits are those of the locked rows, at least 10 mA and at most 1 %.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Case
     - Draws at 10 mA or more
     - Least current (mA), draw
     - Most start-up share (%)
   * - ss_cold, 2
     - 1 ms ramp
     - 100 of 100
     - 16.98, 20006
     - 2.9e-10
   * - ss_cold, 2
     - 10 ms ramp
     - 100 of 100
     - 16.98, 20006
     - 2.9e-10
   * - ss_cold, 2
     - dip to 1.0 V for 1 us
     - 100 of 100
     - 16.98, 20006
     - 0.030
   * - ss_cold, 2
     - dip to 1.0 V for 10 us
     - 100 of 100
     - 16.98, 20006
     - 0.0006
   * - ss_cold, 2
     - dip to 1.1 V for 10 us
     - 100 of 100
     - 16.98, 20006
     - 0.018
   * - ss_cold, 3
     - 1 ms ramp
     - 100 of 100
     - 16.41, 30016
     - 2.7e-10
   * - ss_cold, 3
     - 10 ms ramp
     - 100 of 100
     - 16.41, 30016
     - 2.7e-10
   * - ss_cold, 3
     - dip to 1.0 V for 1 us
     - 100 of 100
     - 16.41, 30016
     - 0.036
   * - ss_cold, 3
     - dip to 1.0 V for 10 us
     - 100 of 100
     - 16.41, 30016
     - 0.0008
   * - ss_cold, 3
     - dip to 1.1 V for 10 us
     - 100 of 100
     - 16.41, 30016
     - 0.025
   * - ss_hot, 2
     - 1 ms ramp
     - 100 of 100
     - 26.03, 20006
     - 2.2e-06
   * - ff_cold, 2
     - 1 ms ramp
     - 100 of 100
     - 29.32, 20006
     - 9.4e-10

Every draw starts after every ramp and dip. Before the dips every draw was running, with at
least 16.60 mA (seed 2) and 16.07 mA (seed 3) 50 us after the ramp, and after each dip every
draw comes back to within 0.001 mA of its current after the 1 ms ramp. The first start-up, which sensed ref_gate, left 11
of the same 200 draw numbers at ss_cold dead after a 1 ms ramp (note
``start-up-starved-cascode``). Their currents now, after a 1 ms ramp at ss_cold:

.. list-table::
   :header-rows: 1

   * - Draw
     - 20005
     - 20009
     - 20016
     - 20020
     - 20064
     - 20093
   * - Current (mA)
     - 22.42
     - 20.91
     - 22.31
     - 21.06
     - 25.97
     - 22.73

.. list-table::
   :header-rows: 1

   * - Draw
     - 30011
     - 30013
     - 30028
     - 30062
     - 30087
   * - Current (mA)
     - 24.03
     - 20.62
     - 23.30
     - 20.25
     - 21.92

Note that a draw number does not name the same device values as before. Adding the start-up's
devices and the antenna diode changed the order in which Magic writes the extracted devices, and
the mismatch draws follow that order, so these draws are not the dead ones of the first start-up
device for device. What they show is that no draw of either seed is dead now. The dips of the
first start-up that killed 4 of 38 running draws are covered by the dip cases above.

The run took 73 minutes on 8 cores for the cases after the first, whose 100 draws were run
before the ramp and dip rows were made to share their runs.

Start-up trip point
-------------------

``make trip CORNER=...`` (``signoff sim signoff/dda.toml trip``) runs the bias alone on its
schematic: the supply ramps in 10 us and the loop starts, then from 100 us the pmos mirror's gate
is taken from the loop through a closed bench switch and swept down from vdd over 1 ms. The
figures are the running reference current 90 us after the ramp, the reference current at which
kick falls through half the supply as the swept current rises (the start-up's trip), and their
ratio. The crossings are those of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Running reference current (uA)
     - Trip (uA)
     - Running over trip
   * - tt, 1.8 V, 27 C
     - 118.3
     - 11.79
     - 10
   * - ss_hot, 1.7 V, 85 C, high R
     - 108.1
     - 7.20
     - 15
   * - ss_cold, 1.7 V, -40 C, high R
     - 80.1
     - 12.78
     - 6.26
   * - ff_cold, 1.9 V, -40 C, low R
     - 129.8
     - 21.20
     - 6.12
   * - ss, 1.7 V, -40 C, low R
     - 119.7
     - 12.77
     - 9.38
   * - ff, 1.7 V, 85 C, low R
     - 179.9
     - 9.14
     - 19.7
   * - ff, 1.7 V, 85 C, high R
     - 122.0
     - 9.15
     - 13.3
   * - ss, 1.9 V, 85 C, low R
     - 166.5
     - 8.77
     - 19
   * - ff, 1.9 V, -40 C, high R
     - 88.1
     - 21.22
     - 4.15
   * - ff, 1.9 V, 85 C, low R
     - 191.4
     - 11.05
     - 17.3

The least margin, 4.15, is at ff, 1.9 V, -40 C with high resistors, where the running current is
lowest for a fast process and the sink is strongest. The dead state of the first start-up carried
0.16 uA in xref at ss_cold, 80 times below the trip there. While the loop runs, kick sits at 0.4 to 1.1 mV.

Antenna check
-------------

``make antenna`` runs Magic's ``antennacheck`` (the kit's partial model and ratios from its tech
file) on the flattened core after ``extract do local`` and ``extract all``, and lists every
violation and feedback area with its net. signoff does not run antenna rules.

Before the range pin had its diode, the check found one violation: the range net at metal2, an
effective ratio of 437.2 against 400, at the gate of the range buffer's pfet (150.435, 78.125 um),
with 25 feedback areas along the pin's met2 lane and in the range switch
(``python layout/antenna.py`` on the core as it stood before this change). With the n+ diode on
the lane (0.5 um2, 3 um of perimeter, 6 um from the nfet buffer's gate), ``make antenna`` reports
no violation and no feedback area. Magic prints one extraction warning, "Could not determine
device boundary", at the diode. It does not change the device that Magic extracts (an LVS match
of 117 devices) and does not fail the check.

Resistance of the start-up's drawing
------------------------------------

The signed-off runs simulate a capacitance-only extraction, so the resistance of the wires that
the start-up change added is bounded here from the drawing, with the sheet resistances of the
kit's tech LEF (met2 0.125 ohm/sq, met3 0.047 ohm/sq). No resistance extraction was run for this
change; the core's resistance-extraction record is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Net
     - Longest drawn path
     - Resistance, at most
     - DC current
     - Drop, at most
   * - sense
     - 0.4 um met2 track along the south mirror row, under 177 um (the block's width), and two
       0.5 um met3 risers under 52 um (its height)
     - 56 ohm and 10 ohm
     - 1.9 to 5.1 uA (xsink)
     - 0.4 mV, against a trip of 0.53 to 0.65 V on sense
   * - kick
     - 0.4 um met2 tracks at the west end under 12 um, and met3 risers under 52 um
     - 4 ohm and 10 ohm
     - 1 to 2 uA (xpull)
     - 30 uV
   * - casc_gate, from xlift
     - 0.4 um met2 track under 177 um and one met3 riser
     - 56 ohm and 5 ohm
     - 1 to 2 uA, only while the loop is dead
     - 0.1 mV
   * - xsink's gate (vdd) and the range pin's diode
     - met3 risers
     - under 10 ohm
     - none but leakage
     - none

The new devices add at most about 10 uA to vdd and to vss, against the 33.9 mA that the
amplifier draws at tt (start-up bench, extracted), so they move no drop on the supply buses that the review found (R21, R22). The trip
on sense comes from the trip testbench (Start-up trip point), and the currents from the sink and
pull-up figures of ``spice/dda_bias.spice``.

Resistance extraction of the core
---------------------------------

Two designs are recorded here. The first is the previous design, in which every tile mirrors the
one vbn_a made in the bias across the shared vss bus. The second is the present design, in which
every tile mirrors its own segment diodes and returns its current through a vss pin of its own
(Design with tile currents), recorded as first drawn and again with xref's source drawn straight
to the bias's vss strap (Reference source on the strap).
``make rc-record RC_CORNERS="tt ss_cold"`` builds the layout, runs Magic's resistance extraction
through ``layout/extract_rc.toml`` (``signoff extract`` with ``parasitics = "rc"``) and runs the
DC deck ``bench/rc_dc.sp`` on it and on the capacitance-only merged netlist that the signed-off
runs simulate, at each corner. The deck holds
the drain taps at vdd through voltage sources, ties each gate tap to the core's own vg through
200 ohm, drives the range pin high through 1 kohm and holds the vss port at 0 V through a 0 V
source, and takes a ``.op``. It loads each corner's models as signoff's runs do, with
``ngbehavior=hsa``, one thread and seed 1. ``python -m measure.rc_record`` picks the probe
nodes and checks that the run printed every figure, and the target fails if one is missing.

``signoff extract`` writes the resistance extraction to ``build/extracted/dda_core.spice``, over
the capacitance-only netlist. The target copies it to ``build/extracted/dda_core.rc.spice`` and
puts the capacitance-only netlist back, which was seen to come back byte for byte, so the merged
netlist and the signed-off runs are untouched.

Previous design, one vbn_a for all tiles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Netlist
^^^^^^^

The extraction took 54 s and holds 177,667 resistors, 1,927 capacitors and 1,936 devices, one a
finger. Two runs of it gave byte-identical netlists. Each port is one node with the port's name,
and every other piece of a net is named after the net with a suffix
(``xcell1_sm_a__a_49259_5181t63``, ``vss__label1xt619``), so the schematic's net names survive
and the tile of a tail finger is read from its sm or sc net. The probe nodes are the vss-side terminals of the fingers of length 0.3
whose other side is a tile's sm or sc net (148 fingers and 148 distinct nodes a tile) and the
source terminals of the bias's mirror diode (8 nodes).

The core has two vss pins, one at the west end of the bias and one at the east end of the tile
bus, both labelled vss on met3. The extraction makes one port node of them, at the west pin
(label at 0.5 um, 1.0 um), joined to the rest of vss by one resistor of 0.04 ohm. The east pin
(label at 990.34 um, 11.70 um) is only metal inside the vss network, so a deck cannot reach it,
and the figures below have vss held at the west pin alone. Several pins of one net therefore
give one port node, not a port node each. Setting ``joined = ["vss"]`` under [library] in a copy
of the configuration leaves this unchanged, with the same single port node and the same resistors
on vss. Its two runs differed from the plain one and from each other only in a few resistors and
capacitors of the bias's deg_drain and deg_source nets (177,666 and 177,668 resistors).

Figures
^^^^^^^

Tile currents are the sums of each tile's two drain-tap source currents. The vss rise is the
least and the largest voltage over a tile's tail-source nodes. The spread is the largest tile
current over the least, less 1. The supply current is that of the vdd pin (bias and range switch)
and the core current is that of the vss port.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, capacitance only
     - tt, resistance
     - ss_cold, capacitance only
     - ss_cold, resistance
   * - Tile 1 current (mA)
     - 8.13
     - 3.48
     - 5.33
     - 2.36
   * - Tile 2 current (mA)
     - 8.13
     - 2.84
     - 5.33
     - 1.97
   * - Tile 3 current (mA)
     - 8.13
     - 2.51
     - 5.33
     - 1.76
   * - Tile 4 current (mA)
     - 8.13
     - 2.36
     - 5.33
     - 1.67
   * - Spread of tile currents (%)
     - 0.0
     - 47.7
     - 0.0
     - 41.2
   * - vss rise at tile 1's tails (mV)
     - 0
     - 116.4 to 133.1
     - 0
     - 80.5 to 92.1
   * - vss rise at tile 2's tails (mV)
     - 0
     - 138.0 to 144.5
     - 0
     - 95.7 to 100.1
   * - vss rise at tile 3's tails (mV)
     - 0
     - 147.1 to 151.4
     - 0
     - 102.1 to 105.0
   * - vss rise at tile 4's tails (mV)
     - 0
     - 151.8 to 154.4
     - 0
     - 105.4 to 107.1
   * - vss rise at the bias's mirror diode (mV)
     - 0
     - 34.1 to 37.6
     - 0
     - 23.4 to 25.7
   * - Supply current, vdd pin (mA)
     - 1.39
     - 1.29
     - 0.95
     - 0.85
   * - Core current, vss port (mA)
     - 33.90
     - 12.47
     - 22.25
     - 8.61

On the resistance extraction the tails of every tile sit 80 to 154 mV above the vss port, while
the bias's diode sits 23 to 38 mV above it, so the tiles lose that much more gate drive than the
diode and carry 29 to 43 % of their capacitance-only current at tt and 31 to 44 % at ss_cold. The
rise grows from west to east along the bus, and with it the tiles' currents fall. The tt figures
agree with the design review's run on the resistance extraction (3.5, 2.8, 2.5 and 2.4 mA, 117 to
153 mV at the tails, 34 to 37 mV at the diode, 12.5 mA into the core).

The capacitance-only column reads 8.13 mA a tile and 33.90 mA into the core at tt, the same as
the power testbench's 33.9 mA, and not the 9.6 mA and 39.8 mA that the review gives. The same deck
on the merged netlist with ``ngbehavior=hsa`` left out of the settings (one run at tt by hand, not
a make target) gives 9.56 mA a tile and 39.85 mA, so those figures were taken without the setting,
with each multi-finger device binned by its whole width. The netlist with one device a finger
(``build/extracted/dda_core.spice``) gives 8.13 mA with it, as merged. The resistance extraction
has one device a finger with no nf, which that binning does not concern.

Run time and what was not run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The target took 9 min 40 s for both corners on one core. The ``.op`` on the resistance extraction
took 408 s at tt, where ngspice went through dynamic gmin stepping, and 110 s at ss_cold, where it
did not, and under 1 s on the capacitance-only netlist. Every run printed all its figures.

Only this DC deck was run on the resistance extraction, at tt and ss_cold. The sp, power, cell,
model and other testbenches were not run on it, and neither were ss_hot and ff_cold, because a
DC operating point alone takes 2 to 7 minutes on it and those testbenches take hundreds to
thousands of time or frequency points. The drawn gate resistance of each tap, the current in the
vss riser and its vias, and the rise with the east vss pin grounded too were not read from it.

Design with tile currents
~~~~~~~~~~~~~~~~~~~~~~~~~

In the present design each tile mirrors its own segment A diode (gate and drain on iaK) and
segment B diode (drain on ibK, gate on vbn_bK), fed with currents from the bias, and the vg
replica's tail xtail_rep takes its gate from a diode of its own, xdiode_rep, in the bias. These
figures are of the drawing before xref's source was drawn to the strap, and come from
``make rc-record RC_CORNERS="tt ss_cold ss_hot"`` with the same deck, models and settings as
above. The extraction holds 175,612 resistors, 2,993 capacitors and 1,976
devices. The probe nodes are the vss-side terminals of each tile's tail fingers (148 fingers and
148 nodes a tile), of its two segment diodes, and of xtail_rep and xdiode_rep (3 nodes), which
are the bias's vss reference. The range switch's dump diodes sit on ibK too and are told apart by
their gate.

Grounding of the vss pins
^^^^^^^^^^^^^^^^^^^^^^^^^

The drawing has six vss pins on met3, and an integrator grounds all of them. Magic makes one
port node of the whole net, at the label of tile 1's pin (308.88 um, 1.0 um), and the deck's vss
source holds that node at 0 V. The other five pins are only metal inside the network, and at
tiles 2 to 4 and at the east end Magic placed no node on the pin or on its risers, because
nothing hangs below the riser tops but the pin. With the port node alone held, 1 A into tile 4's
bus sees 4.9 ohm, the whole bus back to tile 1, so the setup step ties the other pins to ground
itself. It does so in a copy of the netlist, with resistors from network nodes to node 0 inside
the core, and the pin currents are taken from those resistors.

The setup finds the pins in the drawing (``build/gds/dda_core.gds``) as the met3 pin shapes that
hold a vss label, and fails if a label lies on no pin, if the count is not six, if Magic's port
does not sit on a vss label, or if a pin cannot be reached as below. Each netlist node of vss is
named after Magic's label with a suffix (``vss__label0xn45254``), and the same name in Magic's
resistance file (``label0x.n45254``) gives its position. The netlist keeps 3,917 of the 68,207
nodes in that file and folds the rest into the resistors between them. The mapping was checked
by hand on the vss resistors alone, with the port node at 0 V and 1 A into tile 4's bus node. The
file's network gives 4.905 ohm there and the netlist's 4.916 ohm, and six other nodes (the other
tiles' bus nodes, the bias strap's label node and two tie nodes) agree within 0.3 %.

.. list-table::
   :header-rows: 1

   * - Pin
     - Drawn
     - How the deck grounds it
     - Current at tt (mA)
   * - 1, bias strap
     - x 0 to 190.88 um, y 0 to 2 um
     - the 23 netlist nodes that Magic placed inside the pin, each through 1 mohm
     - 0.99
   * - 2, tile 1
     - x 292.38 to 325.38 um, y 0 to 2 um
     - Magic's port node, held by the deck's vss source
     - 8.08
   * - 3, tile 2
     - 200 um east of pin 2
     - each riser at the bus node within its width, through 0.185 ohm
     - 10.45
   * - 4, tile 3
     - 400 um east of pin 2
     - as pin 3
     - 9.57
   * - 5, tile 4
     - 600 um east of pin 2
     - as pin 3, but the west riser has no node within its width, so it is tied to the nearest
       node on each side (0.9 um and 1.1 um past its edges) through 0.370 ohm each
     - 8.52
   * - 6, east end of the bus
     - x 1007.88 to 1008.88 um, y 21.675 to 24.675 um
     - the first node along the bus, 57.24 um west of the pin, through 0.897 ohm
     - 1.27

A riser of pins 3 to 5 is 5 um of met3 from the pin's top edge (y 2 um) to the lower edge of the
bus's met3 (y 21.675 um), 19.675 um long, at the tech LEF's 0.047 ohm/sq (RESISTANCE RPERSQ of
met3). It is tied at the netlist nodes inside its width on the bus, which is the met3 it runs into
together with the met2 joined to that met3 by via2 (y 21.175 to 25.175 um). Pin 6 sits on the end
of tile 4's met3 bus, and its tie is that 3 um met3 alone over the 57.24 um, with the met2 under
it left out, which gives pin 6 less current and tile 4's pin more.

These ties are estimates, not extraction. The riser and bus-end resistances come from the
drawing and the tech LEF. Each pin's whole rectangle is taken at 0 V. The risers of pins 3 to 5
are joined to the bus at single netlist nodes, where the drawn riser spreads into it over 5 um.
At pin 1 the 23 nodes inside the strap's outline are tied as if on the strap, and some of them lie
on the tap ring under it (li1 and met1 at y 0.25 to 0.75 um). Pin 2 alone is Magic's own, and its
network reaches each riser top through 0.48 ohm from the port node at the pin's centre, a path
that runs 11.5 um along the 2 um pin, against 0.185 ohm from the pin's edge at pins 3 to 5. Tile 1's
tails therefore sit higher than the others, and pin 3 carries part of tile 1's current.

Figures
^^^^^^^

Tile currents are the sums of each tile's two drain-tap source currents, and the spread is the
largest over the least, less 1. Rises are node voltages over ground. A tile's tail rise is the
least and the largest over its tail-source nodes, and a diode's rise is the mean over its source
nodes. The bias's reference is the three source nodes of xtail_rep and xdiode_rep. The figure
judged against the 10 mV rule is the largest tail rise of any tile less the lowest reference node.
The core current is the sum over all six pins, and the supply current is that of the vdd pin (bias
and range switch). On the capacitance-only netlist every vss node is the one port, so its rises
are zero and its core current is that of the port.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, capacitance only
     - tt, resistance
     - ss_cold, capacitance only
     - ss_cold, resistance
     - ss_hot, capacitance only
     - ss_hot, resistance
   * - Tile 1 current (mA)
     - 8.13
     - 9.17
     - 5.36
     - 5.70
     - 7.57
     - 8.05
   * - Tile 2 current (mA)
     - 8.13
     - 9.32
     - 5.36
     - 5.78
     - 7.57
     - 8.16
   * - Tile 3 current (mA)
     - 8.13
     - 9.33
     - 5.36
     - 5.79
     - 7.57
     - 8.17
   * - Tile 4 current (mA)
     - 8.13
     - 9.35
     - 5.36
     - 5.79
     - 7.57
     - 8.18
   * - Spread of tile currents (%)
     - 0.0
     - 2.0
     - 0.0
     - 1.7
     - 0.0
     - 1.6
   * - Tile 1 tail rise (mV)
     - 0
     - 5.61 to 11.69
     - 0
     - 3.50 to 7.30
     - 0
     - 4.91 to 10.31
   * - Tile 2 tail rise (mV)
     - 0
     - 3.46 to 8.91
     - 0
     - 2.15 to 5.56
     - 0
     - 3.02 to 7.85
   * - Tile 3 tail rise (mV)
     - 0
     - 3.40 to 8.29
     - 0
     - 2.11 to 5.17
     - 0
     - 2.97 to 7.30
   * - Tile 4 tail rise (mV)
     - 0
     - 3.19 to 8.13
     - 0
     - 1.98 to 5.07
     - 0
     - 2.79 to 7.16
   * - Diode rise, segments A and B, tile 1 (mV)
     - 0
     - 5.61, 5.61
     - 0
     - 3.55, 3.54
     - 0
     - 4.92, 4.91
   * - Diode rise, segments A and B, tile 2 (mV)
     - 0
     - 4.18, 4.17
     - 0
     - 2.65, 2.65
     - 0
     - 3.65, 3.65
   * - Diode rise, segments A and B, tile 3 (mV)
     - 0
     - 4.04, 4.04
     - 0
     - 2.56, 2.56
     - 0
     - 3.53, 3.53
   * - Diode rise, segments A and B, tile 4 (mV)
     - 0
     - 3.82, 3.82
     - 0
     - 2.43, 2.43
     - 0
     - 3.34, 3.34
   * - Bias reference rise (mV)
     - 0
     - 7.62 to 8.45
     - 0
     - 4.74 to 5.44
     - 0
     - 6.67 to 7.38
   * - Largest tail rise over the bias's reference (mV)
     - 0
     - 4.07
     - 0
     - 2.56
     - 0
     - 3.63
   * - Pin currents 1 to 6 (mA)
     - 34.03 at the one port
     - 0.99, 8.08, 10.45, 9.57, 8.52, 1.27
     - 22.48 at the one port
     - 0.63, 5.03, 6.49, 5.94, 5.29, 0.79
     - 31.68 at the one port
     - 0.86, 7.09, 9.16, 8.38, 7.46, 1.11
   * - Core current, all vss pins (mA)
     - 34.03
     - 38.88
     - 22.48
     - 24.18
     - 31.68
     - 34.05
   * - Supply current, vdd pin (mA)
     - 1.52
     - 1.72
     - 1.03
     - 1.12
     - 1.39
     - 1.50

Tile currents
^^^^^^^^^^^^^

The tiles match each other within 2.0 % on the resistance extraction, and tile 1, with Magic's
own pin path, carries the least. They are not within a few percent of the capacitance-only
netlist, though. Every tile carries 12.8 to 15.0 % more at tt, 6.3 to 8.1 % more at ss_cold and
6.3 to 8.0 % more at ss_hot. The vdd pin's current rises with them, by 13.1 %, 7.9 % and 7.9 %,
and taken per milliampere of it the tiles are within -0.3 to +1.7 % of the capacitance-only
netlist at tt and within -1.6 to +0.1 % at ss_cold and ss_hot. So the vss pins and the tile
diodes hold the tiles together, and the excess comes from the bias's reference current, which
scales all of them.

Two runs at tt by hand, not make targets, point to the beta multiplier. With the same deck and
ties on the resistance extraction, and xref's source and the lower end of xrdeg probed, xref's
source sits 14.5 mV above ground and xrdeg's lower end 0.13 mV. Magic's network joins xref's
source terminal to the rest of vss through two pieces of 77 and 188 ohm at the terminal, and
xref is a single 5 um finger. With 14.4 mV put in series with xref's source in a copy of the
capacitance-only netlist, the deck gives 9.57 mA a tile and 1.76 mA at the vdd pin, so that
offset alone accounts for the excess and more. The present drawing removes the share of it that
lies in metal (Reference source on the strap).

vss rise
^^^^^^^^

No tile's tails sit more than 4.07 mV over the bias's reference at tt, 2.56 mV at ss_cold and 3.63
mV at ss_hot, against the 10 mV at 85 C of the architecture (Resistance of the drawing). Tile 1
sets all three. Over the reference, tiles 2 to 4 read 0.51 to 1.29 mV at tt, because their risers
are the 0.185 ohm estimate where tile 1's is Magic's 0.48 ohm. The reference itself sits 7.62 to
8.45 mV up at tt, well above the 1.13 mV that the layout script puts in the bias at 85 C and high
metal resistance, because Magic's network reaches each of its three source terminals through the
same 77 and 188 ohm pieces as xref's, which the script's metal and via2 estimate leaves out. The
tails and the tile diodes are device terminals too, so the rule is read here between device
terminals, with whatever Magic places between a terminal and the metal.

The ss_hot run is at 85 C, but the resistance extraction's resistors have no temperature
coefficient, so its metal is at the kit's nominal sheet resistance, and 85 C is reached as the
layout script reaches it. Of the kit's wire and contact models, met3 has the largest factor at
85 C over their tnom of 30 C, 1.186 from tc1rm3 and tc2rm3, so the ss_hot figure times 1.186
bounds it at 4.31 mV. The layout script also takes the kit's high-resistance corner, a further
1.19 on met3 and 1.16 on met1 and met2, and with 1.413 on the whole the figure is 5.14 mV. At that
corner the kit also raises its contacts and vias, by 2.35 for via2 and up to 3.33 for via1, and
those factors were not applied, because the share of the figure that lies in contacts and vias
was not read from the run. At 85 C the figure is under 10 mV, and at the
high-resistance corner it is known only for the metal.

Run time and what was not run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The target took 26 min 45 s for the three corners on one core, with the layout and both
extractions. The ``.op`` on the resistance extraction took 236 s at tt, 528 s at ss_cold and
748 s at ss_hot, where ngspice went through dynamic gmin stepping at ss_cold and ss_hot, and about
1 s on the capacitance-only netlist. Every run printed all its figures.

Only this DC deck was run on the resistance extraction, with the range pin high, at tt, ss_cold
and ss_hot. The sp, power, cell and model testbenches were not run on it, and neither was ff_cold,
because a DC operating point alone takes 4 to 12 minutes on it and those testbenches take
hundreds to thousands of frequency or time points. The low range, the drawn gate resistance of
each tap, and the current density in the risers and vias were not read from it.

Reference source on the strap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the drawing above, xref's source reached vss through a single via1, the 0.4 um vss track of
its row, a single via2 and the row's met3 riser, about 12.6 ohm of wiring. The present drawing
adds a met1 leg from the finger's source strap straight down to a foot on the bias's vss strap,
with 27 via1 into the strap's met2, and gives the lower head of xrdeg 24 via1 of its own into the
strap. The layout script carries the arithmetic of both branches beside the leg. From the tech
LEF and, for licon, the kit's typical wire corner (182 ohm a cut on n+ diffusion), xref's source
sees 16.2 ohm to the strap, and the eight xdeg fingers see 15.5 ohm up to the upper head of
xrdeg and from its lower head to the strap. Of the 16.2 ohm, 15.0 ohm lie in the finger's own 14
licons, diffusion and mcons, which a single finger cannot make smaller, so the degeneration
branch keeps its single via2 and thin lane to match them. At the kit's high and low resistance
corners the two branches stay within 1.3 ohm of each other, and within 2.8 ohm from -40 C to
85 C, where the metal moves more than the licons. Before the change the same count gave
27.6 ohm against 16.0 ohm. The drain side is unchanged. xref's drain reaches the lower head of
xrmatch through about 21 ohm of wiring and 15 ohm of contacts, against about 13 ohm on the drain
side of xdeg.

These figures come from ``make rc-record CORNER=tt`` on the present drawing, with the deck,
models, settings and pin ties above. The extraction holds 175,308 resistors, 2,993 capacitors and
1,976 devices. The deck also prints the rise of xref's source, whose terminal is found as the
finger of length 0.15 with its gate on xbias_ref_gate, one side on vss and the other on
ref_drain. The column before the change repeats the tt figures of the previous table, and its
xref rise is that of the run by hand described there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, capacitance only
     - tt, resistance
     - tt, resistance, before the change
   * - Tile 1 current (mA)
     - 8.13
     - 9.00
     - 9.17
   * - Tile 2 current (mA)
     - 8.13
     - 9.15
     - 9.32
   * - Tile 3 current (mA)
     - 8.13
     - 9.16
     - 9.33
   * - Tile 4 current (mA)
     - 8.13
     - 9.18
     - 9.35
   * - Spread of tile currents (%)
     - 0.0
     - 2.0
     - 2.0
   * - xref source rise (mV)
     - 0
     - 12.68
     - 14.5
   * - Bias reference rise (mV)
     - 0
     - 7.48 to 8.31
     - 7.62 to 8.45
   * - Largest tail rise over the bias's reference (mV)
     - 0
     - 4.00
     - 4.07
   * - Pin currents 1 to 6 (mA)
     - 34.03 at the one port
     - 0.97, 7.93, 10.27, 9.40, 8.37, 1.24
     - 0.99, 8.08, 10.45, 9.57, 8.52, 1.27
   * - Core current, all vss pins (mA)
     - 34.03
     - 38.18
     - 38.88
   * - Supply current, vdd pin (mA)
     - 1.52
     - 1.69
     - 1.72

Source model of the resistance extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tiles carry 10.7 to 12.9 % more on the resistance extraction than on the capacitance-only
netlist, against 12.8 to 15.0 % before the change, and xref's source sits 12.7 mV up against
14.5 mV. Most of the excess remains, because of the way Magic models a finger's source. Its network
joins the source terminal of a finger at one point, the middle of the gate edge, and from there
runs through two 77 ohm pieces of diffusion to the two licons beside it, at 185 ohm each, so the
whole current of a 5 um finger crosses about two of its 14 licons. Solved on Magic's own
resistance file with one ampere, xref's source terminal is 98.0 ohm from the lower terminal of
xrdeg (112.1 ohm before the change), while the met1 over the finger's source is 2.3 ohm from it.
The eight xdeg fingers see 25.4 ohm up to the upper terminal of xrdeg on both drawings. The kit
puts the same finger's licons, diffusion and mcons at 15.0 ohm.

Six runs by hand at tt on copies of the capacitance-only run folder, not make targets, put
resistors in series with xref's source and with the joined sources of the xdeg fingers. The first
run puts 1 mohm in each place and gives the target's own figure. The last run also puts 36 ohm at xref's drain and 13 ohm at the drains of xdeg, the drain side's estimates
above.

.. list-table::
   :header-rows: 1

   * - Resistors
     - xref source (ohm)
     - xdeg sources (ohm)
     - Tile current (mA)
   * - None
     - 0.001
     - 0.001
     - 8.128
   * - Drawing, by the kit
     - 16.2
     - 15.5
     - 8.132
   * - Drawing before the change, by the kit
     - 27.6
     - 16.0
     - 8.263
   * - Drawing, by Magic's network
     - 98.0
     - 25.4
     - 9.073
   * - Drawing before the change, by Magic's network
     - 112.1
     - 25.4
     - 9.280
   * - Drawing by the kit, with the drain side
     - 16.2
     - 15.5
     - 8.149

With Magic's two resistances the capacitance-only netlist lands within 1 % of the resistance
extraction's tiles on both drawings, so the remaining excess comes from the source model and not
from the drawn metal. With the drawing's own figures the tiles move by 0.06 %, and by 0.26 % with
the drain side added.

Run time and what was not run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The target took 9 min 43 s at tt on one core, with the layout and both extractions. The ``.op`` on
the resistance extraction took 505 s, with dynamic gmin stepping, and 1 s on the capacitance-only
netlist. Every run printed all its figures. ss_cold and ss_hot were not run on the present drawing.
The kit's high and low resistance corners and the temperatures are computed for the two source
paths, not simulated, and the drain side was estimated by hand from the drawing and not read from
Magic's network.

Drawn gate resistance
---------------------

Every gate finger of the pair rows runs into a poly bar at each end of the diffusion, and each
bar reaches its own gate track (design note *Gate fingers contacted at one end*). The layout
script (``make layout``) computes the resistance from a gate pin to the 48 fingers of its side
and stops if ``rgate`` in ``spice/dda.spice`` differs from it by more than 0.05 ohm. Each sheet or
cut value is the largest typical figure of the kit's tech LEF, its wire models
(``res_typical__cap_typical``) and Magic's tech file. The high-resistance column takes the
larger of the wire models' two high-resistance corners.

.. list-table::
   :header-rows: 1

   * - Term
     - Typical (ohm)
     - High resistance (ohm)
   * - 48 fingers of 5 um by 0.15 um in parallel (48.2 and 55.8 ohm/sq)
     - 33.47
     - 38.75
   * - south end: necks, bar, 80 licons, mcons, via1, met2 track, via2 and via3 stack
     - 0.87, 0.31, 1.90, 0.08, 0.04, 0.50, 0.68 (4.39)
     - 1.01, 0.36, 3.04, 0.20, 0.12, 0.58, 1.60 (6.92)
   * - north end: necks, bar, 80 licons, li1 strip, 23 mcons, met1 risers, met2 track, via2 and
       via3 stack, met4 between the tracks
     - 0.87, 0.31, 1.90, 0.58, 0.40, 0.22, 0.79, 0.68, 0.16 (5.92)
     - 1.01, 0.36, 3.04, 0.67, 0.98, 0.69, 0.91, 1.60, 0.19 (9.45)
   * - fingers fed from both ends, share i from the south
     - 5.35 (i = 0.518)
     - 7.29 (i = 0.523)
   * - met4 from the pin to the south track
     - 0.86
     - 1.02
   * - tap in all
     - 6.21
     - 8.32

With south and north paths rs and rn and the fingers rf in parallel, a distributed finger fed
from both ends draws i = (rn + rf / 2) / (rs + rn + rf) of its current from the south, and the tap
presents rs i + rf (i / 2 - 1 / 6). Every run uses the typical 6.21 ohm. The licons count only
where they sit over an island, and the li1 strip of the north bar is taken as fed at each riser.

Line re-tune
~~~~~~~~~~~~

The bars add gate wiring (361 fF a side at each gate tap at tt in the high range, against 322 fF
with the one-end heads, gatecap bench, extracted), so the sections were re-tuned on the extracted
core with the drawn rgate (design notes *Gate bars and the ripple* and *Section inductances after
extraction*). They are now 0.955 nH on the gate line and 1.4 nH on the drain line. High range,
0.1 to 3 GHz, ``signoff sim signoff/dda.toml sp --corner CORNER``, extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_hi before (dB)
     - ripple_hi after (dB)
     - least gain before (dB)
     - least gain after (dB)
   * - tt
     - 0.152
     - 0.135
     - 7.918
     - 7.926
   * - ss_hot
     - 1.314
     - 1.313
     - 7.023
     - 7.013
   * - ss_cold
     - 1.045
     - 1.029
     - 6.805
     - 6.811
   * - ff_cold
     - 1.295
     - 1.332
     - 7.198
     - 7.192

Before is the one-end drawing with the 8 ohm estimate and 1.2 nH and 1.0 nH sections. With the
drawing's own 21 ohm those sections gave 1.604 dB at ss_hot. After, the worst ripple is 1.332 dB
at ff_cold, 0.168 dB inside the 1.5 dB limit, and the least gain stays at 6.81 dB (ss_cold). The
0.2 dB margin that was sought is not reached. The smallest worst case of ss_hot and ff_cold in
the sweeps is 1.32 dB, and keeping the least gain at 6.81 dB puts it at 1.33 dB.

The other rows that the lines move, at the same runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - range step at 1 GHz (dB)
     - 5.90
     - 5.93
     - 5.92
     - 5.85
   * - S11, high / low range (dB)
     - -17.4 / -21.9
     - -14.4 / -17.1
     - -14.9 / -18.1
     - -23.5 / -29.0
   * - Rollett K, high / low range
     - 35.8 / 50.4
     - 39.9 / 61.7
     - 41.7 / 64.2
     - 37.5 / 43.8
   * - abs(delta), high / low range
     - 0.059 / 0.059
     - 0.073 / 0.073
     - 0.068 / 0.068
     - 0.058 / 0.058
   * - common-mode K, high / low range
     - 1.73 / 2.03
     - 2.45 / 2.97
     - 2.45 / 2.98
     - 1.63 / 1.85
   * - S22, high range (dB, not judged)
     - -11.7
     - -14.1
     - -13.2
     - -9.5
   * - transient gain at 1 GHz (dB, tran bench)
     - 8.04
     - 8.09
     - 7.65
     - 7.48

The noise figure at ss_hot reads 7.19 dB (``signoff sim signoff/dda.toml noise --corner ss_hot``,
extracted). The model bench (``signoff sim signoff/dda.toml model``, model on the extracted core)
gives a least IIP3 of +9.48, +8.44, +5.38 and +6.80 dBm and a model_agreement of 0.033, 0.038,
0.040 and 0.034 dB at tt, ss_hot, ss_cold and ff_cold. ``signoff sim signoff/dda_core.toml cell --corner tt`` meets core_balance (+7.34 dBm
worst of 10 samples), and DRC, LVS and the crossover fault of ``signoff/dda_core.toml`` pass when
run one check at a time (``--only drc``, ``--only lvs``, ``--only faults``).

Resistance extraction check
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make rc-record`` also runs ``bench/rc_sp.sp``, the sp bench's high range from 0.1 to 3 GHz in
50 MHz steps, at ss_hot (``RC_SP_CORNER``). It runs on the capacitance-only merged netlist with
rgate set to each value of ``RC_SP_RUNS``, and on Magic's resistance extraction with 1 mohm at
the taps, since that netlist draws its own gate resistance. Each run prints the rgate it used,
and the target fails if the figure is missing. On the capacitance-only netlist at ss_hot:

.. list-table::
   :header-rows: 1

   * - rgate (ohm)
     - least gain (dB)
     - ripple_hi (dB)
     - gain at 1 GHz (dB)
   * - 0.001
     - 7.157
     - 1.169
     - 8.117
   * - 6.21
     - 7.013
     - 1.313
     - 8.089
   * - 8.32
     - 6.963
     - 1.363
     - 8.079
   * - 12
     - 6.873
     - 1.452
     - 8.062
   * - 16
     - 6.774
     - 1.551
     - 8.042

The 6.21 ohm run repeats the sp bench's figures at ss_hot (7.013 dB and 1.313 dB), so the deck
and its 50 MHz grid stand for the bench. The gain at 3 GHz falls by about 0.024 dB per ohm. Note that Magic
joins each finger's gate at one point, so it draws a finger as a lumped path rather than a line
fed along its length, and it reads high by up to the difference between a quarter and a twelfth
of a finger's resistance (5.6 ohm a tap).

On the resistance extraction at ss_hot the run took 987 s on one core (its operating point
about 14 min of it, through dynamic gmin stepping) and gives a least gain of 5.907 dB, a ripple
of 1.136 dB and 6.838 dB at 1 GHz. The whole curve sits about 1.28 dB under the capacitance-only
one, already at 0.1 GHz (7.04 against 8.32 dB), where the gate resistance moves nothing, so
the operating point differs. This is the extraction's source model that ``signoff/pending``
lists, in which Magic joins each finger's source at one point of its gate edge. The fall from
1 to 3 GHz (0.93 dB) is also less than that of the capacitance-only netlist with no gate
resistance at all (0.96 dB, against 1.08 dB at 6.21 ohm and about 0.019 dB more per ohm), so the
run gives no usable check of the rgate arithmetic. The check rests on the arithmetic and on
the capacitance-only sweep above.

The sp runs above come from ``make rc-record RC_CORNERS=`` (994 s), because the first run of the
target set rgate ahead of ``spice/dda.spice``, which ngspice overrode, and its printed rgate
showed it. That first run (``make rc-record RC_CORNERS=tt``) repeated the DC record at tt on the
present drawing (Magic's
extraction of 187,386 resistors and 1,976 devices). The tiles draw 9.00, 9.15, 9.16 and 9.17 mA
on the resistance extraction against 8.13 mA each on the capacitance-only netlist, the tails sit
at most 4.00 mV over the bias's reference and xref's source 12.7 mV over the vss port, which is
the extraction's source model that ``signoff/pending`` already lists (Source model of the
resistance extraction). The DC ``.op`` on the resistance extraction took 1519 s, sharing the
machine with other runs.

Supply rejection
----------------

``make ripple`` runs the ripple testbench (``signoff sim signoff/dda.toml ripple``) at typical,
once with the ripple at 100 MHz and once at 1 MHz, on the extracted ``dda_core`` by default, or on its schematic with
``RIPPLE_VIEW=--schematic``. A sine of
10 mV amplitude rides on vdd, which feeds the amplifier's vdd pin and the board's chokes as on a
board, while a 1 GHz tone of -20 dBm available power drives the high range as in the transient
bench. The ripple starts at its crest, so that the operating point sits on it. The post script
takes phasors over a Hann window of whole ripple periods at the end of the record: the sidebands
of v(outp) - v(outn) at 1 GHz +- the ripple frequency against the carrier, the ripple on every
tile's vbn_a and vbn_b, and the ripple of the current into the amplifier's own pins (vdd, outp
and outn). The bench has no row and gates nothing.

The 100 MHz run settles for 300 ns and takes its window over the next 200 ns (20 periods), at a
2 ps step, in about 3 minutes. The 1 MHz run needs whole periods at the same step, so it settles
for 1 us and takes its window over 2 us (2 periods), in 13 to 17 minutes. The previous design is
the netlists as they stood before the tile currents (one vbn_a and one vbn_b for all tiles), run
from a scratch copy with the same testbench probing its two nets in place of the tiles' eight.

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous, 1 MHz
     - Current, 1 MHz
     - Previous, 100 MHz
     - Current, 100 MHz
   * - lower sideband (dBc)
     - -62.41
     - -62.41
     - -61.41
     - -66.35
   * - upper sideband (dBc)
     - -62.06
     - -62.12
     - -61.43
     - -66.27
   * - ripple on vbn_a, every tile (mV)
     - 0.237
     - 0.236
     - 0.452
     - 0.047
   * - ripple on vbn_b, every tile (mV)
     - 0.237
     - 0.237
     - 0.559
     - 0.552
   * - ripple of the current into the pins (mA)
     - 0.085
     - 0.085
     - 0.163
     - 0.100

At 100 MHz xrfilt and the vbn_a bypass take the ripple on segment A's tail gates down by 19.7 dB,
and the sidebands fall by 4.9 dB, to -66.3 dBc against the -56.7 dBc of the review's run of the
previous design. Segment B's tail gates carry the same ripple as before, because their node is
left small for the range settle, so they now set the sidebands. At 1 MHz the filter does nothing
and the two designs agree within 0.06 dB. The ripple there enters through the bias itself, and a
static step of the supply in the transient bench shows it: at vdd = 1.79 and 1.81 V the 1 GHz
output reads 113.33 and 113.71 mV (``signoff sim signoff/dda.toml tran --corner tt --schematic
--at vdd=1.79,1.81``), an amplitude modulation that alone gives sidebands at -61.5 dBc, within
1 dB of the 1 MHz run.

The records are settled and resolved. At 100 MHz a window of the last 100 ns gives the same
figures within 0.001 dB, and a 1 ps step (``--at step_ps=1``) moves the sidebands by at most
0.002 dB. At 1 MHz a plain window over the last period alone agrees with the Hann window over two
within 0.005 dB. Without ripple (``--at ripple_mv=0``) the sideband bins read below -220 dBc.

The review's figures of the previous design came from a deck of its own on the extracted core.
The same testbench on that design's extracted core (``signoff sim signoff/dda.toml ripple``
without ``--schematic``, in the scratch copy after ``make extract``) gives -56.96 and -57.04 dBc,
0.745 mV on vbn_a, 0.914 mV on vbn_b and 0.261 mA, within 0.3 dB and 4 % of the review's. The
extracted core thus reads 4.5 dB worse than its schematic, and segment B's node 64 % higher.

The drawn core with the tile currents was run the same way (``make ripple``,
extracted, tt):

.. list-table::
   :header-rows: 1

   * - Figure, extracted
     - Previous, 100 MHz
     - Current, 1 MHz
     - Current, 100 MHz
   * - lower / upper sideband (dBc)
     - -56.96 / -57.04
     - -62.29 / -61.85
     - -61.63 / -61.67
   * - ripple on vbn_a, every tile (mV)
     - 0.745
     - 0.238
     - 0.078 to 0.080
   * - ripple on vbn_b, every tile (mV)
     - 0.914
     - 0.24
     - 0.918 to 0.922
   * - ripple of the current into the pins (mA)
     - 0.261
     - 0.086
     - 0.161

On the extracted core the 100 MHz sidebands are 4.6 dB lower than the previous design's, and
segment B's tail gates, left unfiltered for the range settle, set them.

The filter has a cost in the other rows. Above its pole the tail gates of segment A are held by
the 20 um by 20 um bypass and their own capacitance alone, no longer by the diode. On the
schematic the least common-mode Rollett K falls from 2.27 to 3.63 to 1.89 to 2.75 in the high
range and from 4.10 to 8.24 to 2.86 to 4.83 in the low range over the locked corners (limit above
1, the sp bench), and the cells' IIP3 at 1.0 GHz at tt falls from 9.94 to 9.66 dBm (the celltone
bench). With xrfilt replaced by 1 ohm in a scratch copy, the sp bench gives 2.36 and 4.80 at tt
and 3.57 and 8.09 at ss_cold, and the celltone bench 9.93 dBm, the previous design's figures. The
model's least IIP3 moves by -0.14 to +0.45 dB over the corners, much of it from the tile diodes'
0.5 to 0.8 % shift of the tail currents at the extreme corners (Bias at the locked corners).

Output compression
------------------

``make compression`` runs two benches at each locked corner in turn, on the extracted
``dda_core``: the two-tone bench with the lower tone at 1.0 and 2.5 GHz (``signoff sim
signoff/dda.toml twotone --corner CORNER --at tone_ghz=1.0,2.5``) and the compression bench at
the same two frequencies over 16 available input powers from -25 to +4 dBm (``signoff sim
signoff/dda.toml compression --corner CORNER --at tone_ghz=1.0,2.5 --at tone_dbm=...``). Then
``make compression-report`` (``measure/compression.py``) reads every corner's logs, prints the
tables below and draws ``doc/dda_p1db.png``. ``COMPRESSION_CORNERS`` reruns some corners alone.

The compression bench drives the high range with one tone from a 100 ohm differential source
into 50 ohm loads a side, through the board parts of the transient bench. The tone rises under a
2 ns raised-cosine envelope, so that a large tone leaves no net charge on the DC blocks, and the
record runs 60 ns at a 2 ps step, because the cells' mean current rises with the drive and the
drains recover from that step through the chokes in about 20 ns. The post script takes the tone
of v(outp) - v(outn) and of the source EMF over the last 10 ns, and the input power is the
available power of the source. The small-signal gain is the gain at -25 dBm, and the input P1dB
is found by linear interpolation between the two powers around the 1 dB drop. The output P1dB is
the input P1dB plus the small-signal gain less 1 dB. The OIP3 is the two-tone's IIP3 at -20 dBm
per tone plus its own tone gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone (GHz)
     - Small-signal gain (dB)
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - IIP3 at -20 dBm (dBm)
     - OIP3 (dBm)
   * - tt
     - 1.0
     - 8.05
     - -4.03
     - 3.03
     - 9.05
     - 17.13
   * - ss_hot
     - 1.0
     - 8.14
     - -4.63
     - 2.51
     - 9.67
     - 17.78
   * - ss_cold
     - 1.0
     - 7.69
     - -7.28
     - -0.59
     - 6.04
     - 13.68
   * - ff_cold
     - 1.0
     - 7.46
     - -3.00
     - 3.46
     - 5.93
     - 13.48
   * - tt
     - 2.5
     - 7.95
     - -4.15
     - 2.81
     - 8.88
     - 16.84
   * - ss_hot
     - 2.5
     - 7.30
     - -4.41
     - 1.89
     - 7.88
     - 15.13
   * - ss_cold
     - 2.5
     - 7.02
     - -7.08
     - -1.06
     - 4.72
     - 11.65
   * - ff_cold
     - 2.5
     - 8.28
     - -3.58
     - 3.70
     - 6.38
     - 14.74

The output P1dB lies between -1.06 dBm (ss_cold, 2.5 GHz) and +3.70 dBm (ff_cold, 2.5 GHz), and
+3.03 dBm at typical at 1.0 GHz. Compression is set by the tail currents, which limit the current
swing into the 25 ohm that each side of the drain line presents, and not by the drain headroom.
The constant-gm bias holds g_m over the corners but lets the current fall where the mobility is
high, so ss_cold carries the least current (22.5 mA into the pins after start-up against 34.0 mA
at tt, start-up row of ``signoff run signoff/dda.toml``) and compresses 3.6 dB earlier than tt,
close to the 3.6 dB of that current ratio. The OIP3 lies 10.0 dB (ff_cold, 1.0 GHz) to 15.3 dB
(ss_hot, 1.0 GHz) above the output P1dB. A plain third-order curve gives about 10 dB, and the
compensator widens the gap where it cancels the third-order term best.

The two-tones of this run are on the present design, with every tile on its own diodes. They
read within 0.4 dB of the previous design's (section Two-tone of the whole amplifier), with the
lowest IIP3 +4.72 dBm at ss_cold with tones at 2.5 and 2.6 GHz. Their spread over windows,
``iip3_spread_db``, is 0.011 to 0.037 dB, against at most 0.005 dB on the previous design, so the
OIP3 is good to about 0.05 dB.

The peak device voltages are taken over the whole record of every power up to the first power at
least 3 dB past the input P1dB, which is -4 dBm at ss_cold, -1 dBm at tt and ss_hot and +1 or
0 dBm at ff_cold. They cover both devices of every cascode, main and compensator pair in both
segments of all four cells, as magnitudes of the drain, gate and source nodes of the extracted
netlist. The limit is the device-stress budget of *Distributed driver amplifier: architecture*
(section Budgets), 1.95 V for sky130_fd_pr__nfet_01v8, which is applied to Vds, Vgs and Vgd
alike. The kit installed here carries no device documentation, so the figure is taken from the
budget and was not read from the foundry's own tables.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone (GHz)
     - Cascode Vds / Vgs / Vgd (V)
     - Main pair Vds / Vgs / Vgd (V)
     - Compensator Vds / Vgs / Vgd (V)
     - Drain tap (V)
   * - tt
     - 1.0
     - 1.378 / 0.912 / 0.621
     - 0.423 / 1.048 / 0.841
     - 0.277 / 0.882 / 0.694
     - 2.095
   * - ss_hot
     - 1.0
     - 1.265 / 0.940 / 0.484
     - 0.424 / 1.073 / 0.865
     - 0.268 / 0.895 / 0.717
     - 1.995
   * - ss_cold
     - 1.0
     - 1.352 / 0.925 / 0.539
     - 0.318 / 1.029 / 0.867
     - 0.207 / 0.907 / 0.762
     - 1.903
   * - ff_cold
     - 1.0
     - 1.512 / 0.855 / 0.782
     - 0.411 / 1.036 / 0.853
     - 0.278 / 0.876 / 0.727
     - 2.197
   * - tt
     - 2.5
     - 1.378 / 0.916 / 0.619
     - 0.434 / 1.052 / 0.839
     - 0.279 / 0.904 / 0.706
     - 2.098
   * - ss_hot
     - 2.5
     - 1.258 / 0.944 / 0.472
     - 0.428 / 1.079 / 0.864
     - 0.261 / 0.919 / 0.737
     - 1.983
   * - ss_cold
     - 2.5
     - 1.349 / 0.928 / 0.533
     - 0.320 / 1.034 / 0.867
     - 0.203 / 0.924 / 0.776
     - 1.896
   * - ff_cold
     - 2.5
     - 1.522 / 0.860 / 0.793
     - 0.422 / 1.035 / 0.836
     - 0.280 / 0.887 / 0.723
     - 2.212

The highest device voltage is 1.522 V across a cascode at ff_cold, 2.5 GHz, 0.43 V under the
limit. The drain taps swing above vdd, to at most 2.21 V, but the cascodes take that swing, and
the main and compensator pairs stay under 0.44 V of Vds.

The record is settled and resolved. At ff_cold with a 2.5 GHz tone of 0 dBm, 3.6 dB past the
input P1dB, a 1 ps step moves the output power by 0.0001 dB and a 90 ns record by 0.006 dB, and
the highest cascode Vds by at most 1 mV (``signoff sim signoff/dda.toml compression --corner
ff_cold --at tone_ghz=2.5 --at tone_dbm=0 --at step_ps=1,2 --at stop_ns=60,90``).

Each run of the compression bench took 20 to 40 s on a shared machine, and ``make compression``
took about 45 minutes for its 8 two-tones and 128 compression runs, two at a time. Every run
printed all its figures. The logs are in ``build/compression/``.

Supply edges
------------

``make supply-edge`` runs two benches at each locked corner in turn, on the extracted
``dda_core``. The supply edge bench (``signoff sim signoff/dda.toml supply_edge --corner CORNER
--at edge_ns=10,20,50,100``) ramps vdd from 0 V in edge_ns and feeds both the vdd pin and the
output chokes, with the board parts and loads of the application circuit, and takes the peak Vds,
Vgs and Vgd of every cascode, main and compensator device over 2 us at a 50 ps step. The chokes
ring within that time, but the bias starts only as vg charges the input DC blocks, so the same
bench is run once more after a 10 ns edge over 60 us at a 1 ns step (``--at after_us=60 --at
step_ps=1000``), which holds the cells' turn-on. The start-up bench (``signoff sim
signoff/dda.toml startup --corner CORNER --samples 0 --at tramp=10n,20n,50n,10m``) reads the
current into the amplifier's own pins 200 us after the same fast edges and after a 10 ms ramp.
The limit is the 1.95 V of section Output compression.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest cascode Vds / Vgd, 10 to 100 ns edges, 2 us (V)
     - Highest cascode Vds / Vgd, 10 ns edge, 60 us (V)
     - Highest main or compensator Vds, 60 us (V)
     - outp, highest (V)
     - Current 60 us after a 10 ns edge (mA)
     - Current 200 us after 10 ns, 20 ns, 50 ns and 10 ms ramps (mA)
   * - tt
     - 1.531 / 1.720
     - 1.527 / 1.694
     - 0.379
     - 1.829
     - 33.97
     - 34.03 at every ramp
   * - ss_hot
     - 1.477 / 1.661
     - 1.474 / 1.645
     - 0.351
     - 1.727
     - 31.57
     - 31.68 at every ramp
   * - ss_cold
     - 1.468 / 1.657
     - 1.465 / 1.638
     - 0.372
     - 1.727
     - 22.36
     - 22.48 at every ramp
   * - ff_cold
     - 1.580 / 1.741
     - 1.594 / 1.693
     - 0.446
     - 1.930
     - 36.25
     - 36.28 at every ramp

The highest voltage on any device after a supply edge is 1.741 V, the Vgd of a cascode at
ff_cold after a 100 ns edge. The drains follow vdd through the chokes at once while vcas still
sits near 0.2 V, and the bias, and with it vcas, comes up over the next tens of microseconds as
vg charges the 1 nF input blocks. A slower edge leaves vcas a little higher behind the drains, so
the Vgd grows by 0.05 V from 10 to 100 ns. The Vgs of every device stays under 0.94 V. The
outputs overshoot vdd by at most 30 mV, because the 10 nF output blocks and the 50 ohm loads damp
the chokes. The start-up bench's start-up share stays under 1.5e-06 % after every ramp. At tt a
100 ms ramp (``--at tramp=100m``) also starts, with 34.03 mA, and took 10 minutes against about
a minute for the others, so it is left out of the target.

The review's failing case, 1.97 V across a cascode and 2.31 V at outp after a 10 ns edge at
ff_cold, is not reproduced with the application circuit's loads. With the outputs unloaded
(``--at load_ohm=1meg``) the same edges give the figures below.

.. list-table::
   :header-rows: 1

   * - Edge, ff_cold, outputs unloaded
     - 10 ns
     - 20 ns
     - 50 ns
     - 100 ns
   * - cascode Vds, highest (V)
     - 2.376
     - 1.619
     - 1.687
     - 1.609
   * - cascode Vgd, highest (V)
     - 2.547
     - 1.842
     - 1.888
     - 1.855
   * - outp, highest (V)
     - 2.929
     - 1.984
     - 2.056
     - 1.948

Without the loads the chokes ring with the drain line's capacitance and the output blocks, and a
10 ns edge puts 2.55 V between gate and drain of a cascode, over the limit. From 20 to 100 ns the
peak stays between 1.84 and 1.89 V and does not fall steadily with the edge time, because the
ringing depends on how the edge meets the period of the choke's resonance. The rise time is
therefore rated at 100 ns, the slowest of these edges, and not at the 10 ns that the loaded
outputs allow (``signoff sim signoff/dda.toml supply_edge --corner ff_cold --at
edge_ns=10,20,50,100 --at load_ohm=1meg``, in two runs).

The 2 us runs took about a minute each and the 60 us runs a few minutes, two at a time on a
shared machine. Every run printed all its figures. The logs are in ``build/supply_edge/``.

Range pin with vdd unpowered
----------------------------

``make backpower`` runs the back-power bench (``signoff sim signoff/dda.toml backpower --corner
CORNER --at level_v=0.3,0.5,1.8``) at every locked corner on the extracted ``dda_core``. The
supply is left unpowered, with 1 Mohm and 1 nF to ground for a regulator that is off and its
decoupling, and the range pin is driven to level_v through the 1 kohm of the application circuit.
The bench reads the pin current, the pin voltage and vdd, averaged over the last 10 us of 40 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin current at 0.3 V (nA)
     - Pin current at 0.5 V (nA)
     - Pin current at 1.8 V (uA)
     - vdd at 1.8 V (V)
   * - tt
     - 0.010
     - 1.69
     - 206.2
     - 0.594
   * - ss_hot
     - 0.66
     - 75.4
     - 225.3
     - 0.646
   * - ss_cold
     - 0.0009
     - 0.011
     - 185.7
     - 0.538
   * - ff_cold
     - 0.0013
     - 0.010
     - 185.8
     - 0.538

At 0.3 V over the unpowered supply the pull-up's drain-to-well diode carries under 1 nA at every
corner and vdd stays under 2 uV. A pin driven to 1.8 V forward-biases it, and 186 to 225 uA then
lift vdd to 0.54 to 0.65 V, where the bias and the range circuit draw the current. The figures
are from the drawing with the power-down circuit. Before it the pin drew 179 to 215 uA and lifted vdd to 0.46 to 0.55 V. The design
review's trial deck read 282 uA and 0.34 V on a rail of its own. Each run took under a minute
(``signoff sim signoff/dda.toml backpower --corner CORNER --at level_v=0.3,0.5,1.8``, one corner
after another).

Power-down
----------

The powerdown bench (``bench/powerdown.sp``) first takes the mixed-mode S-parameters with enable
held low, then runs a 40 ns record of a -20 dBm tone at 1 GHz for the running gain, then a
transient in which enable falls at 2 us, stays low for 10 ms and rises again under the same tone.
The leakage is the supply current over the last 100 us of the slot, and the wake-up error is the
gain over four periods 2 us after the rising edge against the running gain. The range pin is
held high through 1 kohm, and held low for the leakage row. Every figure below comes from
``signoff run signoff/dda.toml`` on the extracted ``dda_core``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current with enable low, range pin low (uA)
     - 0.46
     - 0.34
     - 0.32
     - 0.66
   * - supply current with enable low, range pin high (uA)
     - 0.0018
     - 0.011
     - 0.0002
     - 0.0006
   * - wake-up error 2 us after the edge (dB)
     - 0.11
     - 0.15
     - 0.14
     - 0.05
   * - time to within 1 dB of the running gain (us)
     - 0.21
     - 0.29
     - 0.26
     - 0.16
   * - vg change over the 10 ms slot (mV)
     - +2.2
     - +2.9
     - +3.5
     - +1.4
   * - supply current 90 to 10 % after the falling edge (us)
     - 1.45 to 1.97
     - 2.26 to 3.15
     - 2.36 to 2.71
     - 0.93 to 1.22
   * - S11 / S22 with enable low, worst from 0.1 to 3 GHz (dB)
     - -26.2 / -13.6
     - -18.8 / -17.3
     - -20.5 / -16.2
     - -24.1 / -10.7
   * - forward / reverse isolation with enable low, least from 0.1 to 3 GHz (dB)
     - 50.3 / 50.5
     - 51.7 / 51.9
     - 50.6 / 50.6
     - 49.4 / 49.4
   * - largest cascode Vds after the falling / rising edge (V)
     - 1.15 / 1.34
     - 1.04 / 1.23
     - 1.29 / 1.34
     - 1.29 / 1.45

With the slow ramp the drains peak at 1.96 V after the falling edge and 1.92 V after the rising
one (ff_cold), and no cascode comes near the 1.95 V budget. vg rises by a few mV over the slot,
from the leakage of the devices left on its node, which was not traced further. The isolation with enable low is set by the coupling of
the drawn lines' taps, and reads 77 to 85 dB on the schematic of the core. The transient takes
1 us steps through the slot, with breakpoints every 2.5 ns for 4 us after the falling edge and
every 0.1 ns from just before the rising edge, and ``method=gear`` (design note *Trapezoidal
ringing read as power-down leakage*). Each run took about 8 minutes on the extracted core.

The powerdown bench at ff, 1.9 V and 85 C with low resistors and the range pin low, the leakiest
case of the plan (``signoff sim bench/crossings.toml powerdown --corner ff_hot_1v9_lowres
--schematic --at range_level=0``, schematic), draws 0.92 uA with enable low, wakes to within 1 dB
in 0.11 us and puts at most 1.14 V across a cascode. Its S22 with enable low, -8.46 dB, is the
closest of any run to the -8 dB row. This crossing was not run on the extracted core.

The sequences that a user can make were run once each on the extracted core at tt (``make
pd-sequences``, ``signoff sim signoff/dda.toml pdsequence --corner tt --at sequence=N``). Each
ends 120 us after its start and is judged on the supply current over its last 10 us.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Supply current at the end (mA)
     - vg at the end (V)
   * - supply ramp of 10 us with enable toggled high, low, high and low on it, and high at 12 us
     - 34.05
     - 1.178
   * - enable low at 5 us, range pin taken low at 20 us while down, enable high at 60 us
     - 17.79 (low range)
     - 1.178
   * - enable low at 5 us, supply dip to 1.0 V for 1 us at 20 us while down, enable high at 60 us
     - 34.05
     - 1.178

Each ends at the running current of its range (34.05 mA in the high range and 17.79 mA in the
low range at tt, powerdown and power benches), so the range pin keeps its meaning while the
amplifier is down, and neither a toggled enable on a ramping supply nor a dip while down leaves
the bias dead.

The wake-up under mismatch was run at ss_cold on the schematic (``signoff sim signoff/dda.toml
powerdown --corner ss_cold --schematic --samples 30 --at off_ms=10``). The run was stopped after
the first 10 of its 30 draws to free the machine, and the other 20 were not run. In each of the 10
draws the amplifier woke to within 1 dB of its running gain in 0.160 to 0.163 us after the 10 ms
power-down, the gain 2 us after the edge was within 0.12 dB of it, and the supply current came
back to within 0.05 % of its own running value (19.54 to 23.33 mA across the draws).
