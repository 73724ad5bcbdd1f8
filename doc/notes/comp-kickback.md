# Kickback seen through unequal input sources

## Seen
At the trip the preamplifier inputs were 0.2 to 0.9 mV apart (slow to fast corner), although the latch alone, driven from stiff sources, trips at balance.

## Cause
At the strobe the latch kicks the preamplifier outputs, and the gate-drain capacitance of the input pair carries that kick to both input nodes as a common-mode step. CIN sees the 2 pF load on inp, while CREF saw only the 20 fF wire load on rnode, so the same kick gave different voltages on xp and xn during the decision.

## Fix
CRB (2 pF cap_cmim) from rnode to vssa makes both sides alike. The trip at typical moved from +0.67 mV to +0.04 mV with it, on an otherwise unchanged netlist.

These figures come from hand runs of the comparator bench on the comp schematic, before its strobe was gated with NOT test.
