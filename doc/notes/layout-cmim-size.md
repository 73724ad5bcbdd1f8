# cap_cmim units over 30 um

## Seen
Asked for a cap_cmim of 30.2 x 30.2 um, Magic's generator printed "Capacitor width must be <= 30.0" and "Capacitor length must be <= 30.0" and drew a 30 x 30 um unit. The clamp capacitor's four units are 30.2 um, and 30.0 um would differ from the schematic by 1.3% in area, beyond LVS's 1%.

## Cause
The generator's defaults set wmax and lmax to 30 um. The kit's DRC deck has no such limit for a unit of this size.

## Fix
The script passes `wmax 31 lmax 31` with the clamp units, so they are drawn at 30.2 um. LVS then matches them at the schematic's size.
