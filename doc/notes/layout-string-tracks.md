# Links inside a trim group shorted on one track

## Seen
The first LVS of the whole core matched every net but reported bit 3, bit 4 and the fixed part of the string as 4 units (rppd L = 15.6 um) where the schematic has 8, 16 and 30.

## Cause
The units of a group are joined alternately at their top and bottom ends. Each group's bottom links shared one channel track, and the script drew every track as one wire from its first to its last pin, so all bottom links of a group were joined together.

## Fix
A group's links are drawn as separate pieces of its track, each between its own two units. Only nets that are one node (the taps, the gates and the other signals) are drawn from the first to the last pin.
