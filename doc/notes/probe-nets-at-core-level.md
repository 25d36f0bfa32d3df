# Start-up probes did not reach the extracted bias

The start-up bench read the start-up current from v(xdut.xcore.xbias.start_source) and the drop
between xbias.ref_top and xbias.ref_drain. On the extracted core every run stopped with an
invalid expression, so neither startup nor startup_release had a figure.

Cause: the extracted core is flat, and signoff renames a probe's inner path (xbias.start_source
becomes xbias_start_source) only where the deck instantiates the listed cell itself. The benches
reach dda_core through the top level dda (xdut.xcore), where the name is left as written.

Fix: start_source, ref_top and ref_drain are ports of dda_bias and nets of dda_core, labelled in
the core's top cell where the bias draws them. The bench reads v(xdut.xcore.start_source), which
names the same net in the schematic and in the extracted core. Segment A's tail is read the same
way, from v(xdut.xcore.vbn_a).

Seen in `signoff run signoff/dda.toml` on the extracted core.
