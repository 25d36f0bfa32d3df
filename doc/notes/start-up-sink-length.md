# Start-up sink in a broken model bin

The first pull-down of the start-up's sense node was an nfet of 0.42 um by 20 um with its gate on
vdd, chosen for about 2 uA. The bias at ss_cold then failed its operating point, and its
transient stopped at the first time point with "timestep too small".

Cause: at that size the kit's nfet_01v8 falls in a bin whose Pclm is negative at the ss corner.
With ngbehavior=hsa and ng_nomodcheck, as signoff sets them, the model check that names it is
silent; a plain ngspice run without them prints "Pclm = -0.0043 is not positive" for the device.

Fix: the sink is 15 um long, which lies in a bin that runs at every corner. It sinks 1.9 to 5.1 uA
at 0.6 V over the four locked corners, so the trip of the sense stays between 7 and 21 uA of
reference current (trip bench).

The sink currents come from a scratch deck of the device alone, run through `signoff sim` at the
locked corners and not kept. The trip figures come from `make trip` at the same corners (schematic
of the bias).
