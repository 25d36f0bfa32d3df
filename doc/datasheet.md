# luglinedrive distributed driver amplifier

luglinedrive (`dda`) is a fully differential CMOS distributed driver amplifier for the transmit
path of a wideband software-defined radio. It is hard IP on SKY130 (sky130A) for a 1.7 to 1.9 V
supply and -40 to 85 C. It gives flat gain from 0.1 to 3 GHz between 100 ohm differential
terminations, in two gain ranges about 6 dB apart that a static pin selects.

Four gain cells sit between a gate and a drain artificial line. Each line is a lumped LC ladder of
50 ohm a side with four full sections and a half section at each end, and it absorbs the cells'
capacitance into its own. The gate line ends in a res_high_po termination to vg, the gate bias,
which is bypassed by 20 pF at the termination's centre tap. The drain line has a back termination
of the same kind to a centre tap that is bypassed by 20 pF and carries no DC. The cells' currents
add in phase on the drain line and leave at outp and outn, where the supply enters through
off-chip chokes.

Each cell is a cascoded main pair with a cross-coupled compensator pair on the same gates. The
compensator runs at a lower gate drive, so it subtracts a little of the main pair's g_m and
cancels most of its third-order transconductance (*Distributed CMOS Bidirectional Amplifiers:
Broadbanding and Linearization Techniques*, section 5.3). Every cell is built as two equal
segments. The range pin turns segment B of all cells off, which halves g_m at unchanged current
density, so the cancellation holds in both ranges. A constant-gm bias with its own start-up
circuit makes the tail, cascode and gate levels, so g_m follows 1/R of res_high_po over the
corners.

The enable pin powers the whole amplifier down between transmit slots. With enable low the bias
loop, its start-up and every tail are off, while the line terminations keep the ports matched.

The drawn core (`dda_core`) contains the four cells, the bias, the range switch and the enable
block. The spirals,
the line terminations and their bypasses stay schematic parts of `dda`.

![block diagram of dda](dda_block_diagram.png)

*Block diagram, drawn by `make diagram` (`measure/block_diagram.py`) from the structure of the
netlists (schematic). One line stands for both sides of each differential pair.*

## Features

- Distributed amplifier of four cross-coupled compensator gain cells, fully differential
- 100 ohm differential input and output, matched in both gain ranges
- Two gain ranges about 6 dB apart at equal current density, from one static CMOS pin that
  selects the high range when it is left open
- Constant-gm bias with its own start-up and no external reference, which senses the bias loop's
  current and starts on supply ramps of 100 ns to 10 ms and after supply dips, under mismatch
- Stable with Rollett K above 1 from 10 MHz to 10 GHz in both ranges, differential and common mode,
  with vdd and vss on a low-impedance on-chip supply and ground
- Single supply of 1.7 to 1.9 V, -40 to 85 C
- Power-down pin that an open pin holds low, with the ports matched while the amplifier is off
- Drawn core of 1009 um by 103 um on SKY130, with the spirals placed outside it

## Pins

### Amplifier (dda)

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential. The pins sit at vg, so the source must be AC-coupled. |
| outp, outn | output | RF output, 100 ohm differential. The supply of the cells enters here through off-chip chokes, so the load must be AC-coupled. |
| range | input | Static CMOS level. High selects the high range and low the low range. A weak on-chip pull-up selects the high range when the pin is open. In power-down the pull-up is off and a weaker keeper alone holds an open pin high. An n+ antenna diode to vss protects its gates in manufacture and is no ESD device. |
| enable | input | CMOS level. High runs the amplifier and low powers it down. A weak on-chip pull-down holds an open pin low, so an open pin never transmits. An n+ antenna diode to vss protects its gates in manufacture and is no ESD device. |
| vdd | supply | 1.7 to 1.9 V, for the bias, the range switch and the enable block, and through the chokes for the cells |
| vss | ground | Sources and substrate |

### Drawn core (dda_core)

| Pin | Layer | Edge | Description |
|---|---|---|---|
| g1p, g1n to g4p, g4n | met4 | south | Gate taps of cells 1 to 4, reached from the gate line through the drawn gate resistance (6.21 ohm) |
| d1p, d1n to d4p, d4n | met4 | north | Drain taps of cells 1 to 4, on the drain line |
| vg | met3 | south | Gate bias from the bias block, to the centre tap of the gate termination |
| range | met2 | west | Range pin, centred 76.97 um north of the south-west corner, with its pull-up, keeper and antenna diode in the core |
| enable | met2 | west | Enable pin, centred 75.61 um north of the south-west corner and 1.36 um south of the range pin, with its pull-down and antenna diode in the core |
| vdd | met3 | west | Supply of the bias, the range switch and the enable block |
| vss | met3 | south and east | Ground and substrate: the bias's strap along the west end of the south edge, one pin between the gate taps of each cell, and the east end of the cells' bus. Every one must be grounded, because each cell returns its current through its own pin. |

The bias nets start_source, ref_top and ref_drain and the tail gates of each cell, vbn_a1 to
vbn_a4 and vbn_b1 to vbn_b4, are labelled in the core's top cell so that the testbenches can
probe them on the extracted netlist. They are not pins. The bypasses of vcas and vbn_a are inside
the core.

## Application circuit

```
               1 nF                                            10 nF
   in+  o------||------ inp                       outp --+------||------o  out+
                                                         |
                                                      1 uH, 1 ohm
                                                         |
                                                        vdd
                              dda
               1 nF                                            10 nF
   in-  o------||------ inn                       outn --+------||------o  out-
                                                         |
                                                      1 uH, 1 ohm
                                                         |
                                                        vdd

   range drive  o---[1 kohm]--- range          vdd --- 1.7 to 1.9 V          vss --- ground
```

| Part | Value | Placement |
|---|---|---|
| input DC blocks | 1 nF | in series with inp and inn |
| bias-tee chokes | 1 uH with 1 ohm of series resistance | from vdd to outp and to outn |
| output DC blocks | 10 nF | in series with outp and outn, to the load |
| range drive | 1 kohm | in series with the range pin |

The source and the load are 100 ohm differential (50 ohm a side). The inputs rest at vg and charge
their DC blocks through the gate termination after power-up, so the start-up figures are read
200 us after a supply ramp. The range pin is meant to be driven to vdd or to ground
through the 1 kohm resistor. The on-chip pull-up is a weak pfet (0.42 um by 4 um) to vdd, so an
open pin selects the high range. Driven low through 1 kohm, the pin sits 2.0 to 4.2 mV above
ground at the locked corners (range_low_v of the power testbench, extracted, `signoff run
signoff/dda.toml`). The amplifier's testbenches use these parts, with 2 pF of pad and board
capacitance on the range pin.

## Operating conditions

The electrical characteristics and the typical curves are taken at the four corners that the
sign-off locks. The specification covers 1.7 to 1.9 V and -40 to 85 C.

| Corner | Transistors | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_hot | slow | 1.7 | 85 | high |
| ss_cold | slow | 1.7 | -40 | high |
| ff_cold | fast | 1.9 | -40 | low |

## Absolute maximum ratings

| Parameter | Rating |
|---|---|
| range pin | vss - 0.3 V to vdd + 0.3 V, also while vdd is unpowered |
| vdd rise time, 0 V to vdd | at least 100 ns |

A range pin driven above vdd forward-biases its pull-up's drain-to-well diode and back-powers
vdd. With vdd unpowered and the pin at 0.3 V the pin draws under 1 nA at every locked corner,
while a pin at 1.8 V through 1 kohm draws 186 to 225 uA and lifts vdd to 0.54 to 0.65 V
(extracted, `make backpower`).

A supply edge charges the drains through the output chokes while the bias, and with it the
cascode gate, is still off. With the load of the application circuit the outputs overshoot vdd
by at most 30 mV and no device of the cells sees more than 1.74 V after edges of 10 to 100 ns,
and the amplifier starts after every one of them (extracted, `make supply-edge`). With the
outputs unloaded the chokes ring: at ff_cold a 10 ns edge puts 2.55 V between the gate and the
drain of a cascode, edges of 20 and 50 ns 1.84 and 1.89 V, and a 100 ns edge 1.86 V, against the
1.95 V operating range of the 1.8 V devices (extracted, `signoff sim signoff/dda.toml
supply_edge --corner ff_cold --at load_ohm=1meg`). The rise time is rated for that case. The slowest ramp simulated, 10 ms at every locked corner
and 100 ms at tt, starts the amplifier (extracted, `make supply-edge` and the Records document,
section Supply edges).

## Electrical characteristics

The table below is written by `make datasheet-table` from the last `signoff run
signoff/dda.toml`, in which every testbench simulates the extracted core (Magic's
capacitance-only extraction with merged fingers) inside the schematic lines and terminations.
Rows whose limit is marked "project" are the project's own rows beside the specification's.
Rows from the amplifier model are marked "model" in the source column. The rows that follow the
judged ones, with no limit, are further figures of the model bench: the model in both ranges, and
the transistor AC run of the whole amplifier that the model is compared with.

<!-- generated by measure/datasheet_table.py from signoff run signoff/dda.toml; edit the script, not the table -->
Generated by measure/datasheet_table.py from `signoff run signoff/dda.toml`, which ended in SIGNOFF
OPEN. Min and max are taken over the locked corners (tt, ss_hot, ss_cold, ff_cold) and over the
samples and sweeps that a row names. Typical is the value at tt, or the worst at tt where a row
names samples or sweeps.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Transient gain | 1 GHz tone of -20 dBm, high range, tt only | 8.04 | 8.04 | 8.04 | dB | at least 5 | extracted, signoff run signoff/dda.toml |
| Transient gain | 1 GHz tone of -20 dBm, high range | 7.48 | 8.04 | 8.10 | dB | at least 5 | extracted, signoff run signoff/dda.toml |
| Differential gain, least | 0.1 to 3 GHz, high range | 6.81 | 7.93 | 7.93 | dB | at least 5 | extracted, signoff run signoff/dda.toml |
| Gain ripple | 0.1 to 3 GHz, high range | 0.135 | 0.135 | 1.33 | dB | at most 1.5 | extracted, signoff run signoff/dda.toml |
| Range step | high minus low range, 1 GHz | 5.85 | 5.90 | 5.93 | dB | 5 to 7 | extracted, signoff run signoff/dda.toml |
| Input IP3, least | 0.5 to 2.5 GHz, high range, two tones of -20 dBm | 5.30 | 8.77 | 8.77 | dBm | at least 3 | model, signoff run signoff/dda.toml |
| Input IP3 of the worst cell | two tones of -20 dBm through the cell's DC transfer, high range, worst of 10 mismatch samples at tt | 8.39 | 8.39 | 14.2 | dBm | at least 3 | extracted, signoff run signoff/dda.toml |
| Differential S11, most | 0.1 to 3 GHz, high range | -23.5 | -17.4 | -14.4 | dB | at most -8 | extracted, signoff run signoff/dda.toml |
| Differential S11, most | 0.1 to 3 GHz, low range | -29.0 | -21.9 | -17.1 | dB | at most -8 | extracted, signoff run signoff/dda.toml |
| Rollett K, least | 10 MHz to 10 GHz, high range | 35.8 | 35.8 | 41.7 |  | at least 1 | extracted, signoff run signoff/dda.toml |
| \|delta\|, most | 10 MHz to 10 GHz, high range | 0.0576 | 0.0589 | 0.0730 |  | at most 1 | extracted, signoff run signoff/dda.toml |
| Rollett K, least | 10 MHz to 10 GHz, low range | 43.8 | 50.4 | 64.2 |  | at least 1 | extracted, signoff run signoff/dda.toml |
| \|delta\|, most | 10 MHz to 10 GHz, low range | 0.0579 | 0.0592 | 0.0733 |  | at most 1 | extracted, signoff run signoff/dda.toml |
| Current after start-up | into vdd, outp and outn, 200 us after a supply ramp, worst over tramp 100n, 10u, 1m | 22.5 | 34.1 | 36.3 | mA | at least 10 | extracted, signoff run signoff/dda.toml |
| Start-up device current | share of the reference current, after a supply ramp, worst over tramp 100n, 10u, 1m | 1.55e-10 | 8.54e-08 | 1.43e-06 | % | at most 1 | extracted, signoff run signoff/dda.toml |
| Supply power | high range, tt only | 61.3 | 61.3 | 61.3 | mW | at most 100 | extracted, signoff run signoff/dda.toml |
| Model gain error | model minus transistors, magnitude, 1 GHz, high range | 0.0328 | 0.0328 | 0.0389 | dB | at most 0.5 | model, signoff run signoff/dda.toml |
| Noise figure | 1 GHz, high range, estimated from .noise | 5.79 | 6.64 | 7.18 | dB | at most 8 (stretch) | extracted, signoff run signoff/dda.toml |
| Gain settling after a range edge | to within 1 dB, 1 GHz tone | 7.00 | 8.00 | 11.0 | ns | at most 20 (stretch) | extracted, signoff run signoff/dda.toml |
| Shift of segment A's tail gates with the range | low minus high range, largest of the four tiles | -0.0782 | -0.0342 | -0.00980 | mV | -0.5 to 0.5 (project) | extracted, signoff run signoff/dda.toml |
| Supply current shift, range pin open | against the pin driven high | 0 | 0 | 0 | % | -1 to 1 (project) | extracted, signoff run signoff/dda.toml |
| supply current with enable low, over the last 100 us of a 10 ms power-down, range pin held low through 1 kohm (its leakiest state) | worst over range_level 0 | 0.323 | 0.459 | 0.661 | uA | at most 10 (project) | extracted, signoff run signoff/dda.toml |
| gain of a 1 GHz tone 2 us after enable rises from a 10 ms power-down, against the gain before it, 1 nF input and 10 nF output blocks |  | 0.0495 | 0.107 | 0.151 | dB | at most 1 (project) | extracted, signoff run signoff/dda.toml |
| differential S11 with enable low, most from 0.1 to 3 GHz |  | -26.2 | -26.2 | -18.8 | dB | at most -8 (project) | extracted, signoff run signoff/dda.toml |
| differential S22 with enable low, most from 0.1 to 3 GHz |  | -17.3 | -13.6 | -10.7 | dB | at most -8 (project) | extracted, signoff run signoff/dda.toml |
| largest drain-source voltage of any cascode from the falling enable edge to the end of the power-down, against the device-stress budget |  | 1.04 | 1.15 | 1.29 | V | at most 1.95 (project) | extracted, signoff run signoff/dda.toml |
| largest drain-source voltage of any cascode in the 8 us after the rising enable edge, against the device-stress budget |  | 1.23 | 1.34 | 1.45 | V | at most 1.95 (project) | extracted, signoff run signoff/dda.toml |
| Common-mode Rollett K, least | 10 MHz to 10 GHz, high range | 1.62 | 1.73 | 2.45 |  | at least 1 (project) | extracted, signoff run signoff/dda.toml |
| Common-mode \|delta\|, most | 10 MHz to 10 GHz, high range | 0.955 | 0.962 | 0.964 |  | at most 1 (project) | extracted, signoff run signoff/dda.toml |
| Common-mode Rollett K, least | 10 MHz to 10 GHz, low range | 1.84 | 2.03 | 2.98 |  | at least 1 (project) | extracted, signoff run signoff/dda.toml |
| Common-mode \|delta\|, most | 10 MHz to 10 GHz, low range | 0.960 | 0.964 | 0.965 |  | at most 1 (project) | extracted, signoff run signoff/dda.toml |
| Input IP3 of the worst cell, yield | two tones of -20 dBm through the cell's DC transfer, high range, judged on the mean less 3 sigma of 30 mismatch samples at ss_cold | 0.639 | not run | 0.639 | dBm | at least 3 (project) | extracted, signoff run signoff/dda.toml |
| Current after start-up | into vdd, outp and outn, 200 us after a 1 ms supply ramp, worst of 50 mismatch samples at ss_cold | 18.9 | not run | 26.1 | mA | at least 10 (project) | extracted, signoff run signoff/dda.toml |
| Start-up device current | share of the reference current, after a 1 ms supply ramp, worst of 50 mismatch samples at ss_cold | 8.58e-11 | not run | 2.60e-10 | % | at most 1 (project) | extracted, signoff run signoff/dda.toml |
| Current after a supply dip | into vdd, outp and outn, 200 us after a dip to 1.0 V for 1 us, worst of 50 mismatch samples at ss_cold | 18.9 | not run | 26.1 | mA | at least 10 (project) | extracted, signoff run signoff/dda.toml |
| Start-up device current | share of the reference current, after a dip to 1.0 V for 1 us, worst of 50 mismatch samples at ss_cold | 0.00792 | not run | 0.0435 | % | at most 1 (project) | extracted, signoff run signoff/dda.toml |
| Differential gain | 1 GHz, high range | 7.49 | 8.06 | 8.13 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Differential gain | 1 GHz, low range | 1.78 | 2.15 | 2.20 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Differential gain | transistor AC run, 1 GHz, high range | 7.46 | 8.02 | 8.09 | dB | none (not judged) | extracted, transistors in the model bench, signoff run signoff/dda.toml |
| Differential gain | transistor AC run, 1 GHz, low range | 1.61 | 2.13 | 2.16 | dB | none (not judged) | extracted, transistors in the model bench, signoff run signoff/dda.toml |
| Differential gain, least | 0.1 to 3 GHz, high range | 7.10 | 8.04 | 8.04 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Differential gain, least | 0.1 to 3 GHz, low range | 1.42 | 2.11 | 2.11 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Gain ripple | 0.1 to 3 GHz, high range | 0.0916 | 0.0916 | 1.42 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Gain ripple | 0.1 to 3 GHz, low range | 0.288 | 0.288 | 1.95 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Differential S11, most | 0.1 to 3 GHz, high range | -23.6 | -17.5 | -14.4 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Differential S11, most | 0.1 to 3 GHz, low range | -28.7 | -22.1 | -17.1 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Noise figure | 1 GHz, high range | 5.77 | 6.63 | 7.17 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Noise figure | 1 GHz, low range | 7.94 | 8.64 | 9.29 | dB | none (not judged) | model, signoff run signoff/dda.toml |
| Input IP3 | tones at 1.0 and 1.1 GHz of -20 dBm, high range | 6.06 | 8.84 | 9.32 | dBm | none (not judged) | model, signoff run signoff/dda.toml |
| Input IP3 | tones at 2.5 and 2.6 GHz of -20 dBm, high range | 5.30 | 8.79 | 8.79 | dBm | none (not judged) | model, signoff run signoff/dda.toml |
| Input IP3, least | 0.5 to 2.5 GHz, low range, two tones of -20 dBm | 4.45 | 8.66 | 8.66 | dBm | none (not judged) | model, signoff run signoff/dda.toml |
| Input IP3 from the cells' DC transfer alone, least | 0.5 to 2.5 GHz, high range, two tones of -20 dBm | 6.58 | 11.2 | 17.2 | dBm | none (not judged) | model, signoff run signoff/dda.toml |

Not met in this run:

- cell_yield: 0.6394403 dBm (at least 3) at ss_cold, 3sigma of 30 samples; 2 values from 0.63944 to
  12.44, 1 outside

Not in this table:

- further figures of the model bench, printed in its log: model.gain_difference_hi_db,
  model.iip3_min_hi_dbm, model.iip3_1g7_hi_dbm, model.iip3_dc_1g_hi_dbm, model.iip3_dc_1g7_hi_dbm,
  model.iip3_dc_2g5_hi_dbm, model.iip3_source_min_hi_dbm, model.iip3_source_1g_hi_dbm,
  model.iip3_source_1g7_hi_dbm, model.iip3_source_2g5_hi_dbm, model.swing_hi_mv,
  model.fit_error_hi_db, model.gm_hi_ms, model.gm2_hi_ms_per_v2, model.gm4_hi_ms_per_v4,
  model.gain_difference_lo_db, model.iip3_1g_lo_dbm, model.iip3_1g7_lo_dbm, model.iip3_2g5_lo_dbm,
  model.iip3_dc_min_lo_dbm, model.iip3_dc_1g_lo_dbm, model.iip3_dc_1g7_lo_dbm,
  model.iip3_dc_2g5_lo_dbm, model.iip3_source_min_lo_dbm, model.iip3_source_1g_lo_dbm,
  model.iip3_source_1g7_lo_dbm, model.iip3_source_2g5_lo_dbm, model.swing_lo_mv,
  model.fit_error_lo_db, model.gm_lo_ms, model.gm2_lo_ms_per_v2, model.gm4_lo_ms_per_v4,
  model.tone_dbm

<!-- end of the table generated by measure/datasheet_table.py -->

## Start-up

The bias starts itself whenever the supply comes up. One unit of the bias's pmos mirror copies the
loop's current into a weak pull-down, so the start-up sees the current itself rather than a gate
voltage. While the loop carries less than 7 to 21 uA of reference current, the start-up pulls the
mirror's gate down and holds the cascode gate up. The running loop carries 80 to 191 uA, so the
start-up lets go with a margin of at least 4. 200 us after a ramp its current is at most
1.4e-06 % of the reference current, and 200 us after a dip at most 0.07 % (extracted, `signoff
run signoff/dda.toml`). The inputs rest at vg and charge their 1 nF blocks through the gate termination, so the
figures below are read 200 us after the end of a ramp or a dip.

| Case | Corners and draws | Least current into vdd, outp and outn (mA) | Source |
|---|---|---|---|
| supply ramps of 100 ns, 10 us and 1 ms | locked corners, nominal | 22.5 | extracted, `signoff run signoff/dda.toml` |
| supply ramps of 10, 20 and 50 ns and 10 ms | locked corners, nominal | 22.48 | extracted, `make supply-edge` |
| 100 ms supply ramp | tt, nominal | 34.03 | extracted, `signoff sim signoff/dda.toml startup --corner tt --samples 0 --at tramp=100m` |
| 1 ms supply ramp | ss_cold, 50 draws | 17.0 | extracted, `signoff run signoff/dda.toml` |
| dip to 1.0 V for 1 us from a running state | ss_cold, 50 draws | 17.0 | extracted, `signoff run signoff/dda.toml` |
| 1 ms and 10 ms ramps, dips to 1.0 V for 1 and 10 us and to 1.1 V for 10 us | ss_cold, 200 draws of seeds 2 and 3 | 16.41 | extracted, `make startup-mismatch`, previous design |
| 1 ms supply ramp | ss_hot and ff_cold, 100 draws each | 26.03 | extracted, `make startup-mismatch`, previous design |

Every draw started. The `make startup-mismatch` rows were run on the previous design, whose
tiles shared one tail gate, and not again since. The trip figures come from the trip testbench on the bias schematic at the
locked corners and the crossings (Records, Start-up trip point), and the draws from the Records
document, section Start-up under mismatch.

## Supply power

The specification bounds the supply power at typical only, in the high range. The constant-gm
bias raises the currents where the resistors are low and the temperature is high, so the highest
power of the crossings run is drawn at ff, 1.9 V and 85 C with low resistors, a combination that
the four locked corners leave out. It lies above the specification's 100 mW, which applies at
typical only.

| Condition | Supply power, high range (mW) | Source |
|---|---|---|
| tt, 1.8 V, 27 C | 61.3 | extracted, `signoff run signoff/dda.toml` |
| ff, 1.9 V, 85 C, low resistors and capacitors | 107.5 | extracted, `make crossings`, drawing with the gate bars and before the power-down circuit |

The crossings were last run on the drawing with the gate bars and the re-tuned lines, before the power-down circuit was added, and not again since. The crossings run is
kept in the Records document, section Crossings of the specification's ranges.

## Power-down

A low level on enable powers the amplifier down, and a high level runs it. An open pin is held
low by a weak pull-down, so an unconnected amplifier stays off. On the falling edge the tail
currents are ramped down over several hundred nanoseconds, so that the chokes' current does not
drive the drains past the device budget, and then the bias loop and its start-up stop. vg is left
floating, so the input blocks and the vg bypass keep their charge. On the rising edge the tails
are released and the start-up fires as after a supply ramp. The line terminations stay in place,
so both ports remain matched while the amplifier is off. The range pin keeps its meaning while
the amplifier is down, and a change of range made then takes effect on the next rising edge.

| Parameter | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|
| Supply current with enable low, range pin high (uA) | 0.0002 | 0.0018 | 0.011 | extracted, `signoff run signoff/dda.toml` |
| Supply current with enable low, range pin low through 1 kohm (uA) | 0.32 | 0.46 | 0.66 | extracted, `signoff run signoff/dda.toml` |
| Wake-up, gain within 1 dB of its running value after a 10 ms power-down (us) | 0.16 | 0.21 | 0.29 | extracted, `signoff run signoff/dda.toml` |
| Gain 2 us after the rising edge, against the running gain (dB) | | 0.11 | 0.15 | extracted, `signoff run signoff/dda.toml` |
| Turn-off, supply current at 10 % of its running value after the falling edge (us) | 1.22 | 1.97 | 3.15 | extracted, `signoff run signoff/dda.toml` |
| Differential S11 with enable low, 0.1 to 3 GHz (dB) | | -26.2 | -18.8 | extracted, `signoff run signoff/dda.toml` |
| Differential S22 with enable low, 0.1 to 3 GHz (dB) | | -13.6 | -10.7 | extracted, `signoff run signoff/dda.toml` |
| Forward and reverse isolation with enable low, 0.1 to 3 GHz (dB) | 49.4 | 50.3 | | extracted, `signoff run signoff/dda.toml` |
| Largest cascode Vds on either enable edge (V) | | 1.34 | 1.45 | extracted, `signoff run signoff/dda.toml` |

Min and max are taken over the four locked corners, with the recommended 1 nF input and 10 nF
output blocks. The leakage is largest with the range pin held low, where the keeper that holds an
open range pin high draws its current. The application's receive slots can be as long as 10 ms,
which is the power-down that the wake-up figures follow. The Records document, section
Power-down, gives the runs, the crossing at ff, 1.9 V and 85 C, the sequences of enable, range
and supply that were run once and the wake-up under mismatch.

![supply current and gain on the enable edges](dda_wakeup.png)

*Gain of a 1 GHz tone after the rising edge, and supply current on both edges, at tt, drawn by
`make wakeup-plot` (`measure/wakeup_plot.py`) from the powerdown bench on the extracted core. The
plot in this sheet was drawn from the same bench's run in `signoff run signoff/dda.toml`.*

## Supply rejection

A sine of 10 mV amplitude on vdd, which feeds both the vdd pin and the output chokes, puts
sidebands on the output around a 1 GHz tone of -20 dBm in the high range. The figures are taken
at tt only, on the drawing before the gate bars, the re-tuned lines and the power-down circuit.

| Ripple frequency | Lower / upper sideband (dBc) | Ripple on the tail gates, segment A / B (mV) | Ripple of the current into vdd, outp and outn (mA) | Source |
|---|---|---|---|---|
| 1 MHz | -62.29 / -61.85 | 0.238 / 0.24 | 0.086 | extracted, `make ripple` |
| 100 MHz | -61.63 / -61.67 | 0.080 / 0.922 | 0.161 | extracted, `make ripple` |

At 100 MHz an RC filter on segment A's tail gates takes their ripple down, and segment B's tail
gates, whose node is kept small for the range settle, set the sidebands. At 1 MHz the ripple
enters through the bias itself as a small change of gain with the supply. The Records document
gives the runs in section Supply rejection.

## Linearity

The input IP3 is stated for two tones 100 MHz apart of -20 dBm available power each, in the high
range.

| Corner | Two-tone, 1.0 GHz (dBm) | Two-tone, 2.5 GHz (dBm) | Model, 1.0 / 2.5 GHz (dBm) | Model, least of 0.5 to 2.5 GHz (dBm) |
|---|---|---|---|---|
| tt | 9.05 | 8.88 | 9.47 / 9.03 | 9.03 |
| ss_hot | 9.67 | 7.88 | 9.69 / 7.98 | 7.98 |
| ss_cold | 6.04 | 4.72 | 5.99 / 4.86 | 4.86 |
| ff_cold | 5.93 | 6.38 | 7.22 / 7.36 | 7.21 |

The model columns come from the amplifier model on the extracted core of the present design, with
every tile on its own diodes (`signoff run signoff/dda.toml`), and the least of them is the
specification's IIP3 row. The two-tone columns are transistor runs of the whole amplifier on the
extracted core of the present design (`make compression`, Records, section Output compression),
which read within 0.35 dB of the previous design's (`make twotone-corners`, Records, section
Two-tone of the whole amplifier). The model agrees with them within 0.42 dB at tt, ss_hot and
ss_cold and reads 0.98 to 1.29 dB high at ff_cold. The lowest two-tone figure, +4.72 dBm at
ss_cold with tones at 2.5 and 2.6 GHz, is the one to design a system with. The IM3 does not grow
at exactly 3 dB/dB, because the compensator leaves the fifth order a share of it: from -20 to
-30 dBm per tone the IIP3 moves by -2.3 to +1.4 dB in the same transistor two-tones.

The cell IIP3 row of the table is taken at typical from a two-tone of -20 dBm per tone through
each cell's measured DC transfer, for the worst cell and the worst of 10 mismatch samples. The
same figure at the extreme corners comes from `make cell-mismatch` on the extracted core
(Records, section Cell mismatch at the extreme corners).

| Corner | Worst of 10 samples, extracted (dBm) | Best of 10 samples, extracted (dBm) |
|---|---|---|
| ss_cold | 2.72 | 14.60 |
| ff_cold | 5.29 | 9.50 |

At ss_cold one of the 10 samples falls under +3 dBm, because the bias reference's threshold
mismatch moves all four cells of a draw together (Known limitations).

The lowest sample over the crossings of the specification's ranges was +4.20 dBm on the previous design, whose tiles shared one tail gate, at ss, 1.7 V,
-40 C with low resistors and capacitors (extracted, `make crossings CROSSING_VIEW=`). Mismatch is
not in the two-tone or the model figures, which are taken without it.

## Output compression

The output figures are taken with one tone for the compression point and with two tones 100 MHz
apart of -20 dBm each for the intercept, in the high range. The OIP3 is the two-tone's IIP3 plus
its tone gain. These runs were made on the drawing before the gate bars, the re-tuned lines and
the power-down circuit, and were not repeated on the present one.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output P1dB | 1.0 GHz | -0.59 (ss_cold) | 3.03 | 3.46 (ff_cold) | dBm | extracted, `make compression` |
| Output P1dB | 2.5 GHz | -1.06 (ss_cold) | 2.81 | 3.70 (ff_cold) | dBm | extracted, `make compression` |
| OIP3 | tones at 1.0 and 1.1 GHz | 13.48 (ff_cold) | 17.13 | 17.78 (ss_hot) | dBm | extracted, `make compression` |
| OIP3 | tones at 2.5 and 2.6 GHz | 11.65 (ss_cold) | 16.84 | 16.84 (tt) | dBm | extracted, `make compression` |
| Peak device voltage | any cascode, main or compensator device, up to 3 dB past the input P1dB | | 1.38 | 1.52 (ff_cold) | V | extracted, `make compression` |

Min and max are taken over the four locked corners. The tail currents set the compression point,
so it follows the bias current, which is least at ss_cold. Up to 3 dB past compression no
device of the cells sees more than 1.52 V between any two of its drain, gate and source, against
the 1.95 V device-stress budget of the 1.8 V nfet (*Distributed driver amplifier: architecture*,
section Budgets). The corner-by-corner figures are in the Records document,
section Output compression.

![output power and gain against input power](dda_p1db.png)

*Output power and gain of a 1 GHz tone at tt and at ss_cold, the corner of the lowest output P1dB,
with the small-signal lines dotted and the 1 dB points marked. Extracted core, `make compression`,
drawn by `measure/compression.py`.*

## Typical curves

![differential gain in both ranges at every locked corner](dda_gain.png)

*Differential gain |Sdd21| in the high range (solid) and the low range (dashed) at the four
locked corners, with the 0.1 to 3 GHz band shaded. Extracted core, `signoff sim signoff/dda.toml
sp`, drawn by `make plots`.*

![differential S11 in both ranges at every locked corner](dda_s11.png)

*Differential input match |Sdd11| in the high range (solid) and the low range (dashed) at the four
locked corners, with the 0.1 to 3 GHz band shaded. Extracted core, `signoff sim signoff/dda.toml
sp`, drawn by `make plots`.*

![high-range IIP3 against frequency, model and two-tone](dda_iip3.png)

*High-range input IP3 against the lower tone's frequency at the four locked corners: lines from the
amplifier model (`signoff sim signoff/dda.toml model`), dots from the transistor two-tone of the
whole amplifier (`make twotone-corners`). Both on the extracted core, drawn by `make plots`.*

## Layout

![layout of dda_core](dda_core_layout.png)

*The drawn core, `build/gds/dda_core.gds` from `make layout`, pictured by `make picture`.*

The core is 1009 um by 102 um. The bias, with the range switch on it, sits at the west end, followed
by a riser channel and four gain-cell tiles at the 200 um section pitch of the lines, so the
spirals can be placed between the taps. The gate taps are on the south edge and the drain taps on
the north edge, each p and n pair symmetric about its tile's axis. A band of met2 lanes under the
tiles carries each tile's segment currents from the bias and its segment B tail gate from the
range switch, and each tile returns its current through a vss pin of its own on the south edge.

![one gain-cell tile](dda_cell_tile.png)

*One gain-cell tile of the same layout, with the band of lanes and its vss pin under it, pictured by
`make picture`.*

Inside a tile the tails are at the bottom, with the tile's two diodes at the centre of their row,
followed by the interdigitated main and compensator pairs, the cascodes and the drain taps. A MIM
bypass of vcas (west) and of vbn_a (east) sits beside each tile, and segment A's filter resistor
lies under the tail gate tracks west of the vbn_a bypass. `signoff run signoff/dda_core.toml` ends
in SIGNOFF PASS, with no DRC violation, an LVS match of 167 devices and 20 ports, and its own cell
IIP3 row met on the extracted core alone.

## Known limitations

- Gain ripple margin. Every gate finger is contacted at both ends, and the drawn gate resistance
  of a tap is 6.21 ohm, computed from the drawing by the layout script. With the lines re-tuned
  on it the ripple reads at most 1.33 dB (ff_cold, extracted, `signoff run signoff/dda.toml`),
  inside the 1.5 dB of the specification but 0.03 dB short of the 0.2 dB margin sought, because
  the gate bars add capacitance to each tap (Records, Drawn gate resistance). The lines are tuned
  on the extracted core, and the schematic alone reads 1.59 dB at ff_cold.
- Output match while off. With enable low the S22 at ff, 1.9 V and 85 C with low resistors reads
  -8.46 dB on the schematic, 0.46 dB inside the -8 dB row; that crossing was not run on the
  extracted core, where the locked corners read at most -10.7 dB.
- Ground resistance between the tiles. Each cell mirrors diodes of its own and returns its
  current through a vss pin of its own, so a ground drop between the cells moves only headroom.
  The drop from the bias's reference to any cell's tails is estimated from the drawing at 3.9 mV
  at 85 C and the high-resistance corner (layout script, `make layout`), and reads at most
  4.07 mV at tt on Magic's resistance extraction with every vss pin grounded (`make rc-record`,
  extracted), against a budget of 10 mV. On that extraction the cells carry 10.7 to 12.9 % more
  current than on the capacitance-only netlist at tt, because the extraction joins each finger's
  source at one point and so overstates the source resistance of the bias's one-finger reference
  device about six times. The drawn resistances of the reference's two branches move the cells
  by 0.06 % (design review R21 and R33, design note *Resistance in the reference device's
  source*).
- Cell IIP3 under mismatch. At ss_cold the mean less three sigma of the worst cell's IIP3 over 30
  mismatch draws reads +0.64 dBm (`signoff run`, extracted), under the +3 dBm of the project's
  yield row, and one draw in 100 of seed 2 reads +2.81 dBm (schematic). The four cells of a draw
  move together with the bias reference's threshold mismatch. The specification's cell row,
  judged on 10 draws at typical, is met (Records, Cell yield at ss_cold).

## Not included

- ESD protection. No pin has an ESD device, and none is simulated.
- Spirals. The line inductors are not drawn. Each is modelled by `spice/dda_ind.spice` as an
  inductor with a series loss for a Q of 10 at 2 GHz and 50 fF through 20 ohm to the substrate at
  each end, after the kit's own spiral models.
- Line terminations and their bypasses. The res_high_po terminations of both lines, the 20 pF
  bypasses at vg and at the drain centre tap, the drawn gate resistance at each gate tap and
  30 fF of wire from each spiral to its core pin are schematic parts of `dda` and are not in the
  drawn core.
- Pads and bond wires. The RF, vdd and vss pins are simulated without pad or bond-wire
  parasitics. Bond inductance in series with both vss and vdd, with no decoupling between them at
  the core, was found to make the amplifier oscillate in common mode, so vdd and vss must reach the
  core through a low-impedance on-chip supply and ground.
