# Minimum metal areas

## Seen
The first full core failed DRC on M1.d (30 shapes), M2.d (97) and M3.d (90).

## Cause
The inner pads of via stacks were 0.3 x 0.3 um, under the 0.144 um2 that M2.d and M3.d ask. The level shifter's 0.3 um wide PMOS have source and drain metal1 of 0.3 x 0.21 um and metal2 strips of 0.06 um2, and the 0.13 um devices have a bottom gate bar of 0.51 x 0.16 um, all under their minimum areas. A track with a single pin (vcl) was only a pad.

## Fix
Stacks grow their inner pads to 0.4 x 0.4 um. The script widens the strips of devices under 0.5 um towards the gate, lengthens their drain pads, and widens the bottom gate bar of the 0.13 um devices. Every track is at least 0.6 um long.
