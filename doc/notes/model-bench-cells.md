# Model bench and the bias start-up cell

## Seen
In the CI run of commit 2af0657 the row model_gain gave no value at any corner: ngspice stopped on the model bench's chain deck with "unknown subckt: xdut.xbiasstart". Every other row of the channel was met.

## Cause
The channel's top level places the new bias start-up cell, biasstart, and the decks that include the channel's cell list found it, but the model bench is a command bench whose cell list in signoff/urbcds.toml names its cells one by one, and biasstart was not added there.

## Fix
The model bench's cell list names biasstart (commit fb81cc3). CI on that commit met model_gain at 0.020 to 0.068 %, with every other figure as in the run before.
