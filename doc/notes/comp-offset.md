# Comparator offset spread

## Seen
The first cut drove the StrongARM from the diode-loaded input stage alone and gave 3 sigma = 2.73 mV over seeds 1 to 30 at typical (sigma 0.91 mV), close to the 3.0 mV limit.

## Cause
Runs with mismatch enabled on one group of devices at a time (16 seeds each) gave a sigma of 0.64 mV from the latch, 0.52 mV from the input pair, 0.19 mV from its loads and 0.14 mV from all other devices. The kit draws a 3 nm length error per device whatever its area, so short latch devices in strong inversion dominated. Larger cross-coupled devices made the latch offset worse, because they lower the gain of the integration phase. A weaker latch tail lowered it but lost the decision within the 4 ns strobe at slow, 85 C, where the output latch was never set.

## Fix
The latch inputs are four units of 4/2 um a side. A second diode-loaded pair (MJA, MJB, gain about 5, 20 uA) sits between the input stage and the latch and divides the latch offset. Seeds 1 to 30 give sigma = 0.58 mV and 3 sigma = 1.73 mV.

## Remaining
The 1.5 mV design target is not met. The input pair alone gives about 0.5 mV, because its gate and Miller capacitance attenuate the step on the 3.6 pF input capacitors to 0.65 of its value. Output offset storage between the two stages, or a larger CIN with a larger pair, would close the gap.

These figures come from hand runs of the comparator bench on the comp schematic, before its strobe was gated with NOT test.
