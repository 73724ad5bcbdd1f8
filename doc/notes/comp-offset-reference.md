# Comparator offset counted from the wrong trip point

## Seen
signoff judged the comparator's offset row at 3.35 mV against 3.0 mV: its 30 samples at typical ran from 0.55 to 2.85 mV with a mean of 1.6 mV, and the row takes the mean plus three sigma.

## Cause
The bench printed the trip step minus 300 mV. The comparator is meant to trip half a trim step above 300 mV, 0.4% or 1.2 mV, so that the search centres on the target gain. That designed part of the trip was counted as offset.

## Fix
The bench measures the trip from the designed point, 0.3 V times 1.004. The spread is unchanged (sigma about 0.58 mV), and the mean is the part of the trip that the design did not intend.
