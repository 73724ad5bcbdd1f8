# Bypass switches and the reset rejection

## Seen
The drawn core needs no isolated well if the bypass NMOS sit on the substrate, so their bodies were moved from the isolated p-well to vssa. At code 16 the chain then met the reset rejection row (0.12 mV at slow, extracted core), but at code 25, the code slow calibrates to, it missed. These chain runs went through `signoff sim` on the extracted core, with the committed chain deck at code 25.

| bypass switches | slow | slow_cold |
|---|---|---|
| NMOS at the first size (bit 0: 64 um, halving per bit), PMOS 140 um for bit 0 | 0.59 mV | 0.66 mV |
| NMOS three times wider | 1.00 mV | 0.89 mV |
| NMOS at half size | 0.51 mV | 0.60 mV |
| NMOS at half size, PMOS at 0.8 of its width (kept) | 0.26 mV | 0.24 mV |

Each is the 0.6 V pixel's shift for a 50 mV reset change, input-referred, against the specification's 0.5 mV. With the kept sizes the chain read 0.18 mV at typ and 0.19 mV at fast.

## Cause
The row is a curvature limit. A 50 mV reset shift moves the output by 50 mV times 0.6 V times the change of the incremental gain per volt, so the gain may vary by no more than about 1.7% per volt of signal level over the whole chain. The level at the string is 1.47 V in the reference phase and 0.88 V for a 0.6 V pixel at slow. The substrate NMOS conducts more as the level falls, and the PMOS, whose gate sits at 0 V, conducts less, so the pair's resistance moves with the level unless the two are balanced.

Diagnostic runs of the chain at code 25 on the schematic core, with extra probes at the follower, the filter capacitor, the PMOS follower and the hold node, split the shift by stage and showed which device sets it. These runs were not committed.

| change to the schematic core | slow_cold, in-referred shift of the 0.6 V pixel |
|---|---|
| none | 0.42 mV |
| PMOS bypass twice as wide | 0.97 mV, the sign of the gain slope unchanged |
| PMOS bypass at half width | 1.03 mV, the sign reversed |
| trim groups moved to the capacitor end of the string | 1.47 mV, the sign reversed |
| PMOS bypass at 0.8 of its width | 0.16 mV |

An NMOS body tied to its follower-side node, as an isolated p-well would give, read 0.39 mV at slow against 0.33 mV on the substrate. The isolated p-well is therefore no fix, and the core keeps its bypass NMOS on the substrate. The same runs put about 0.3 mV of the slope in the SFN at slow, through its sink's headroom at the low signal level, and about 0.2 mV in the clamp and hold, partly cancelled by the PMOS follower. The extracted core adds about 0.17 mV to the slope against the schematic.

## Fix
The PMOS bypass widths go to 0.8 of their first values (112, 56, 28, 14 and 7 um, 7 um fingers), with the NMOS kept at half size. The balance point was at 0.83 of the first PMOS width at slow and 0.85 at slow_cold on the schematic, and the extracted core's added slope moves it a little lower, so 0.8 leaves the row at about half its limit at every corner. The chain and linearity benches stay at code 25.

At the crossing of ss, wcs passives, 3.6 V and −20 °C these sizes missed the row, and the switches were doubled with the PMOS at 0.9 of its first width relative to the NMOS; the note on the follower sink headroom at 3.6 V cold has the runs.
