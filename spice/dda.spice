* distributed driver amplifier: artificial lines around the drawn core
.include spice/dda_ind.spice
.include spice/dda_gate_line.spice
.include spice/dda_drain_line.spice

* section inductances from the gatecap bench and the ripple at ss_hot and ff_cold: on the
* extracted core a gate tap carries about 0.32 pF of cell, 0.1 pF of spiral ends and 30 fF of wire
* (52 ohm), a drain tap 0.17 pF of cell with the same spiral ends and wire (57 ohm). these values
* balance the two resistor corners' ripple, and leave tt falling 0.14 dB across the band.
.param dda_lgate=1.2n dda_ldrain=1.0n

.subckt dda inp inn outp outn range enable vdd vss

xgate inp inn gt1p gt1n gt2p gt2n gt3p gt3n gt4p gt4n vg vss dda_gate_line lsection={dda_lgate}

* gate resistance of each cell
* extraction is capacitance only, so the cell's poly and strap resistance stays here as an estimate:
* 48 fingers a side at 48 ohm/sq contacted at both ends (2.8 ohm), one poly contact a finger
* (3 ohm) and about 2 ohm of strap
.param rgate=8
rgate1p gt1p g1p {rgate}
rgate1n gt1n g1n {rgate}
rgate2p gt2p g2p {rgate}
rgate2n gt2n g2n {rgate}
rgate3p gt3p g3p {rgate}
rgate3n gt3n g3n {rgate}
rgate4p gt4p g4p {rgate}
rgate4n gt4n g4n {rgate}

xcore g1p g1n g2p g2n g3p g3n g4p g4n d1p d1n d2p d2n d3p d3n d4p d4n vg range enable vdd vss dda_core

xdrain d1p d1n d2p d2n d3p d3n d4p d4n outp outn vss dda_drain_line lsection={dda_ldrain}

* vg bypass at the gate-termination centre tap
* the terminations are differential, so this acts on common mode only. 20 pF here and at the drain
* line's centre tap keep the common-mode Rollett K above 1 near 50 MHz, where 10 pF and 5 pF left
* it at 0.4
xbyp_vg vg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* estimated wire from each spiral to its core pin, 30 fF a tap
cwire_g1p gt1p vss 30f
cwire_g1n gt1n vss 30f
cwire_g2p gt2p vss 30f
cwire_g2n gt2n vss 30f
cwire_g3p gt3p vss 30f
cwire_g3n gt3n vss 30f
cwire_g4p gt4p vss 30f
cwire_g4n gt4n vss 30f
cwire_d1p d1p vss 30f
cwire_d1n d1n vss 30f
cwire_d2p d2p vss 30f
cwire_d2n d2n vss 30f
cwire_d3p d3p vss 30f
cwire_d3n d3n vss 30f
cwire_d4p d4p vss 30f
cwire_d4n d4n vss 30f
.ends dda
