# luglinedrive

luglinedrive is a fully differential CMOS distributed driver amplifier for the transmit path of a
wideband software-defined radio, built as hard IP on SKY130 (sky130A). Four gain cells sit between
a gate and a drain artificial line of 50 ohm a side and give about 8 dB of flat gain from 0.1 to
3 GHz between 100 ohm differential terminations. Each cell is a cascoded main pair with a
cross-coupled compensator pair on the same gates, biased at lower gate drive, which cancels most of
the main pair's third-order transconductance (*Distributed CMOS Bidirectional Amplifiers:
Broadbanding and Linearization Techniques*, section 5.3). Every cell is built as two equal
segments, and the static range pin turns off segment B of all cells, which drops the gain by 6 dB
at unchanged current density.

```
            inp/inn (AC-coupled off chip, DC = vg)
               |
  gate line:  [L/2]--o--[L]--o--[L]--o--[L]--o--[L/2]--[2 x 50 ohm]--vg (20 pF to vss)
                     |       |       |       |
                  cell1   cell2   cell3   cell4      each: segment A + segment B
                     |       |       |       |
  drain line: [2 x 50 ohm]--[L/2]--o--[L]--o--[L]--o--[L]--o--[L/2]-- outp/outn
              (centre tap, 20 pF to vss)                  (off-chip bias tees to vdd)

  dda_bias (constant gm, start-up) --> vbn_a, ib_b, vg, vcas
  range pin --> dda_range --> vbn_b          drawn core dda_core = 4 cells + range switch + bias
```

## Results

Every figure below comes from `signoff run signoff/dda.toml` on the schematic of `dda_core`
(transistors, with estimated wire loads and gate resistance; nothing is extracted yet). Worst is
over the locked corners tt, ss_hot, ss_cold and ff_cold, and over 10 mismatch samples at tt for the
cell row. The last run ends in SIGNOFF OPEN: the two rows of the model stand in `signoff/pending`,
because the model is not built yet.

| row | limit | typical | worst | at | source |
|---|---|---|---|---|---|
| transient gain of a 1 GHz tone, high range (dB) | at least 5 | 8.07 | 7.51 | ff_cold | schematic |
| least gain 0.1 to 3 GHz, high range (dB) | at least 5 | 7.98 | 6.86 | ss_cold | schematic |
| gain ripple 0.1 to 3 GHz, high range (dB) | at most 1.5 | 0.09 | 1.33 | ff_cold | schematic |
| range step at 1 GHz (dB) | 5 to 7 | 5.89 | 5.86 | ff_cold | schematic |
| S11 0.1 to 3 GHz, high / low range (dB) | at most -8 | -24.6 / -20.4 | -18.1 / -15.9 | ss_hot / ff_cold | schematic |
| Rollett K 10 MHz to 10 GHz, high / low range | above 1 | 143 / 434 | 126 / 373 | ff_cold | schematic |
| \|delta\| 10 MHz to 10 GHz, high / low range | below 1 | 0.058 / 0.058 | 0.073 / 0.073 | ss_hot | schematic |
| cell IIP3 at -20 dBm per tone, 10 mismatch samples (dBm) | at least 3 | | 8.96 | tt | schematic |
| current into the amplifier's pins 200 us after a supply ramp (mA) | at least 10 | | 22.2 | ss_cold, 10 us | schematic |
| start-up device current after the ramp (% of reference) | at most 1 | | 1.5e-6 | ss_hot, 100 ns | schematic |
| supply power, high range (mW) | at most 100 | 61.0 | | tt | schematic |
| model IIP3, high range (dBm) | at least 3 | | not measured | | model not built |
| model against transistors, gain at 1 GHz (dB) | at most 0.5 | | not measured | | model not built |
| noise figure at 1 GHz, stretch (dB) | at most 8 | | 7.16 | ss_hot | schematic, from .noise |
| gain settling after a range edge, stretch (ns) | at most 20 | | 9 | ss_cold | schematic |

The project's own rows beside these (common-mode K and |delta| in both ranges, and segment A's
tail current across a range change) are met at every corner; `build/signoff/dda/spec/table.md`
holds the whole table after a run.

## Ports

| pin | direction | description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, at vg; the source must be AC-coupled (1 nF each) |
| outp, outn | output | RF output, 100 ohm differential; supply enters here through off-chip chokes (1 uH, 1 ohm) and the load is AC-coupled (10 nF each) |
| range | input | static CMOS level: high selects the high range, low the low range; must not float |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | substrate and sources |

## Running

Two commands do everything on a machine with the tools below. Both make a Python venv under
`~/.cache/luglinedrive` first (set `VENV=` to put it elsewhere).

```
make          # every bench at typical through signoff sim, then the result table of each
make test     # sizing tables and their device check, pytest, then signoff run on every configuration
```

`make BENCH CORNER=ss_hot` runs one bench (sp, tran, power, startup, cell, noise, settle, bias,
gatecap, device) at one corner. `make tables`, `make sizing-check` and `make cell-sizing` rebuild
the device tables and the compensator search described in `doc/sizing.md`, and
`make cell-mismatch` repeats the 10-sample cell run at ss_cold and ff_cold recorded in
`doc/records.rst`. CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that what fails stands in `signoff/pending` |
| ngspice 45 | every simulation, with the sky130A models under `$PDK_ROOT` |
| Magic, netgen | layout checks of the drawn core (not drawn yet), required by CI |
| Python 3.11 with venv | measurement scripts and sizing (numpy, pytest from `requirements.txt`) |
| make, patch | the Makefile, and the planted faults that signoff applies |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: dda_cell, dda_bias, dda_range, dda_ind, dda_gate_line, dda_drain_line, dda_core, dda |
| bench/ | ngspice testbenches, one for each family of rows, and the board parts around the amplifier |
| model/ | sizing tables, measurement scripts used as the benches' post scripts |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest cases, own inputs in cases/, planted faults in faults/ |
| doc/ | design review, sizing, records and design notes |
