# Comparator trip in the channel at slow

## Seen
In the CI run of commit 3bbe702 (extracted core, other cells from schematics) the calibration at slow ended on code 26 at 0.5099 V/V, and mismatch sample 3 on code 27 at 0.5154 V/V, outside the gain row. The steps that the bench prints show the comparator accepting a 306.0 mV step (code 26) and rejecting a 309.8 mV step (code 27), so in the channel it trips 5 to 8 mV above its designed 301.2 mV. At typ, fast and slow_cold the decisions in the same run sit on the right side of 301.2 mV. The comparator bench alone reads -0.25 mV at slow.

## Cause
Not found. A calibration run at slow with a provisional comparator on vdrv (the signed-off comparator with its supply renamed, outside CI) ended on code 24 at 0.4988 V/V with the same channel, so the difference lies in the comparator's move onto the drive rail or in its gating, and shows only in the channel, where its input comes through CIN from the buffer and its auto-zero runs in the test pixel.

## Open
The gain_mismatch row stands in the pending list until the trip is found and fixed.
