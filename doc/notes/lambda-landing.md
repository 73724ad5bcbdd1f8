# Calibration landing below lambda 1.2

## Seen
With the string rebuilt from equal rppd units, the core alone spanned lambda 0.938 at code 0 to 1.753 at code 31 at typical (span bench, signoff sim at typ, schematic). With Csh raised from 1.8 to 2.3 pF, the calibration at typical still ended on code 14, where lambda was 1.181 (cal bench, signoff sim at typ, schematic, one run).

## Cause
The gain after the filter was still about 5% high. The window switch's signal-dependent charge adds to the filter's share of the gain, so the divider Ccl/(Ccl + Csh + Cp) had to come down further than the plain RC gain predicts.

## Fix
Csh is 2.7 pF (two plates of 29.95 um). The calibration at typical then ends on code 19 with lambda 1.307 and gain 0.5011 (same bench and corner), and the noise command's own search at slow ends on code 27 with lambda 1.275.

## Seen again, with the core drawn
The extracted core's wiring on the clamp and filter nodes lowered the gain after the filter. With Csh at 2.7 pF and the fixed part at 28 units, calibration ended on code 28 with lambda 1.366 at slow, and on code 8 with lambda 1.335 at fast. These were single cal runs through `signoff sim` on the extracted core. Csh went back to 2.5 pF (plates of 28.81 um). The same runs then ended on code 25 with lambda 1.265 and gain 0.4987 at slow, and on code 5 with lambda 1.264 and gain 0.5028 at fast. Those runs used the bypass NMOS at their first size, before the change that the note on the bypass switch balance describes.
