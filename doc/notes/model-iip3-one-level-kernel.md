# Model IIP3 kernel taken at one level read high at ff_cold

The model's third-order kernel came from a two-tone of the cells at one level, the largest tone
that any cell sees on the lines, with the gates driven by ideal sources about vg and the drain
taps held at vdd. Each cell's IM3 was then scaled by the cube of its own tones. Against the
transistor two-tone of the whole amplifier on the extracted core it read 0.86 to 1.37 dB high at
ff_cold. The design review's runs put it 0.94 to 0.96 dB high at ff_hot_lowres and 5.4 dB high at
typical with -10 dBm per tone, because the level was fixed in the bench.

Cause: the compensator cancels most of the third-order term, so the fifth order carries a large
share of the IM3 at -20 dBm (the transistors' IM3 rises at 2.5 to 3.4 dB/dB between -30 and
-20 dBm). A kernel taken at one level and scaled as a cubic is right at that level only. The held
drain taps also left out the drain line's swing at the cascodes, which a trial with 25 ohm from
each tap to vdd put at about 0.3 dB at ff_cold.

Fix: the cells' two-tone (`bench/model_tones.sp`) now drives each cell with its own tones from
the model's gate line, at the bench's tone level and 6 dB under it, with the drain taps on the
drain line, its tap wires, the board's output and 50 ohm loads. The model fits a third- and a
fifth-order kernel from the two levels, and the compression of each cell's fundamental, and
takes the Norton currents by removing the cell's drain admittance working on the tap's voltage.
The tone level is the bench parameter `tone_dbm`, and the DC ramp was widened to -0.5 to 0.5 V
for the swing of -10 dBm per tone. The model is now within 0.08 dB at ff_cold, 0.26 dB at
ff_hot_lowres and 0.53 dB at the other locked corners at -20 dBm, and 0.18 to 0.28 dB high at
-10 dBm (`make model-twotone`, extracted; Records, Model against the two-tone). Before the
fundamental's compression was added, the same case read 0.60 to 0.67 dB high, because the
transistors' tone gain at 1 GHz falls by 0.66 dB from -20 to -10 dBm per tone (`tt_-20` and
`tt_-10` of the two-tone) while the model's fundamental stayed linear.
