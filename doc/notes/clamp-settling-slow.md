# Reference path too slow at the slow corner

## Seen
signoff's chain run at slow (ss, 3.0 V, 85 C) gave a reset shift of 0.55 mV on the dark pixel, against the specification's 0.5 mV. Probing that run, the clamp node at 97 ns, one nanosecond before the clamp opens, still moved by 0.12 mV for a 50 mV change of the reset level, where it should sit at vcl.

## Cause
The PMOS follower lags the filter ramp by the current that charges Ccl, about 25 mV at the end of a phase at slow. After the window switch holds the filter, that lag must decay within the 20 ns before the clamp opens. With a 60 um follower and a 20 um clamp switch the time constant was near 5 ns, which leaves about half a millivolt, and the lag grows with the pixel level.

## Fix
The follower is 100 um wide (gm about 3 mS at the same 300 uA) and the clamp switch 40 um with a driver twice as strong. In hand runs of the chain bench at code 16 the reset shift was 0.10 mV at slow and at most 0.09 mV at the other corners, and the crosstalk rose from 0.27 to 0.47 mV at slow, inside the specification's 0.6 mV.
