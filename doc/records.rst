Records
=======

Runs outside CI whose results the design relies on. Each names the command that made it.

Cell mismatch at the extreme corners
------------------------------------

``make cell-mismatch`` runs the cell bench (``signoff sim signoff/dda.toml cell --samples 10``) at
ss_cold and ff_cold, on the schematic of ``dda_core`` with its own bias. The locked row runs its
10 samples at typical only. The figure is the worst of the four cells, IIP3 of a two-tone at
-20 dBm per tone through the cell's DC transfer, limit +3 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst sample (dBm)
     - Best sample (dBm)
     - g_m per side (mS)
     - Residual g_m'' (%)
   * - tt (the locked row)
     - 8.96
     - 22.7
     - 24.4 to 26.7
     - -34 to -14
   * - ss_cold
     - 4.32
     - 10.58
     - 20.8 to 23.6
     - -14 to +5
   * - ff_cold
     - 5.87
     - 8.66
     - 26.3 to 29.1
     - -53 to -31

The margin at ss_cold is 1.3 dB, the smallest of the three. Note that the residual at zero input
does not rank the corners, because at the null the fifth-order term sets the IM3 at this tone
level.

Bias at the locked corners
--------------------------

``make bias CORNER=...`` (``signoff sim signoff/dda.toml bias``), the bias and range switch under
the segment A and B tails of four cells, schematic.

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
   * - vbn_a diode current (mA)
     - 0.505
     - 0.462
     - 0.343
     - 0.552
   * - vg (V)
     - 1.177
     - 1.201
     - 1.141
     - 1.134
   * - vcas (V)
     - 1.468
     - 1.503
     - 1.357
     - 1.405
   * - tail replica Vds (V)
     - 0.277
     - 0.291
     - 0.218
     - 0.257
   * - bias supply current (mA)
     - 1.39
     - 1.27
     - 0.95
     - 1.52

vcas follows vg, so at ss_cold it is 1.36 V rather than the 1.45 to 1.5 V first planned. The main
pair still sits at least 0.11 V above its Vdsat at every corner, which is what vcas must ensure.
