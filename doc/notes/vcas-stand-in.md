# Compensator chosen against the wrong vcas

The compensator was first searched with a vcas stand-in of vdd - 0.225 V, but the bias makes a
vcas that barely follows the supply, so the chosen null did not hold with the real bias.

Fix: the stand-in is 1.475 V at every corner, and the search was repeated: main pair 75 to 70 um,
main tail 64 to 66 fingers, compensator 60 um and 9 tail fingers to 50 um and 8.

Figures from `make cell-sizing` (bias stand-ins around the schematic cell).
