# Two-tone record carried a decaying offset

The first two-tone bench started both tones in sine phase. The pair's first half cycles charged
the 1 nF input and 10 nF output DC blocks and the output chokes unevenly, and the output carried an
offset of about 0.38 mV that decayed with a time constant of about 34 ns, longer than the 30 ns
record. The IIP3 then moved by about 0.03 dB between windows a few ns apart.

Cause: a tone that starts at its zero crossing in sine phase has a net area over its first half
cycle, and two such tones together leave a net charge on the blocks.

Fix: the tones start in opposite cosine phase, so the pair rises from zero as its own beat
envelope and leaves no charge behind. The bench prints `iip3_spread_db`, the IIP3 over windows
ending 1 to 10 ns before the end of the record, which is at most 0.005 dB in every run of
`make twotone-corners` (extracted).

The sine-phase figures come from a trial deck of the two-tone bench at tt that was not kept.
