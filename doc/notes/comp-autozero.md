# Auto-zero settling and the corner shift of the trip

## Seen
With 4 um input resets and 8 um reference switches, 0.42 mV of differential error was left on the input nodes at the end of auto-zero at the slow corner (ss, 3.0 V, 85 C).

## Cause
At the start of auto-zero rnode swings back from 1.10 to 1.40 V, and the charge of CREF flows through the reset of xn, which did not settle within the 50 ns window. The preamplifier outputs also recover from saturation during the window and couple current into the held inputs through the gate-drain capacitance of the pair.

## Fix
The resets MRP and MRN are 16 um wide and the reference switches MSH and MSL 24 um. MEQ shorted the preamplifier outputs during auto-zero. The residual error at slow was below 1 uV. MEQ was later removed, when the offset storage in front of the latch came in (see the note on the comparator offset spread).

## Remaining
The mean trip still moves with the corner (0.75 mV at fast, 1.65 mV at typical, 1.55 mV at slow_cold, 2.05 mV at slow). Most of this comes from the turn-off of the resets. Their gate edges dip ref_hi by up to 30 mV through the 200 ohm of the bench source, and rnode follows ref_hi through MSH while inp does not. Slower reset edges (a long pull-down in AZI with a slower delay chain) made the fast corner worse, -2.7 mV against -0.66 mV with fast edges, and half-size dummy switches on xp and xn changed it by less than 0.1 mV, so the cell keeps the fast edges.

These figures come from hand runs of the comparator bench on the comp schematic, before its strobe was gated with NOT test.
