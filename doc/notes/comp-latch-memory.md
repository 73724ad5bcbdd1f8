# Comparator decision memory

## Seen
With the output latch driven straight from the StrongARM outputs, a fixed input step close to the trip gave alternating decisions (1 0 1 0 ...) in successive frames, and the offset staircase showed several flips.

## Cause
The StrongARM outputs sa and sb rise together to about 1.2 V before they split, and in that phase they already load the latch gates, whose input capacitance depends on the stored state. The previous decision therefore acted as an input offset of more than 0.1 mV.

## Fix
Each StrongARM output drives two inverters in series (BA and CA, BB and CB) before the NOR output latch, so sa and sb see the same load in every strobe. A fixed step now gives the same decision in eight frames running, and every staircase run since has a single flip.

These figures come from hand runs of the comparator bench on the comp schematic, before its strobe was gated with NOT test.
