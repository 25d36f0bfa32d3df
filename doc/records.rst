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
and benches of ``signoff/dda.toml`` with six more corners). The first table is from the schematic
of ``dda_core`` as it stood before the core was drawn, with wire estimates inside it
(``CROSSING_VIEW=--schematic``, the default). The second is from the extracted core
(``make crossings CROSSING_VIEW=``). The cell bench runs its 10 mismatch samples at every
crossing, because the row asks for them.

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

The amplifier model's high-range IIP3 at the same corner, tone level and tones comes from
``signoff sim signoff/dda.toml model`` on the same extracted core: ``model.iip3_1g_hi_dbm`` and
``model.iip3_2g5_hi_dbm`` take each cell's IM3 from its own two-tone at the lower tone's frequency,
and ``model.iip3_dc_1g_hi_dbm`` and ``model.iip3_dc_2g5_hi_dbm`` from its DC transfer alone. The
two-tone column repeats the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower tone (GHz)
     - Two-tone, transistors (dBm)
     - Model (dBm)
     - Model minus two-tone (dB)
     - Model, DC form (dBm)
     - DC form minus two-tone (dB)
   * - tt
     - 1.0
     - 9.23
     - 9.51
     - +0.28
     - 11.44
     - +2.21
   * - tt
     - 2.5
     - 8.99
     - 8.77
     - -0.22
     - 11.36
     - +2.37
   * - ss_hot
     - 1.0
     - 9.63
     - 9.55
     - -0.08
     - 16.75
     - +7.12
   * - ss_hot
     - 2.5
     - 7.73
     - 7.77
     - +0.04
     - 21.15
     - +13.42
   * - ss_cold
     - 1.0
     - 5.74
     - 5.50
     - -0.24
     - 6.53
     - +0.79
   * - ss_cold
     - 2.5
     - 4.41
     - 4.50
     - +0.09
     - 7.61
     - +3.20
   * - ff_cold
     - 1.0
     - 5.97
     - 7.34
     - +1.37
     - 7.08
     - +1.11
   * - ff_cold
     - 2.5
     - 6.51
     - 7.37
     - +0.86
     - 6.96
     - +0.45

The DC form reads high at every corner and frequency, by 0.45 to 13.4 dB. Its fifth-order
polynomial gives cell 1's IIP3 within 0.01 dB of a two-tone through the sampled DC transfer at the
cell's own tone level (``model.fit_error_hi_db``, -0.01 dB at tt), so the difference is not in the
fit but in the cells' frequency dependence. The ``celltone`` bench shows it on the cells alone, with ideal
gate drive and the drains held, on the extracted core:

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
tone spacing. From 10 MHz to
1 GHz the cells' IIP3 falls by 2.5 dB at tt and by 5.5 dB at ss_hot. At 1 and 2.5 GHz the cells
alone are within 0.3 dB of the whole amplifier's two-tone at tt and ss_hot, so the frequency
dependence sits in the cells and the lines add little. The model therefore takes each cell's IM3 from a two-tone of the cells with
tones 100 MHz apart at 0.5, 1.0, 1.5, 2.0 and 2.5 GHz (``bench/model_tones.sp``), and agrees with
the whole amplifier within 0.3 dB at tt, ss_hot and ss_cold.

At ff_cold the model still reads 0.9 to 1.4 dB high. One trial with 25 ohm between each drain
tap and vdd in the cells' two-tone at ff_cold (a scratch change of ``bench/model_tones.sp``,
not kept) moved the model to +7.03 and +7.08 dBm at 1.0 and 2.5 GHz, so the drain swing accounts
for about 0.3 dB of it. The rest has not been isolated. The common-mode products at the tone
spacing, which the chokes and the bypassed centre taps return to the cells in the amplifier and
the ideal sources of the cells' two-tone hold off, are the part not yet checked. Both the model's
least IIP3, +4.50 dBm at ss_cold with tones at 2.5 and 2.6 GHz, and the transistors' least,
+4.41 dBm at the same point, meet the +3 dBm limit.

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

Supply rejection
----------------

``make ripple`` runs the ripple testbench (``signoff sim signoff/dda.toml ripple``) at typical,
once with the ripple at 100 MHz and once at 1 MHz, on the schematic of ``dda_core``
(``RIPPLE_VIEW=--schematic``, the default while the drawn core lags the schematic). A sine of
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
extracted core thus reads 4.5 dB worse than its schematic, and segment B's node 64 % higher. The
current design has no drawn core yet, so it has no extracted figure. If its segment B picks up
the same share, an estimate (not a run) puts its sidebands near -61.5 dBc on the extracted core,
still under -56.7 dBc, and the run is listed in ``signoff/pending``.

The filter has a cost in the other rows. Above its pole the tail gates of segment A are held by
the 20 um by 20 um bypass and their own capacitance alone, no longer by the diode. On the
schematic the least common-mode Rollett K falls from 2.27 to 3.63 to 1.89 to 2.75 in the high
range and from 4.10 to 8.24 to 2.86 to 4.83 in the low range over the locked corners (limit above
1, the sp bench), and the cells' IIP3 at 1.0 GHz at tt falls from 9.94 to 9.66 dBm (the celltone
bench). With xrfilt replaced by 1 ohm in a scratch copy, the sp bench gives 2.36 and 4.80 at tt
and 3.57 and 8.09 at ss_cold, and the celltone bench 9.93 dBm, the previous design's figures. The
model's least IIP3 moves by -0.14 to +0.45 dB over the corners, much of it from the tile diodes'
0.5 to 0.8 % shift of the tail currents at the extreme corners (Bias at the locked corners).
