# DC form with the common-source nodes read high at ff_cold

A DC sweep holds each pair's common-source node at its DC impedance for the pair's even-order
current, and that current mixes back into the differential output. At RF the node sees its
impedance at the tone spacing and at twice the tone, where its capacitance lowers it. The model
bench corrects each cell's third-order DC term for this from the node's DC curvature on the
ramp and its impedance from an AC current injection (`bench/model_source.sp`). At ss_hot the
correction takes the DC form's error from +8.1 to +16.3 dB down to +0.10 to +0.45 dB, but the
corrected form reads 0.87 to 0.98 dB high at ff_cold and 0.65 to 1.25 dB low at typical with
-10 dBm per tone (`make model-twotone`, extracted; Records, Model against the two-tone).

Cause: not isolated. The ff_cold error has the size of the one that the earlier two-tone kernel
had with its drain taps held at vdd (0.86 to 1.37 dB), and the DC sweeps hold the drains at vdd
too. The fifth-order term is not corrected. At -10 dBm the fifth-order polynomial itself misses a
two-tone through the sampled DC transfer by 0.47 dB.

Fix: none in the DC form. The model keeps the cells' two-tone for its IIP3 and prints the
corrected DC form as `model.iip3_source_*` beside the plain DC form (Design review, R29).
