# The open-pin bench first passed without its pull-up

The power bench releases its range driver through a switch for the first 150 ns, so that the
operating point shows the pin as the amplifier leaves it. In its first form the released driver
sat at vdd, and with the pull-up removed from dda_range the supply current with the pin open
still equalled the high range's (0 % apart), so the row could not tell a floating pin from a
pulled-up one.

Cause: the open switch (1e13 ohm) was the only DC path of the bare pin, so it carried the
driver's level onto the gate of the range buffer.

Fix: the released driver sits low. With the pull-up the pin reads vdd and the open-pin current
equals the high range's. Without it the pin reads 0 V and the current falls by 48 %.

Figures from `signoff sim signoff/dda.toml power --corner tt` on the schematic, with and without
xpullup.
