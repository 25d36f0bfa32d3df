# Trapezoidal ringing read as power-down leakage

The first powerdown runs read 8.6 uA of supply current at tt with enable low, against 1.9 nA from
an operating point with enable held low.

Cause: the 10 ms slot is stepped at 1 us, and the trapezoidal rule does not damp the current of
a capacitive node that jumped at the edge. The enable buffer's output en sat at -14 mV with a
steady 16 uA through its nfet, and the supply current carried it. At 10 ns steps the same reading
fell to 1.4 uA, so it was the integration and not the circuit.

Fix: the powerdown and pdsequence benches set `method=gear`. The off current at tt then reads
2 nA, in line with the operating point, and the wake-up gain moved by 0.1 dB, which the wake-up
row does not see because it compares against a running gain taken in the same deck.

Figures from `signoff sim signoff/dda.toml powerdown --corner tt --schematic --at off_ms=0.1`,
with and without the option.

A second reading fault of the same bench: on the extracted core at tt the envelope jumped by 29 dB
for four windows 7.36 us after the rising edge, so the post script put the wake-up at 7.4 us. Where
ngspice cuts its step it leaves a run of points femtoseconds apart, and the six-point
interpolation of the envelope blows up on them. The post script now keeps one point in each 5 ps,
and the same records read wake-up times of 0.16 to 0.29 us (`signoff run signoff/dda.toml`,
extracted).
