# Common-mode K below 1 near 50 MHz

The first line design had 10 pF at vg and 5 pF at the drain line's centre tap. The mixed-mode
common-mode Rollett K fell to 0.39 near 60 MHz in the high range (mu 0.98), with |Scc11| and
|Scc22| near 0.97 and a common-mode gain of 0.78.

Cause: the terminations are differential, so common mode sees the bypass capacitors of the two
centre taps, which are nearly open at 60 MHz and reflect almost all of it.

Fix: 20 pF MIM at both centre taps. Common-mode K is now at least 1.9 over 10 MHz to 10 GHz at
every corner, held by the project's own rows k_cm_hi, k_cm_lo, delta_cm_hi and delta_cm_lo.

Figures from `signoff sim signoff/dda.toml sp` at every corner, schematic, with mu computed from the same raw files.
