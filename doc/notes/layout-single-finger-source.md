# Source bus of single-finger switches

## Seen
LVS split the string taps t1 to t5 into pieces, with one source of the single-finger trim NMOS (bits 3 and 4) on a net of its own.

## Cause
The source bus ran to the last odd strip, counted as the strip before the last. That holds for an even number of fingers, but with one finger the source is the last strip, so the bus missed it.

## Fix
The bus runs to strip nf for an odd number of fingers and to nf - 1 for an even one.
