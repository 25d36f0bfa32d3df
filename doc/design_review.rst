Design review
=============

The plan was reviewed before design work began, by working concrete cases through it (rows R1 to
R10, S1, S2, S4 and S5), and read again later against the specification (row S3). The first circuit was
then read as netlists and benches and run at the locked corners and the crossings (rows R11 to
R18), and the drawn core was run with more mismatch samples than the locked rows use and through
supply dips and Magic's antenna check (rows R19 to R30), the revised plan was reviewed again
(rows R31 to R35), and the supply and ground that the stability rows assume were named (row
R36). Each row is one fault that could be shown, with the fix taken into the design and the test
or run that covers it, or marked open where no fix is in the design yet. A run
that has not been made yet is marked as such, and its item stands in ``signoff/pending``. Figures
in the failing cases come from the review's hand analysis and trial decks, not from this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the supply ramping from 0 V the board's output DC blocks charge through the chokes, so
       a dead bias still reads 11 to 70 mA of supply current, and a live bias can read low while vg
       charges the input blocks.
     - blocks the specification
     - The start-up figure is the current into the amplifier's own pins (vdd, outp, outn), read
       200 us after each ramp, ten time constants of the 1 nF and 10 nF blocks.
     - ``startup`` row at 100 ns, 10 us and 1 ms ramps at every corner; planted fault
       ``startup_never_fires`` must fail it, and does at ss_cold and ff_cold. At tt and ss_hot
       the loop of that fault starts late without xstart (extracted core), because xlift holds
       the cascodes on while the loop is dead, and leakage or the ramp's coupling into ref_gate
       then carries it up.
   * - R2
     - A transmission gate from the bias diode to vbn_b puts two diodes on one reference in the
       high range, so both segments run at half density, the gain drops about 4 dB and the range
       step shrinks to about 2.6 dB.
     - blocks the specification
     - Segment B has a current of its own (ib_b) that the range switch steers into its own diode
       or away. vbn_a and vbn_b are never joined.
     - ``range_step`` row at every corner; the power bench prints segment A's tail current in both
       ranges, held within 1 % by the project's row ``tail_a_range_shift`` at every corner.
   * - R3
     - The constant-gm bias moves both pairs toward weak inversion when cold, so a g_m'' null set at
       typical drifts to a residual of 20 to 42 % at -40 C and the IIP3 falls toward the limit.
     - threatens iip3
     - The compensator is sized from tables at all four corners for the best worst case on the
       whole cell. The cell bench prints the residual ratio at each corner.
     - ``cell_balance`` with 10 mismatch samples at typical; ``make cell-mismatch`` at ss_cold and
       ff_cold, recorded in ``records.rst`` (worst +4.42 dBm at ss_cold, extracted; +4.3 dBm on
       the schematic); the model's ``iip3`` row at every corner (least +5.30 dBm at ss_cold,
       ``signoff run``, extracted core with the gate bars, the re-tuned lines and the power-down
       circuit); the crossings run (row R12).
   * - R4
     - A start-up device that never lets go raises every mirrored current by about half and passes
       every row.
     - costs margin
     - The start-up bench prints the start-up device's current as a share of the reference.
     - ``startup_release`` row; planted fault ``startup_stuck_on`` must fail it.
   * - R5
     - The gate line left out the compensator's capacitance, and the g_m budget did not add up, so
       the gate line came out near 40 ohm and the worst-corner gain near 5.9 dB.
     - costs margin
     - Section inductance from the cell's AC capacitance of both pairs plus spiral ends and wire
       (gate line 1.2 nH for about 0.44 pF). The drain line is left unpadded with 1.0 nH, because
       MIM padding widened the corner tilt (note ``drain-line-padding``).
     - ``make gatecap`` (per-side capacitance of every tap in both ranges); ``gain_hi`` and
       ``ripple_hi`` at every corner.
   * - R6
     - The res_high_po terminations follow the resistor corner, so the gain tilts by 0.8 to 0.95 dB
       at ss_hot and ff_cold across the band, and a model with ideal 50 ohm lines is off by over
       1 dB.
     - costs margin
     - Ladder ripple held to 0.09 dB at typical, no MIM padding on the drain line, and a model that
       takes the corner's termination and cell capacitance from its own AC run.
     - ``ripple_hi`` at every corner (worst 1.31 dB at ss_hot in ``signoff run``, extracted;
       1.40 dB at ff_cold on the schematic, ``make compare``); ``model_agreement`` at every corner (0.029 to
       0.038 dB, ``signoff run``, model against the extracted core).
   * - R7
     - Segment B's tails total several pF, which the pull-down and diode take 12 to 33 ns to slew.
     - minor (stretch row)
     - Tails at L = 0.3 um and 0.5 mA in segment B's diode.
     - ``settle`` bench (``range_settle``, stretch) at every corner.
   * - R8
     - An IIP3 from g_m'' at the null depends on the fit: +3 to +34 dBm from one sweep, while the
       transistor two-tone gave +4.1 dBm.
     - blocks the specification
     - IIP3 is stated at -20 dBm per tone. The cell bench passes a two-tone of that level through
       each cell's measured DC transfer.
     - ``cell_balance`` row; pytest cases of a two-tone with known IM3; ``make twotone`` on the
       extracted core at typical (Records, Two-tone of the whole amplifier); the model's ``iip3``
       row at every corner.
   * - R9
     - Plain ngspice without ngbehavior=hsa bins multi-finger devices by their total width, and
       @m[cgg] leaves out the overlap, so sizing tables read 12 % low and fT 1.65 times high.
     - costs margin
     - The sizing script sets hsa and takes Cgg and fT from AC runs.
     - ``make tables`` prints one device's current and Cgg beside the ``device`` bench run through
       signoff.
   * - R10
     - A 10-point-a-decade grid misses 3 GHz, an extra 50 ohm behind a port mismatches, noisy loads
       add noise, and an IIP3 from the per-side voltage is 6 dB off.
     - costs margin
     - Grid in 10 MHz steps, ports as the terminations, noiseless loads in ``.noise``, tone power
       A_diff^2 / (2 x 100 ohm), tran gain 20 log10(2 abs(Vout) / abs(Vs)).
     - pytest cases of the measurement scripts (RC network against its closed form, known
       two-tone).
   * - S1
     - A vcas of 1.6 V can't be made from a 1.7 V supply with its source saturated.
     - minor
     - vcas follows vg, 1.36 to 1.50 V at 1.7 V, which keeps the main pair at least 0.11 V above
       its Vdsat and the vcas source saturated. The first window of 1.45 to 1.5 V is not held at
       ss_cold.
     - ``make bias`` prints vcas and the tail replica's Vds at every corner (``records.rst``).
   * - S2
     - Capacitance-only extraction never sees the cells' gate resistance, which raised the ripple
       from 0.10 to 0.42 dB at typical in a trial.
     - costs margin
     - The estimate stays a named resistor at each gate tap of the top level.
     - ``sp`` bench (the resistors are in every run).
   * - S4
     - The plan placed the vg bypass in two different places.
     - minor
     - The bypass sits at the gate-termination centre tap, in dda (``xbyp_vg``), where it acts on
       common mode only.
     - ``sp`` bench (common-mode K and ``|delta|`` rows in both ranges, every corner, extracted).
   * - S5
     - The line budget left out the capacitance of the spirals to substrate, which the kit's own
       spiral models show at about 54 fF an end.
     - costs margin
     - dda_ind carries 50 fF through 20 ohm to substrate at each end, and the section inductances
       count it.
     - ``gatecap`` bench (line impedance with the spiral ends); ``gain_hi`` and ``ripple_hi`` at
       every corner, extracted.
   * - S3
     - The extracted core is judged by one row of its own, so a layout that adds gate capacitance
       could break ripple, S11 or K while the schematic rows still pass.
     - costs margin
     - The layout key is in ``signoff/dda.toml``, so every bench there runs on the extracted core
       at every corner. ``make compare`` repeats every row on the schematic beside it.
     - Every row of ``signoff run signoff/dda.toml`` on the extracted core; ``make compare``.
   * - R11
     - The ripple is 1.33 dB at ff_cold and 1.23 dB at ss_hot against 1.5 dB on the schematic, and
       extraction adds capacitance at every tap.
     - threatens ripple_hi
     - The section inductances were swept on the extracted core (``signoff sim ... sp --at``). A flat
       tt curve (0.03 dB) would put ff_cold at 1.47 dB, so the lines stay at 1.2 and 1.0 nH, where ss_hot and ff_cold meet
       at 1.31 dB and tt falls by 0.14 dB across the band (note ``extracted-line-tuning``).
     - ``ripple_hi`` at every corner on the extracted core (worst 1.31 dB at ss_hot in
       ``signoff run``); ``make compare``.
   * - R12
     - Where transistors and resistors sit at opposite corners, the compensator's null moves and the
       nominal cell IIP3 falls, so untrimmed mismatch there could reach the +3 dBm limit.
     - threatens iip3 and cell_balance
     - ``make crossings`` runs the cell bench with its 10 samples at six crossings. The lowest
       sample is +4.24 dBm on the schematic and +4.20 dBm on the extracted core at ss, 1.7 V,
       -40 C with low resistors, within 0.3 dB of ss_cold, so no bias or sizing change was made.
     - Crossings record in ``records.rst`` (schematic and extracted); ``core_balance`` in
       ``signoff/dda_core.toml``; the model's ``iip3`` row at every corner. Open: the project row
       ``cell_yield`` judges 30 draws at ss_cold on their mean less three sigma and reads
       -0.87 dBm (``signoff run``, extracted), because the bias reference's mismatch moves all
       four cells together. Three attempts (Records, Cell yield at ss_cold) reach at best
       +2.56 dBm on the schematic; listed in ``signoff/pending``.
   * - R13
     - The start-up, power and cell benches read @m device currents, which name nothing once the
       extracted core is simulated.
     - blocks startup_release
     - The start-up share is the drop on the start-up source legs against the drop on xrmatch.
       start_source, ref_top and ref_drain are nets of dda_core, labelled in its top cell (note
       ``probe-nets-at-core-level``). Segment A's tail is read as the shift of vbn_a. The cell
       bench reads only its drain-tap sources.
     - ``startup_release`` and the planted faults ``startup_never_fires`` and
       ``startup_stuck_on``, both caught on the extracted core.
   * - R14
     - Wire-load capacitors inside the drawn core fail LVS and count twice after extraction.
     - blocks lvs
     - dda_cell lost its wire estimates. The estimates from each spiral to its core pin stay in
       dda (30 fF a tap).
     - ``lvs`` in ``signoff/dda_core.toml``; the schematic column of ``make compare`` has no wire
       load inside the core.
   * - R15
     - A two-tone through the whole amplifier reads 1 to 2 dB below the cell's DC-transfer IIP3,
       which a model from DC sweeps alone would miss.
     - threatens model_agreement and iip3
     - The model sums the cells with the voltage each sees on the lossy gate line and the drain
       line's transfer from each tap (``model/amplifier.py``), with each cell's IM3 from its own
       two-tone at the tone frequency.
     - ``make twotone-corners`` gives the transistor two-tone at 1.0 and 2.5 GHz at every locked
       corner (Records, Two-tone of the whole amplifier, with the model beside it). With the IM3
       of the DC transfer alone the model read 0.45 to 13.4 dB high, most at ss_hot, because the
       cells' own IIP3 falls with frequency (``celltone`` bench). The model now takes each cell's
       IM3 from the cells' two-tone at 0.5 to 2.5 GHz and two levels, and is within 0.53 dB of
       the transistors at every locked corner and at ff_hot_lowres (``make model-twotone``, R28).
       ``iip3`` (model) and the two-tone both stay above +3 dBm, and the datasheet gives both.
   * - R16
     - The constant-gm bias raises the supply power well above typical at the fast, hot crossing
       with low resistors.
     - datasheet
     - ``make crossings`` gives 107.4 mW at ff, 1.9 V, 85 C with low resistors, on the schematic and
       on the extracted core, against 61.0 mW at tt (``signoff run``, extracted). The
       specification bounds power at typical only.
     - Crossings record in ``records.rst``; the datasheet's section Supply power gives the
       maximum beside the typical figure.
   * - R17
     - An open range pin floats and picks a range at random.
     - minor
     - A weak pfet (0.42 um / 4 um) in dda_range pulls the pin to vdd, so an open pin selects the
       high range.
     - Project row ``range_open``: the power bench releases its range driver, which then sits
       low, and holds the supply current within 1 % of the high range at every corner.
   * - R18
     - The sizing tables, the benches' post scripts and the model share one folder, whose sizing
       modules import each other.
     - structure
     - Split into sizing/ (tables, the compensator search), measure/ (raw-file reader, post
       scripts, comparison) and model/ (the amplifier model). measure/ imports nothing of the
       project; sizing/ and model/ import measure/ only, and sizing.cell imports sizing.tables,
       never the other way.
     - Read from the tree's imports (``grep -rn "^from" sizing measure model``).
   * - R19
     - At ss_cold with mismatch and a 1 ms supply ramp the beta multiplier could stay nearly off:
       ref_gate sat behind xref_cas, whose gate collapses with the loop, so leakage of xpref
       lifted ref_gate past the sense's trip point before xstart conducted. 11 of 200 draws stayed
       at 1.7 to 8.4 uA (start-up bench, ``--corner ss_cold --samples 100 --seed 2`` and
       ``--seed 3``, ``--at tramp=1m``, extracted core of the first start-up).
     - blocks the product
     - Closed. The start-up senses the loop's current: xcopy, one unit of the pmos mirror drawn in
       its array, feeds sense against a 2 to 5 uA sink, an inverter makes kick for xstart, and
       xlift holds casc_gate up while sense is low. The start-up lets go at 7 to 21 uA of iref,
       4.1 to 19.7 times below the running iref at the locked corners and the crossings (``make
       trip``, schematic of the bias; note ``start-up-starved-cascode``).
     - Project rows ``startup_ramp_mismatch`` and ``startup_ramp_mismatch_release``, 50 draws at
       ss_cold after a 1 ms ramp, in every ``signoff run`` (least 18.98 mA, extracted).
       ``make startup-mismatch`` (Records, Start-up under mismatch): every one of 200 draws of
       seeds 2 and 3 starts after 1 ms and 10 ms ramps at ss_cold (least 16.41 mA), and every one
       of 100 at ss_hot and at ff_cold after a 1 ms ramp. The planted faults
       ``startup_never_fires`` (caught at ss_cold and ff_cold) and ``startup_stuck_on`` (every
       corner), both redrawn for the new start-up.
   * - R23
     - Magic's antenna check flags the range buffer's input gate: the pin's met2 lane gives a ratio
       of 437 against 400 at metal2 (``layout/antenna.py`` on the core before the fix).
     - minor
     - An n+ antenna diode (0.5 um2, sky130_fd_pr__diode_pw2nd_05v5) on the range lane beside the
       buffer, in dda_range and in the layout.
     - ``make antenna`` (Magic's ``antennacheck`` on the flattened core), clean, recorded in
       ``records.rst``. signoff does not run antenna rules.
   * - R24
     - With the first start-up, a supply dip to 1.0 V for 1 us or to 1.1 V for 10 us put 4 of 38
       running draws at ss_cold into the dead state, where they stayed at 15 to 76 uA.
     - blocks the specification
     - The same fix as R19: the sense follows the loop's current, so the start-up fires again
       whenever the loop current falls below its trip, and lets go once the loop runs.
     - Project rows ``startup_dip_mismatch`` and ``startup_dip_mismatch_release``, 50 draws at
       ss_cold after a dip to 1.0 V for 1 us from a running state, in every ``signoff run``
       (least 18.98 mA, start-up share at most 0.029 %, extracted). ``make startup-mismatch``:
       every one of 200 draws of seeds 2 and 3 at ss_cold comes back after dips to 1.0 V for 1 us
       and 10 us and to 1.1 V for 10 us (least 16.41 mA, start-up share at most 0.036 %).
   * - R20
     - Every gate finger of the cells is contacted at one end, which gives about 21 ohm a tap
       against the 8 ohm rgate that every run uses. With rgate at 21 ohm, ripple_hi at ss_hot
       reads 1.604 dB against 1.5 dB.
     - blocks ripple_hi
     - Every pair finger runs into a poly bar at each end, and each bar reaches a gate track of its
       own. The layout script computes the drawn rgate (6.21 ohm typical, 8.32 ohm at the
       high-resistance wire corner) and refuses any other value in ``spice/dda.spice``, where the
       arithmetic stands beside it. The sections were re-tuned on the extracted core to 0.955 nH
       (gate) and 1.4 nH (drain).
     - ``signoff sim signoff/dda.toml sp`` at each locked corner, extracted, with the drawn rgate:
       ripple_hi 0.135 dB at tt, 1.313 dB at ss_hot, 1.029 dB at ss_cold and 1.332 dB at ff_cold,
       least gain 6.81 dB at ss_cold (Records, Drawn gate resistance). The 0.2 dB margin sought
       is not reached, because the bars add gate capacitance (design note *Gate bars and the
       ripple*). ``make crossings`` on the extracted core holds every
       locked row at the six crossings but the tt-only power row, as before, with ripple_hi at
       most 1.32 dB (Records, Crossings of the specification's ranges). The sp run on Magic's resistance
       extraction at ss_hot (``make rc-record``, 987 s) sits 1.28 dB low across the band through
       the extraction's source model, so it gives no usable check of the arithmetic (Records,
       Resistance extraction check).
   * - R21
     - All tiles mirror one vbn_a across a resistive vss, so the tile currents spread: by the
       review's estimate the model IIP3 at ss_cold falls to +2.80 dBm, and Magic's resistance
       extraction puts the tile currents at 2.4 to 3.5 mA of 9.6 mA.
     - blocks iip3
     - The bias hands every tile its segment A and segment B currents (ia1 to ia4, ib1 to ib4,
       0.125 mA each at tt) into diodes of its own, drawn in the tile's tail row, and every tile
       returns its current through a vss pin of its own. xref's source reaches the bias's vss
       strap through a leg of its own, matched in resistance to the xdeg branch.
     - ``make rc-record`` at tt, ss_cold and ss_hot, every vss pin grounded (Records, Resistance
       extraction of the core): tiles within 1.6 to 2.0 % of each other. They read 10.7 to
       12.9 % above the capacitance-only netlist at tt, because Magic joins a finger's source at
       one point and puts about 98 ohm in the single-finger xref; the drawn resistances of both
       branches move the tiles by 0.06 % (note ``reference-source-resistance``). Listed in
       ``signoff/pending`` with its reason. The model's ``iip3`` row reads +4.86 dBm at ss_cold
       in ``signoff run`` (extracted).
   * - R22
     - The 0.5 um met3 vss riser from the bias carries about 15.7 mA/um against the kit's
       6.8 mA/um, and its via2 array 1.6 mA a cut against 0.48.
     - threatens reliability
     - The layout script reads the DC current limits of every metal and cut from the kit's tech
       LEF and sizes every conductor and via array that carries more than 0.1 mA for 1.6 times
       its current at tt. The old riser is gone, and each tile's current goes down two 5 um met3
       risers to its own pin.
     - ``make layout`` prints the current table (net, layer, width or cuts, current, limit) and
       refuses a drawing over a limit.
   * - R25
     - 10 mV of supply ripple at 100 MHz gives sidebands at -56.7 dBc around a -20 dBm tone.
     - costs margin
     - xrfilt (about 10 kohm of res_high_po) between each tile's segment A diode and its tail
       gates, with the vbn_a bypass, puts a pole near 8 MHz on segment A's tail gates.
     - ``make ripple`` (Records, Supply rejection): on the extracted core -61.6 dBc at 100 MHz
       and -61.9 dBc at 1 MHz, against -57.0 dBc for the previous design with the same
       testbench; -66.3 and -62.1 dBc on the schematic.
   * - R26
     - With vdd unpowered, a range pin driven to 1.8 V back-powers vdd through the pull-up's
       drain-to-well diode.
     - minor
     - The datasheet limits every control pin to vdd + 0.3 V (Absolute maximum ratings).
     - ``make backpower`` (Records, Range pin with vdd unpowered), extracted: with vdd unpowered
       the pin draws under 1 nA at 0.3 V at every locked corner, and 186 to 225 uA at 1.8 V
       through 1 kohm, which lifts vdd to 0.54 to 0.65 V (drawing with the power-down circuit).
   * - R27
     - At ff_cold a 10 ns supply edge rings the chokes to 1.97 V across a cascode, and a 100 ns
       edge to 1.80 V.
     - minor
     - The datasheet states a supply rise time of at least 100 ns, which holds with the outputs
       unloaded (design note *A fast supply edge overstresses the cascodes when the outputs are
       unloaded*).
     - ``make supply-edge`` (Records, Supply edges), extracted: with the application circuit's
       loads at most 1.74 V on any cell device after edges of 10 to 100 ns at every locked
       corner, and a start after 10 ns to 10 ms ramps (100 ms at tt). Unloaded at ff_cold, a
       10 ns edge gives 2.55 V of cascode Vgd and a 100 ns edge 1.86 V (``--at load_ohm=1meg``).
   * - R28
     - The model's IIP3 kernel is taken at one tone level with the drain taps held ideally, so it
       reads high at ff_cold and at -10 dBm per tone.
     - costs margin
     - The cells' two-tone (``bench/model_tones.sp``) drives each cell with its own tones from the
       model's gate line, at the tone level and 6 dB under it, with the drain taps on the drain
       line, the board's output and 50 ohm loads. The model fits third- and fifth-order IM3
       kernels and the fundamental's compression to each cell and evaluates them at each cell's
       own tones. The tone level is the model bench's parameter ``tone_dbm``, and the DC ramp
       spans -0.5 to 0.5 V, which covers the 294 mV peak of -10 dBm per tone.
     - ``make model-twotone`` (Records, Model against the two-tone), model and transistor two-tone
       on the extracted core at 1.0, 1.7 and 2.5 GHz: within 0.08 dB at ff_cold (``ff_cold_-20``),
       0.26 dB at ff_hot_lowres (``ff_hot_lowres_-20``) and 0.53 dB at the other locked corners
       at -20 dBm per tone, against 0.86 to 1.37 dB high at ff_cold before; 0.18 to 0.28 dB high
       at tt with -10 dBm per tone (``tt_-10``). ``iip3`` (+4.65 to +8.34 dBm) and
       ``model_agreement`` (0.030 to 0.038 dB) hold at tt, ss_hot, ss_cold and ff_cold
       (``signoff sim CONFIG model``, one corner a run, in the same runs).
   * - R29
     - The specification's model takes the cells' terms from DC sweeps. The model's IIP3 takes
       each cell's IM3 from a two-tone of the cells, because the DC form read 0.45 to 13.4 dB
       high.
     - deviation
     - The model keeps the cells' two-tone for its IIP3. It prints the DC form
       (``model.iip3_dc_*``) and a DC form that adds each pair's second-order current through its
       common-source node's impedance at the tone spacing and at twice the tone, from an AC run
       (``model.iip3_source_*``). The deviation stands, because the corrected DC form misses the
       whole amplifier by up to 0.98 dB at ff_cold, where the two-tone form is within 0.08 dB.
     - ``make model-twotone`` (Records, Model against the two-tone), extracted core, -20 dBm per
       tone at 1.0, 1.7 and 2.5 GHz. DC form with the common-source nodes: +0.16 to +0.50 dB at tt,
       +0.10 to +0.45 dB at ss_hot, -0.70 to -0.37 dB at ss_cold, +0.87 to +0.98 dB at ff_cold.
       DC form: +2.40 to +2.51, +8.08 to +16.30, +0.70 to +3.15 and +0.69 to +1.27 dB. Two-tone
       form: -0.53 to -0.24, -0.44 to -0.35, -0.07 to +0.15 and -0.08 to +0.06 dB.
   * - R30
     - The datasheet gives no output compression point.
     - datasheet
     - A power sweep of one tone at 1.0 and 2.5 GHz at every locked corner, to 3 dB past
       compression, with the two-tone at -20 dBm per tone for the OIP3 and the peak Vds, Vgs and
       Vgd of every cascode, main and compensator device. The datasheet gives the output P1dB and
       OIP3 (Output compression).
     - ``make compression`` (Records, Output compression), extracted: output P1dB +3.03 dBm at
       tt and 1.0 GHz, from -1.06 dBm (ss_cold, 2.5 GHz) to +3.70 dBm (ff_cold, 2.5 GHz); OIP3
       +11.65 to +17.78 dBm; highest device voltage 1.52 V across a cascode at ff_cold, under the
       1.95 V device-stress budget.
   * - R31
     - The vg replica is a diode from vg to vss whether the loop runs or not, so through a 1 ms
       power-down it drains the 2 nF of input blocks and bypass to about 0.3 V, and the wake-up
       waits 20 to 40 us for the bias to refill them.
     - blocks the power-down rows
     - xrep_switch opens the replica's drain with the loop, so vg floats in power-down and keeps
       its charge. As a follower in the running state it moves vg by at most 2.2 mV against a
       short (design note *Where the vg replica is opened*).
     - ``pd_wakeup`` row at every locked corner after a 10 ms power-down, extracted: vg moves by at
       most 3.5 mV over the slot, the gain 2 us after the edge is within 0.15 dB of its running
       value, and within 1 dB after 0.16 to 0.29 us. Planted fault ``pd_startup_held`` is caught
       on this row (wake-up error about 67 dB).
   * - R32
     - An abrupt power-down stops each choke's 15 to 18 mA in about 6 ns and drives the drains to
       about 2.7 V, with 1.85 to 2.0 V across a cascode at ff_cold against 1.95 V.
     - threatens device stress
     - A weak pfet charges a 35 um square MIM when enable falls, and eight pull-downs on that ramp
       take the supply current from 90 to 10 % in 0.28 to 0.90 us, starting 0.9 to 2.4 us after
       the edge. The loop and its start-up stop only once the ramp has passed about 1.05 V (the inverter's trip point at tt).
     - ``pd_stress_off`` and ``pd_stress_on`` rows at every locked corner, extracted, with 2.5 ns
       breakpoints through the falling edge: at most 1.29 V across a cascode after the falling
       edge (ss_cold) and 1.45 V after the rising one (ff_cold), against the 1.95 V budget.
   * - R35
     - With the range pin held low its pull-up draws 2 to 4 uA, and the tails leak about 3 uA at
       ff and 85 C, a corner that the locked set leaves out.
     - threatens the 10 uA row
     - The range pull-up is gated off by enable, and an always-on keeper of three long pfets
       holds an open pin high while the amplifier is down, with under 1 uA into a pin held low.
     - ``pd_leakage`` row with the range pin low at every locked corner, extracted: 0.32 to 0.66
       uA. The powerdown bench in the crossings record at ff, 1.9 V, 85 C with low resistors and
       the range pin low (Records, Power-down).
   * - R33
     - A vss bus sized only for current density still drops about 160 mV across the core.
     - threatens cell_balance and iip3
     - Every tile has its own vss pin, and the layout script computes the drop from the bias's
       reference to any tile's tails from the drawing at 85 C and the kit's high metal
       resistance (3.9 mV) and refuses a drawing over 10 mV. The datasheet asks for every vss pin
       to be grounded.
     - ``make layout``; ``make rc-record``: at most 4.07 mV at tt and 3.63 mV at ss_hot (4.31 mV
       with the metal scaled to 85 C) over the bias's reference, extracted.
   * - R34
     - Splitting the tail diode into the tiles leaves the tail-gate pole where it is, so it does
       not filter supply ripple.
     - costs margin
     - As R25. Segment B keeps its small node for the range settle and now sets the sidebands
       (0.92 mV on vbn_b against 0.08 mV on vbn_a at 100 MHz, extracted).
     - ``make ripple`` with R25; ``range_settle`` at every corner (at most 11 ns, ss_cold,
       ``signoff run``, extracted).
   * - R36
     - Bond inductance in both vss and vdd, undecoupled at the core, makes the outputs oscillate
       in common mode.
     - threatens stability
     - The datasheet asks for a low-impedance on-chip supply and ground.
     - No run; the stability rows take both pins ideal.
