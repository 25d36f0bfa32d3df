# Start-up sense tripped near the running level at ff_cold

The first start-up sense (1 um by 0.5 um against a 0.42 um by 4 um pull-up) switched within 70 mV
of the running reference gate at ff_cold, so a small disturbance could have turned the start-up
device back on.

Fix: the sense device is 4 um by 0.5 um and the pull-up is 8 um long, which puts the trip point at
least 0.18 V below the running level at every corner.

Figures from plain ngspice sweeps of the start-up sense at the locked corners, schematic.
