Design review
=============

The plan was reviewed before design work began, by working concrete cases through it (rows R1 to
R10, S1 and S2), and read again later against the specification (row S3). Each row is one fault
that could be shown, with the fix taken into the design and the test or run that covers it. A run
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
       ``startup_never_fires`` must fail it.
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
       ff_cold, recorded in ``records.rst`` (worst +4.3 dBm at ss_cold, schematic). Not run yet: the model's
       ``iip3`` row and the crossings run.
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
     - ``ripple_hi`` at every corner (worst 1.33 dB at ff_cold in ``signoff run``, schematic). Not run yet: ``model_agreement``
       (the model is not built).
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
     - ``cell_balance`` row; pytest case of a two-tone with known IM3. Not run yet: the two-tone on
       the extracted core at typical and the model's ``iip3``.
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
   * - S3
     - The extracted core is judged by one row of its own, so a layout that adds gate capacitance
       could break ripple, S11 or K while the schematic rows still pass.
     - costs margin
     - Once the core is drawn, its layout key goes into ``signoff/dda.toml``, so every bench there
       runs on the extracted core at every corner; a schematic run stays for comparison.
     - Not built yet (the core is not drawn); listed in ``signoff/pending``.
