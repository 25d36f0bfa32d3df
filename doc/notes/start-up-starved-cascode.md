# Start-up misses a starved-cascode state at ss_cold

With mismatch at ss_cold and a 1 ms supply ramp, some samples of the extracted core come up with
the beta multiplier nearly off, and the amplifier then draws a few microamperes. In the sample
that was traced, the start-up device never carried more than about 5 nA. The start-up has since
been changed to sense the loop's current (see Fix below).

| run (startup bench, extracted core, ss_cold) | samples | below 10 mA | supply current of those | others |
|---|---|---|---|---|
| `--samples 30 --at tramp=100n,10u,1m` | 30 at each ramp | none | | 18.8 to 28.2 mA |
| `--samples 100 --seed 2 --at tramp=1m` | 100 | 20005, 20009, 20016, 20020, 20064, 20093 | 1.7 to 5.4 uA | 16.3 to 27.0 mA |
| `--samples 100 --seed 3 --at tramp=1m` | 100 | 30011, 30013, 30028, 30062, 30087 | 2.4 to 8.4 uA | 18.4 to 28.5 mA |

Each run is `signoff sim signoff/dda.toml startup --corner ss_cold` with the options shown. With
`--samples 100 --seed 2 --at tramp=1m`, every sample starts at ss_hot (25.8 to 36.0 mA) and at
ff_cold (28.6 to 42.6 mA). The locked startup and startup_release rows have no mismatch samples,
so sign-off does not run these cases. The release figure of a dead sample is below 0.0003 %,
because the start-up and the reference currents are both near zero, so only the startup row can
show the state.

The same state is also an operating point. The cell bench starts its transient from `.op` and
carries whatever the operating point gives. With the default seed the cell bench has no dead
sample in 30 at ss_cold (g_m 20.1 to 24.6 mS) or at ss_hot (21.4 to 24.3 mS). With the
compensator tails drawn at 10 fingers and the core re-extracted, which changes the order of the
devices and so every sample's draw, samples 7 and 21 at ss_cold read 0.77 and 0.21 mS. On the
design with `--samples 100 --seed 2`, samples 20010 and 20024 read 0.057 and 0.19 mS, and their
IIP3 of -3.6 and -3.8 dBm fails the cell_balance row. In the cell bench's circuit, the five draws
of seeds 2 and 3 (200 in all) whose operating point is dead are exactly the five that stay dead
after a 1 ms supply ramp, so the operating point finds a state that a slow ramp also reaches.

## Cause

The start-up senses ref_gate. That node is the drain of xref_cas, and the gate of xref_cas
(casc_gate) is made from the loop's own current through xpcasc, xcasc_diode and xrcasc. While the
loop carries almost nothing, casc_gate sits near one subthreshold V_GS, the cascodes starve xref
and xdeg, and the subthreshold current of xpref lifts ref_gate past the trip point of the sense.
The sense falls before xstart has turned on, and the loop stays in the low state.

The node values below come from plain ngspice transients of the cell bench's circuit on the
extracted core at ss_cold, which are not among the project's benches. The dead sample is seed 20010
with its supply ramped in 1 ms. The running column covers the 195 samples of seeds 2 and 3 whose
operating point carries the loop current, read from the operating point and after 200 us.

| quantity | dead sample | running samples |
|---|---|---|
| sense below 0.3 V | at 0.59 ms, with vdd near 1.0 V, ref_gate 0.66 V and casc_gate 0.48 V | |
| peak of start_source | 20 uV (about 5 nA of start-up current) | |
| ref_gate | 0.73 V | 0.85 to 0.91 V |
| casc_gate | 0.54 V | 1.12 to 1.33 V |
| drop on xrmatch | 0.18 mV | 68 to 110 mV |
| xref current | 0.16 uA | |

With 100 ns and 10 us ramps, every one of the same 200 draws (seeds 2 and 3) started in that
circuit, so a fast supply edge hides the state.

## Fix

The start-up now senses the loop's current. xcopy, one unit of the pmos mirror drawn in the
mirror array, carries iref / 4 into sense against the 2 to 5 uA of a long nfet (xsink), so sense
is near vss while the loop is dead, whatever the cascodes do, and near vdd once it runs. An
inverter (xpull, xinv) turns sense into kick, which drives xstart as before, and xlift, a weak
pfet on sense, holds casc_gate up while the loop is dead. The start-up lets go at 7 to 21 uA of
iref, 4 to 20 times below the running iref at the locked corners and the crossings (`make trip`,
schematic of the bias).

The rows startup_ramp_mismatch and startup_dip_mismatch run 50 draws at ss_cold after a 1 ms
ramp and after a dip to 1.0 V for 1 us in every `signoff run`, and `make startup-mismatch`
records 100 draws of seeds 2 and 3 for slow ramps and dips (Records, Start-up under mismatch).

The operating point no longer finds the dead state either. The cell bench with `--samples 100
--seed 2` at ss_cold, which starts from `.op`, has every sample running (g_m at least 19.8 mS,
extracted).
