# Gate contacts of the MOS generator

## Seen
A trim switch pair drawn with the generator's gate contact on top only (`botc 0`) and its gate via (`viagate 100`) failed DRC on pSD.i, pSD.i1, pSD.j and pSD.j1 at the bottom ends of the gates, and on M2.b between the tops of the source and drain strips and the gate's metal2 bar.

## Cause
Without the bottom contact the generator keeps the guard ring where it would be with it, so the ring's implant comes too close to the gate ends. With `viagate` the gate bar gets metal2 that ends 0.15 um from the metal2 of the strips, under the 0.21 um of M2.b.

## Fix
Every MOS has gate contacts at both ends (`topc 1 botc 1`), no gate via (`viagate 0`), and a guard ring with no contacts along its top side and metal only over its contacts (`gtc 0 full_metal 0`). The gate leaves on metal1 through the open top of the ring and steps up to metal4 above it. The ring is reached from below, where its bottom contacts keep their metal1.
