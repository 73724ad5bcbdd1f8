# rppd units without EXTBlock

## Seen
The first extraction of a row of rppd units drawn by Magic's generator found no resistor at all: `signoff extract` reported that the resistor had no EXTBlock (111/0) and so was no device, and both ends of the string were open.

## Cause
Magic's GDS output for the kit has a rule for EXTBlock, but it writes nothing on 111/0 for rppd. The kit's LVS recognises rppd only under that layer, and rule Rppd.d asks it to enclose the poly by 0.18 um.

## Fix
The layout target runs `layout/extblock.py` on Magic's GDS. It adds EXTBlock over every pSD shape that touches a resistor body (128/0), which is the same outline that the kit's own rppd cell uses. An empty result stops the build.
