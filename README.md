# luglinedrive

luglinedrive is a fully differential CMOS distributed driver amplifier for the transmit path of a
wideband software-defined radio, built as hard IP on SKY130 (sky130A). Four gain cells sit between
a gate and a drain artificial line of 50 ohm a side and give 7.9 to 8.1 dB of gain from 0.1 to
3 GHz between 100 ohm differential terminations at typical (extracted core, `signoff run
signoff/dda.toml`). Each cell is a cascoded main pair with a
cross-coupled compensator pair on the same gates, biased at lower gate drive, which cancels most of
the main pair's third-order transconductance (*Distributed CMOS Bidirectional Amplifiers:
Broadbanding and Linearization Techniques*, section 5.3). Every cell is built as two equal
segments, and the static range pin turns off segment B of all cells, which drops the gain by about
6 dB (5.91 dB at 1 GHz in the same run) at unchanged current density.

```
            inp/inn (AC-coupled off chip, DC = vg)
               |
  gate line:  [L/2]--o--[L]--o--[L]--o--[L]--o--[L/2]--[2 x 50 ohm]--vg (20 pF to vss)
                     |       |       |       |
                  cell1   cell2   cell3   cell4      each: segment A + segment B
                     |       |       |       |
  drain line: [2 x 50 ohm]--[L/2]--o--[L]--o--[L]--o--[L]--o--[L/2]-- outp/outn
              (centre tap, 20 pF to vss)                  (off-chip bias tees to vdd)

  dda_bias (constant gm, start-up) --> ia1..ia4, ib1..ib4 (currents), vg, vcas
  range pin --> dda_range --> steers ib1..ib4     each tile: its own tail diodes and vss pin
  enable pin --> dda_enable --> ramp, loop_off --> tail pull-downs and loop stop in dda_bias
  drawn core dda_core = 4 cells + range switch + bias + enable block
```

## Results

The table gives every locked and project row. The extracted figures come from `signoff run
signoff/dda.toml`, which simulates every bench on the extracted `dda_core` (Magic's
capacitance-only extraction of the drawn core, with its fingers merged by `make extract`). The
schematic figures come from `make compare`, which repeats every bench with `signoff sim
--schematic` on the schematic of `dda_core`, which has no wire-load estimates inside the core.
Both keep the lines, the drawn gate resistance (6.21 ohm a tap, computed from the drawing) and the
wire from each spiral to its core pin as schematic parts of `dda`. The lines are tuned on the
extracted core's gate taps, so the schematic, with less capacitance on them, misses the ripple
row at ff_cold. Worst is over the locked corners tt, ss_hot, ss_cold and ff_cold,
over the three supply ramps for the start-up rows, over 10 mismatch samples at tt for the cell
row, and over the draws at ss_cold for the project's mismatch rows. The power-down leakage row
holds the range pin low, its leakiest state. The model rows come from the
amplifier model of `model/` (see `doc/model.md`), which the command bench `model` runs on the
extracted core at every corner; it has no schematic column.

| row | limit | schematic, worst | extracted, typical | extracted, worst | at |
|---|---|---|---|---|---|
| transient gain of a 1 GHz tone, high range (dB) | at least 5 | 7.54 | 8.04 | 7.48 | ff_cold |
| least gain 0.1 to 3 GHz, high range (dB) | at least 5 | 7.20 | 7.93 | 6.81 | ss_cold |
| gain ripple 0.1 to 3 GHz, high range (dB) | at most 1.5 | 1.59, missed | 0.14 | 1.33 | ff_cold |
| range step at 1 GHz (dB) | 5 to 7 | 5.85 | 5.90 | 5.93 | ss_hot |
| S11 0.1 to 3 GHz, high range (dB) | at most -8 | -17.5 | -17.4 | -14.4 | ss_hot |
| S11 0.1 to 3 GHz, low range (dB) | at most -8 | -18.8 | -21.9 | -17.1 | ss_hot |
| Rollett K 10 MHz to 10 GHz, high / low range | above 1 | 76 / 253 | 36 / 50 | 36 / 44 | tt / ff_cold |
| \|delta\| 10 MHz to 10 GHz, high / low range | below 1 | 0.073 / 0.073 | 0.059 / 0.059 | 0.073 / 0.073 | ss_hot |
| common-mode K, high / low range (project) | above 1 | 1.88 / 2.84 | 1.73 / 2.03 | 1.62 / 1.84 | ff_cold |
| common-mode \|delta\|, high / low range (project) | below 1 | 0.964 / 0.966 | 0.962 / 0.964 | 0.964 / 0.965 | ss_cold / ss_hot |
| cell IIP3 at -20 dBm per tone, 10 mismatch samples (dBm) | at least 3 | 6.46 | | 8.39 | tt |
| cell IIP3, mean less 3 sigma of 30 draws at ss_cold (dBm) | at least 3 (project) | -0.75 | | +0.64 | ss_cold, open |
| current into the amplifier's pins 200 us after a supply ramp (mA) | at least 10 | 22.5 | 34.1 | 22.5 | ss_cold |
| start-up device current after the ramp (% of reference) | at most 1 | 1.4e-06 | 8.5e-08 | 1.4e-06 | ss_hot |
| current 200 us after a 1 ms ramp, 50 draws at ss_cold (mA) | at least 10 (project) | 19.55 | | 18.94 | ss_cold |
| current 200 us after a dip to 1.0 V for 1 us, 50 draws at ss_cold (mA) | at least 10 (project) | 19.55 | | 18.94 | ss_cold |
| start-up device current after the dip, 50 draws at ss_cold (% of reference) | at most 1 (project) | 0.0008 | | 0.043 | ss_cold |
| segment A's tail gates across a range change, largest tile (mV) | -0.5 to 0.5 (project) | -0.007 | -0.034 | -0.078 | ss_hot |
| supply power, high range (mW) | at most 100 | 61.3 | 61.3 | | tt |
| supply current with enable low, range pin low (uA) | at most 10 (project) | 0.66 | 0.46 | 0.66 | ff_cold |
| gain 2 us after enable rises from a 10 ms power-down, against the running gain (dB) | at most 1 (project) | 0.13 | 0.11 | 0.15 | ss_hot |
| S11 / S22 0.1 to 3 GHz with enable low (dB) | at most -8 (project) | -17.1 / -8.07 | -26.2 / -13.6 | -18.8 / -10.7 | ss_hot / ff_cold |
| largest cascode Vds after enable falls / rises (V) | at most 1.95 (project) | 1.34 / 1.45 | 1.15 / 1.34 | 1.29 / 1.45 | ss_cold / ff_cold |
| model IIP3 0.5 to 2.5 GHz, high range (dBm) | at least 3 | | 8.77 | 5.30 | ss_cold |
| model against transistors, gain at 1 GHz (dB) | at most 0.5 | | 0.03 | 0.04 | ss_cold |
| noise figure at 1 GHz, stretch (dB) | at most 8 | 7.13 | 6.64 | 7.18 | ss_hot, from .noise |
| gain settling after a range edge, stretch (ns) | at most 20 | 9 | 8 | 11 | ss_cold |

`signoff run signoff/dda_core.toml` ends in SIGNOFF PASS. `signoff run signoff/dda.toml` ends in
SIGNOFF OPEN: every locked row and every project row but one is met at every corner, the
power-down rows included, and all four planted faults are caught, and the open row stands in
`signoff/pending`. Only a last line of SIGNOFF PASS is signed off. These items are open:

- the cell yield row. At ss_cold the mean less three sigma of the worst cell's IIP3 over 30
  draws reads +0.64 dBm against +3 dBm, because the bias reference's threshold mismatch moves all
  four cells of a draw together. Three attempts reach at best +2.56 dBm on the schematic, and a
  reference free of mismatch +3.49 dBm (Records, Cell yield at ss_cold; design review R12);
- the ripple margin. With every gate finger contacted at both ends the drawn gate resistance is
  6.21 ohm a tap, and the re-tuned lines (0.955 nH and 1.4 nH sections) hold the ripple at 1.33 dB
  worst (ff_cold) against the 1.5 dB limit. The 0.2 dB margin that was sought is not reached in
  three recorded attempts, because the gate bars add gate capacitance (Records, Drawn gate
  resistance; R20);
- Magic's resistance extraction (`make rc-record`) joins each finger's source at one point, so
  it reads the tiles 10.7 to 12.9 % above the capacitance-only netlist and the sp bench 1.28 dB
  low across the band, and it cannot check the gate resistance. The drawn resistances move the
  tiles by 0.06 %, the tails sit at most 4.07 mV over the bias's reference against the 10 mV
  rule, and the layout script computes each gate tap's resistance from the drawing and refuses a
  different rgate (Records, Resistance extraction of the core and Drawn gate resistance; R21,
  R33).

The enable pin powers the amplifier down to 0.32 to 0.66 uA with the range pin held low and
0.011 uA or less with it high, keeps both ports matched (S11 at most -18.8 dB and S22 at most
-10.7 dB with enable low), and wakes it to within 1 dB of its running gain 0.16 to 0.29 us after
the rising edge following a 10 ms power-down. The tails ramp down over several hundred
nanoseconds, so no cascode sees more than 1.45 V on either edge. The planted fault
`pd_startup_held` is caught on the wake-up row (extracted, `signoff run signoff/dda.toml`;
Records, Power-down; R31, R32, R35).

The model's IIP3 is taken from a two-tone of the cells on the drain line at two levels, with
third- and fifth-order kernels evaluated at each cell's own tones. It reads within 0.53 dB of the
transistor two-tone of the whole amplifier in every recorded case at -20 dBm per tone, and within
0.28 dB at -10 dBm (`make model-twotone`, extracted, run before the gate bars and the re-tune;
Records, Model against the two-tone; doc/model.md).
The specification's wording takes the cells' terms from DC sweeps. The DC form with each pair's
common-source node, printed beside it, reads up to 0.98 dB high at ff_cold, so the two-tone form
is kept, a deviation recorded in R29. On the present drawing the transistor two-tone reads
+9.00 dBm at tt and 1 GHz and +5.33 dBm at worst (ss_cold, 2.5 GHz), against the model's least
+5.30 dBm there (`make twotone-corners` and `signoff run signoff/dda.toml`, extracted).

The output P1dB is +3.03 dBm at tt and 1 GHz, from -1.06 dBm (ss_cold, 2.5 GHz) to +3.70 dBm
(ff_cold, 2.5 GHz), and the OIP3 of the -20 dBm two-tone is +11.65 to +17.78 dBm. Up to 3 dB past
compression no device sees more than 1.52 V (`make compression`, extracted, run on the lines and
gate before the re-tune and without the power-down circuit; Records, Output compression). A
supply edge faster than 100 ns can ring an unloaded output past the device budget, so the
datasheet rates the supply rise time (Records, Supply edges).

Each tile mirrors diodes of its own, fed as currents from the bias, and returns its current
through a vss pin of its own, and every conductor that carries more than 0.1 mA is sized from the
kit's DC current limits (`make layout` prints the table). 10 mV of supply ripple at 100 MHz gives
sidebands at -61.6 dBc around a -20 dBm tone at 1 GHz, and at 1 MHz -61.9 dBc (`make ripple`,
extracted, before the gate bars; Records, Supply rejection).

The drawn core alone passes its own configuration, `signoff run signoff/dda_core.toml`: zero DRC
errors in Magic and in the KLayout deck, an LVS match of 197 devices and 21 ports, the planted
crossover fault caught, and the cell row on the extracted core. `make antenna` reports no
violation. The project's own rows (common-mode K and |delta| in both ranges, segment A's tail
gate across a range change, the range pin left open and the power-down rows) are met at every
corner. `build/signoff/dda/spec/table.md` holds the whole table after a run and
`build/compare/table.md` the comparison.

![layout of dda_core](doc/dda_core_layout.png)

The core is 1009 um by 103 um: the bias at the west end with the enable block and the range
switch side by side on it, a riser channel, and four gain-cell tiles at the 200 um section pitch,
gate taps on the south edge and drain taps on the north edge. The range and enable pins are on the
west edge, enable 1.36 um south of range. The enable block holds the pin's pull-down and antenna
diode, the two buffers, the turn-off ramp and the loop-stop inverters, and also the range pin's
pull-up and keeper, which en_n switches. The ramp capacitor (35 um by 35 um) sits at its east end
over bare substrate, because the kit's capm rules allow no device edge or wiring edge below met3
under the plate, and the range lane passes round it on met2. Its ramp, loop_off and loop_off_n reach the bias
on three met4 drops. In the bias the eight tail pull-downs and xoff_ref and xoff_kick sit east of
xsink, xoff_pmos and xoff_sense at the west end of the n-well, and xrep_switch at the west end of
the replica row, and a band of met2 lanes under the n-well carries the power-down nets along the
bias. A band of met2 lanes under the tiles brings each tile its segment
currents and its segment B tail gate, and every tile has a vss pin of its own on the south edge,
between its gate taps. One tile is shown below with the band under it, tails at the bottom, then
the main and compensator pairs, the cascodes and the drain taps, with a MIM bypass of vcas (west)
and of vbn_a (east) beside it and segment A's filter resistor under the tail gate tracks.

![one gain-cell tile](doc/dda_cell_tile.png)

## Ports

| pin | direction | description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, at vg; the source must be AC-coupled (1 nF each) |
| outp, outn | output | RF output, 100 ohm differential; supply enters here through off-chip chokes (1 uH, 1 ohm) and the load is AC-coupled (10 nF each) |
| range | input | static CMOS level: high selects the high range, low the low range; a weak pull-up selects the high range when the pin is open (in power-down a weaker keeper alone), and an n+ diode protects its gates in manufacture |
| enable | input | CMOS level: high runs the amplifier, low powers it down; a weak pull-down holds an open pin low, and an n+ diode protects its gates in manufacture |
| vdd | supply | 1.7 to 1.9 V, on a low-impedance on-chip supply (datasheet, Not included) |
| vss | ground | substrate and sources, on a low-impedance on-chip ground (datasheet, Not included) |

## Running

Two commands do everything on a machine with the tools below. Both make a Python venv under
`~/.cache/luglinedrive` first (set `VENV=` to put it elsewhere).

```
make          # every bench at typical through signoff sim, then the result table of each
make test     # sizing tables, the core's layout and extraction, pytest, then signoff run on every configuration
```

`make layout` writes `build/gds/dda_core.gds` from `layout/dda_core.py`. It prints each net's
most loaded conductor and via array with their design current and the tech LEF's DC limit, and
the vss drop between the bias and a tile, and refuses a drawing over either. `make extract`
extracts it and merges its fingers into `build/extracted/dda_core.merged.spice`, the netlist that
both configurations simulate. `make BENCH CORNER=ss_hot` runs one bench (sp, tran, power,
startup, cell, noise, settle, model, bias, trip, gatecap, device) at one corner. `make compare` prints every
row on the schematic and on the extracted core side by side. `make tables`, `make sizing-check`
and `make cell-sizing` rebuild the device tables and the compensator search described in
`doc/sizing.md`. The runs recorded in `doc/records.rst` are `make cell-mismatch` (the 10-sample
cell run at ss_cold and ff_cold), `make crossings` (each block's shortest bench at the
crossings of the specification's ranges), and `make twotone` and `make twotone-corners` (the
transistor two-tone of the whole amplifier at typical, and at every corner at 1.0 and 2.5 GHz).
`make startup-mismatch` runs the start-up testbench with 100 mismatch draws after slow supply
ramps and dips, and `make antenna` runs Magic's antenna check on the flattened core, which signoff
does not run; both are recorded too. `make rc-record RC_CORNERS="tt ss_cold"` extracts the core
with Magic's resistance extraction and prints every tile's current and the vss rise at its tails
from a DC run of `bench/rc_dc.sp` on it and on the capacitance-only netlist (about 15 minutes, so
`make test` leaves it out), and `make ripple` runs the supply-ripple testbench at 1 and 100 MHz
(about 20 minutes); both are recorded too. `make picture` redraws the layout pictures in `doc/` with KLayout's Python, `make plots` the
datasheet's curves and `make diagram` its block diagram, and `make datasheet-table` writes the
datasheet's electrical table from the last `signoff run signoff/dda.toml`. CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that what fails stands in `signoff/pending` |
| ngspice 45 | every simulation, with the sky130A models under `$PDK_ROOT` |
| Magic, netgen, KLayout | extraction, DRC and LVS of the drawn core through signoff, required by CI; Magic alone runs the antenna check of `make antenna`, and KLayout's Python draws the pictures |
| Python 3.11 with venv | the model, measurement scripts, sizing, plots and the layout script (numpy, pytest, gdstk and matplotlib from `requirements.txt`) |
| make, patch | the Makefile, and the planted faults that signoff applies |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: dda_cell, dda_bias, dda_range, dda_enable, dda_ind, dda_gate_line, dda_drain_line, dda_core, dda |
| bench/ | ngspice testbenches, one for each family of rows, the board parts around the amplifier and the crossings configuration |
| layout/ | the gdstk script of the core, the finger merge of its extraction, the extraction configurations (capacitance only, and resistance for the DC record), Magic's antenna check and the picture script |
| sizing/ | gm/ID and fT tables and the compensator search (imports measure/) |
| measure/ | the raw-file reader, the benches' post scripts, the comparison table, the datasheet's plots and table (imports nothing of the project) |
| model/ | the amplifier model and its command bench (imports measure/) |
| signoff/ | the configurations of the amplifier and of the drawn core, the locked limits copies and the pending list |
| tests/ | pytest cases, own inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, model, design review, sizing, records, design notes, the datasheet's plots and the layout pictures |
