# Comparator trip in the channel at slow

## Seen
In the CI run of commit 3bbe702 (extracted core, other cells from schematics) the calibration at slow ended on code 26 at 0.5099 V/V, and mismatch sample 3 on code 27 at 0.5154 V/V, outside the gain row. The steps that the bench prints show the comparator accepting a 306.0 mV step (code 26) and rejecting a 309.8 mV step (code 27), so in the channel it tripped 5 to 8 mV above its designed 301.2 mV. At typ, fast and slow_cold the decisions of the same run sit on the right side of 301.2 mV, and the comparator bench alone read -0.25 mV at slow.

## Cause
A calibration run at slow with the comparator's nodes saved (outside CI, on commit 0d92fc4) showed the auto-zero race of the comparator-in-the-channel note back again. The logic lowers test at the rising edge that starts the strobing pixel, and at slow the level shifter's output test_hv fell 5 to 6 ns after that edge, while az rose 5 ns after it. az AND test then pulsed azr to 2.1 V, the reset switches half closed, and xp and xn were pulled 48 and 94 mV towards vref before the strobe. The two inputs do not return alike, so 2.6 mV of difference stayed on them, 4.5 mV at the input step. Slow is the only hot corner, where the shifter is slowest. The comparator bench did not see it, since its test fell 200 ns before its next az.

## Fix
The logic gives the comparator a window of its own, cmp_test, on flops of the falling edge. It rises half a pixel before the test pixel and falls half a pixel into it, so a level shifter slower by up to 40 ns still leaves every az and strobe edge that it gates clear of its edges. The array keeps test on the rising edge for its pixel step. The comparator bench now runs az in every pixel and drives test with the same window. With the fix the calibration at slow (same deck, outside CI) ended on code 24 at 0.4974 V/V, and a straight line through the bits' decisions puts the channel's trip at 301.18 mV. The comparator bench at slow then read -0.35 mV.
