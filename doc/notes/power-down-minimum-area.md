# Minimum-area errors on the power-down drops and the keeper

With the power-down circuit first drawn, `signoff run signoff/dda_core.toml --only drc` failed on
two rules in both decks: met3.6 (least met3 area 0.24 um2) at the six via stacks of the met4
drops that carry ramp, loop_off and loop_off_n from the enable block into the bias, and met1.6
(least met1 area 0.083 um2) at the two inner columns of the range pin's keeper.

Cause: each drop's met3 was only the 0.5 um riser width over the 0.4 um lane, 0.20 um2. The
keeper's inner nodes keep1 and keep2 are local nets without a track, and on a 0.42 um finger the
strap over one mcon is 0.26 um by 0.29 um, 0.075 um2. Neither shape carries current.

Fix: the met3 of every drop reaches 0.1 um beyond its lane on both sides (0.30 um2), and the
strap of a local net is stretched along the finger to the least met1 area where it would fall
short. The same run then reported zero errors in Magic and in the KLayout deck.

Figures from `signoff run signoff/dda_core.toml --only drc` before and after the change.
