# Bypass NMOS on the substrate

## Seen
The drawn core needs no isolated well if the bypass NMOS sit on the substrate, so their bodies were moved from the isolated p-well to vssa. At code 16 the chain then met the row: 0.12 mV of reset shift at slow and 0.16 mV at typical, on the extracted core. A hand calculation of the changed plan predicted about 0.4 mV at slow_cold near the calibrated code. The chain deck at code 25, the code slow calibrates to, was then run through `signoff sim` at slow and slow_cold on the extracted core. Its deck was the committed chain deck with only the code changed.

| bypass NMOS | slow | slow_cold |
|---|---|---|
| first size (bit 0: 64 um, halving per bit) | 0.59 mV | 0.66 mV |
| three times wider | 1.00 mV | 0.89 mV |
| half size | 0.51 mV | 0.60 mV |

Each is the 0.6 V pixel's shift for a 50 mV reset change, input-referred, against the specification's 0.5 mV.

## Cause
This is the failure that the first cut's note on level-dependent bypass switches describes, met again. Without its own well, the NMOS sees body effect, and its channel and junction charge change with the string's level. The wider switch made the shift worse, so the charge weighs more than the resistance. The dark pixel's shift stayed under 0.1 mV, so the error follows the signal swing.

## Fix
None yet. The half size is kept, because it was the best of the three. The chain and linearity benches now run at code 25, so the row shows the miss, and signoff/pending carries it. The fix that worked on the schematic before is the isolated p-well with the body on the follower side. On the schematic it gave 0.42 mV at code 31. Magic does not extract the isolbox, so that fix also needs the core's own extracted netlist under the cell's extracted key, which must hold at least half of Magic's capacitance.
