# Model IIP3 from the DC transfer read high

The first model took each cell's IM3 from its fifth-order DC transfer alone. Against transistor
two-tones of the whole amplifier on the extracted core it read 0.45 to 13.4 dB high, +2.2 dB at
tt and +7.1 to +13.4 dB at ss_hot, where the compensator's DC null is deepest.

Cause: the cells' own IIP3 falls with frequency. With ideal gate drive and the drains held, the
cells give +11.90 dBm at 10 MHz and +9.44 dBm at 1 GHz at tt, and +15.48 dBm against +9.93 dBm at
ss_hot (`celltone` bench, extracted). The fit was not at fault: it matches a two-tone through the
sampled DC transfer within 0.01 dB (`model.fit_error_hi_db` at tt).

Fix: the model bench runs a two-tone of the cells at 0.5, 1.0, 1.5, 2.0 and 2.5 GHz
(`bench/model_tones.sp`) and takes each cell's third-order kernel from it, interpolated between
the runs. The model then agrees with the whole amplifier within 0.3 dB at tt, ss_hot and ss_cold,
and reads 0.9 to 1.4 dB high at ff_cold (Records, Two-tone of the whole amplifier). The DC form is
still printed as `model.iip3_dc_*`.

The kernel was later taken at two levels with the drain taps on the drain line (note
model-iip3-one-level-kernel), and a DC form with the pairs' common-source nodes was tried (note
model-dc-common-source).
