# Current into the drive rail

## Seen
The chain bench's first figure of the drive rail's current took the largest current back into the regulator through its 10 Ohm and 1 nF. At typical it read -10.1 uA: the drivers' edges and the idle comparator's input dip return charge into the rail for about a nanosecond.

## Fix
The regulator's loop does not follow a nanosecond, and the rail's decoupling takes that charge. The row vdrv_source_only now reads the regulator's current averaged over each of the eight measured pixels and takes the smallest, which must not be negative. The power-up bench still records the largest returned current at any instant (about 7 to 10 uA during the ramps).
