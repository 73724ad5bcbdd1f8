# Crossings record and signoff's summary line

## Seen
The first make crossings with the drive rail reported every cal and chain run as failed, although each had exit status 0 and met its rows. The record said "unreadable figure 'step_b0_mv=299.49 and 4 more'".

## Cause
When a bench prints many figures, signoff's one-line summary lists the first of them and ends with a count of the rest ("and 4 more"). The calibration bench's per-bit steps and the chain's gate-voltage figures made both benches long enough for that, and scripts/crossings.py took the count for a malformed figure.

## Fix
The script reads the figures that the line prints, records the count, and says in the record that the rest are in the run's own log. A line that holds only a count is still refused. Two unit tests cover both cases. The record was regenerated from the same logs at commit 12a94cd and then showed only the power row missed at the two 3.6 V ff crossings.
