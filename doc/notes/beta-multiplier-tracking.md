# Beta multiplier lost its g_m tracking at ss_cold

The first beta multiplier (K = 4, PMOS mirror at L = 0.25 um) let g_m R of a main device fall by
13 % at ss_cold.

Cause: the reference devices are at L = 0.15 um, where Vth falls by 50 to 100 mV per volt of Vds,
and the degenerated device sat at 0.54 V of Vds against 0.83 V for the reference. The short PMOS
mirror added a ratio error of 9 %.

Fix: both devices are cascoded from one gate, a copy of the source resistor sits in the reference
drain so that both see about 0.3 V, K is 8 and the PMOS mirror is at L = 0.5 um. g_m R now stays
within +1 and -5 % of its typical value.

Figures from plain ngspice operating points of dda_bias at the locked corners, schematic.
