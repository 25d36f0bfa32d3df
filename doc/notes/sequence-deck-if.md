# A .if block in a deck stopped the kit's models

The sequence bench first chose its supply, enable and range sources with `.if` on the sequence
parameter. Every run stopped with undefined parameters of the kit's MIM model (crdlm3 and
others).

Cause: ngspice evaluates `.if` while it reads the netlist, and the block disturbed the reading of
the model library that signoff places ahead of the deck.

Fix: each source is one PWL whose levels are products of 0/1 parameters taken from the sequence
number, so the deck has no conditional block.

Seen in `signoff sim signoff/dda.toml pdsequence --corner tt --schematic`.
