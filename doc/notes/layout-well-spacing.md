# Level shifter PMOS wells

## Seen
DRC found NW.b (0.62 um between wells of the same net) ten times, twice in each level shifter.

## Cause
The three vdda PMOS of a level shifter (the cross-coupled pair and the out inverter's PMOS) sit side by side with 1.6 um between guard rings, so their generated wells are about 0.2 um apart.

## Fix
One nwell rectangle covers the three devices, so their wells merge into one.
