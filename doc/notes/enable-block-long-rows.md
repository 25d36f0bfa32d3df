# Long-channel rows of the enable block ran under the ramp capacitor

The first drawing of the enable block placed every row as a spanning row with its own tap strip
and dummy room. `make layout` refused it, because the pmos band ran to x = 117.3 um against the
104.8 um that the ramp capacitor leaves free west of it.

Cause: a spanning row keeps room for one dummy finger beyond each end of its diffusion and extends
its tap strip 1.2 um further, whether or not the dummies are drawn. At l = 8 um that room is
8.3 um a side, so the ramp charger took 35.2 um and the keeper's three series fingers 51.8 um of
strip for 8.5 um and 25.1 um of diffusion.

Fix: rows of long channels (the enable pull-down, the ramp charger, the range pull-up and the
keeper) are drawn without tap strip or dummies, as xpull and xlift are in the bias. The n-well is
tied by the block's n-tap ring, and the substrate under the nmos pull-down by the block's ring and
the joined strips of the other nmos rows. The pmos band now ends at x = 61.2 um.

Figures from `make layout` (the row extents printed by the layout script while it was changed).
