# Reference capacitor ratio and the centring of the search

## Seen
CREF = 1.004 x CIN alone moved the trip by 0.01 mV, where the half-step centring needs +1.2 mV (0.4 % of the 0.3 V step).

## Cause
The ratio only acts through the capacitance from the input nodes to fixed potentials. The common source of the input pair follows the common-mode move of its gates, so that capacitance is only about 2 % of CIN, and both inputs follow their coupling capacitors almost one to one.

## Fix
CTRIM (cap_cmim 3.1 x 3.1 um, 15 fF) from xp to vssa weakens the input side by 0.4 %. It moved the trip by +1.24 mV at typical without mismatch, and by +1.25 mV on each of three mismatch seeds.

These figures come from hand runs of the comparator bench on the comp schematic, before its strobe was gated with NOT test.
