# Cell yield set by the reference device

The project row cell_yield, the mean less three sigma of the worst cell's IIP3 over 30 mismatch
draws at ss_cold, reads -0.74 dBm against at least +3 dBm (mean 7.28 dBm, sigma 2.67 dB,
schematic). The previous design, with one vbn_a for every tile, misses it as well (+0.43 dBm on
the same draw numbers, -2.60 and -1.80 dBm on 100 draws of seeds 2 and 3).

Cause: the four cells of a draw move together. The constant-gm loop sets every tail current from
the threshold difference of xref (one 5 um finger at L = 0.15 um, 0.75 um2) and xdeg across about
0.13 V on xrdeg, so a few millivolts of mismatch in xref move every cell's current by several
percent, and at ss_cold the compensator's null moves with the current. With the mismatch of xref
alone scaled away, the same 30 draws give +2.52 dBm, and with the six devices of the loop's core
free of mismatch +3.49 dBm. The compensator pairs, the compensator tails, the main tails and the
cascodes each move the figure by less than 0.15 dB, and at 4 times their area by 0.04 dB.

Fix: none made. Raising the matching area of the compensator and the tails buys nothing. The
loop's core needs about 64 times its matching area (+3.10 dBm on the 30 draws with its mismatch
scaled as for that area), which at L = 0.15 um means xref at about 320 um and xdeg at about
2.5 mm with 64 times the reference current, far beyond the bias budget. The practical levers are
a reference whose threshold mismatch is divided by a larger drop, or a cell whose null moves less
with its current at ss_cold, and either one changes the corner behaviour that the compensator
search was made for.

Figures from Records, Cell yield at ss_cold (schematic runs of the cell bench, and scratch runs on
copies of the row's decks with the mismatch of chosen devices scaled through `mult`).
