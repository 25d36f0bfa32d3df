* distributed driver amplifier: artificial lines around the drawn core
.include spice/dda_ind.spice
.include spice/dda_gate_line.spice
.include spice/dda_drain_line.spice

* section inductances swept on the extracted core: a gate tap carries about 0.36 pF of cell,
* 0.1 pF of spiral ends and 30 fF of wire (44 ohm), a drain tap 0.17 pF with the same ends and
* wire (68 ohm). these values bring ss_hot and ff_cold to 1.31 and 1.33 dB of ripple and keep the
* least gain at ss_cold at 6.81 dB. the drain line's higher impedance costs output match (S22
* -9.5 dB at ff_cold, -12.8 dB with 1.1 nH drain sections).
.param dda_lgate=0.955n dda_ldrain=1.4n

.subckt dda inp inn outp outn range enable vdd vss

xgate inp inn gt1p gt1n gt2p gt2n gt3p gt3n gt4p gt4n vg vss dda_gate_line lsection={dda_lgate}

* gate resistance of each cell
* extraction is capacitance only, so the drawn resistance from a gate pin to its 48 fingers stays
* here. layout/dda_core.py computes it from the kit's typical sheet and cut resistances and stops
* if this value differs. every finger is fed at both ends:
*   fingers: 48.2 ohm/sq x 5 um / 0.15 um = 1607 ohm each, 33.47 ohm for 48 in parallel
*   south end: necks 0.87 + bar 0.31 + 80 licons 1.90 + mcons 0.08 + via1 0.04 + met2 track 0.50
*     + via2/via3 stack 0.68 = 4.39 ohm
*   north end: necks 0.87 + bar 0.31 + 80 licons 1.90 + li1 strip 0.58 + 23 mcons 0.40
*     + met1 risers 0.22 + met2 track 0.79 + stack 0.68 + met4 between the tracks 0.16 = 5.92 ohm
*   share from the south i = (5.92 + 33.47 / 2) / (4.39 + 5.92 + 33.47) = 0.5175
*   both ends: 4.39 i + 33.47 (i / 2 - 1 / 6) = 5.35 ohm
*   met4 from the pin to the south track 0.86 ohm, 6.21 ohm in all
* at the wire models' high-resistance corner the same sum gives 8.32 ohm
.param rgate=6.21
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
