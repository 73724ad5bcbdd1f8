# Span of the extracted string

## Seen
The first core that passed DRC and LVS gave span_high = 1.7057 on the extracted netlist at typical, against 1.7532 on the schematic and a limit of at least 1.7. span_low moved from 0.9375 to 0.9024.

## Cause
At code 31 every bypass switch is closed, and the capacitance on rf and on the filter node adds to Cf almost in full. Extraction put 15 to 16 fF on rf and 32 to 33 fF on lpf_out. About 12 fF of the latter belongs to the two Cf units themselves (top plate to substrate and to the bottom plate's edge, about 6 fF a unit in a test of two units alone), and the rest is the window and reset switches' risers and the short tracks between them. Together that is about 2.4% of Cf, which matches the drop in lambda.

## Fix
The window and reset switches moved under the string's rf end, which shortened the rf track, and span_high rose to 1.7073. The margin stays at 0.4%. More needs either less wiring on rf and lpf_out or a string that spans further in the schematic.
