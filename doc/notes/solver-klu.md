# KLU on the transient benches

## Seen
To shorten CI, the calibration, chain and linearity benches and the model bench's filter and hold decks were given `.option klu`, and the calibration and linearity runs a 1 ns step cap. Hand runs at typical on the extracted core gave the same figures as the default solver, within 1e-4 on gain and lambda and about 1 uV on the held outputs, in less time:

| bench at typ, one core | default solver | KLU | KLU and 1 ns cap |
|---|---|---|---|
| cal | 586 s (CI run of 53bd592, loaded machine) | 400 s | 330 s |
| chain | 263 s | 226 s | |
| model | 348 s (same CI run) | | 222 s (KLU) |

In the next CI run (clean clone of commit 3db1aec), the chain, linearity and model benches gave no figure at slow. ngspice reported a singular matrix at an internal node of an rppd of the extracted core (xdut.xcore.x127) and could not find the operating point. The crossings run made at the same time failed the same way at ss, bcs, 3.0 V, 85 C. The same chain run at slow with KLU had passed before the comparator's last change.

## Cause
Not isolated. One known difference is that ngspice's KLU pivots on a relative threshold only, while the default solver also keeps an absolute one, which matters on a nearly singular matrix during gmin and source stepping.

## Fix
The chain and linearity benches are back on the default solver, and the chain at slow and the linearity at slow run again with it (0.140 mV reset shift, 0.103 mV crosstalk, 0.034 % INL in single signoff sim runs). The model bench's chain deck takes its options from the chain bench, so it follows. The calibration bench keeps KLU and the 1 ns cap: it found its operating point at all four corners, the sixteen mismatch samples and the five crossings.

## The model bench's chain at slow
With the default solver back, the CI run on a clean clone of commit 56ab5f3 still gave no model_gain at slow. The chain deck at the model's code 24 ran to its end and printed its gain (0.4996), but ngspice had warned that gmin stepping and source stepping failed before its transient operating point succeeded, and the model's run check took any line with "failed" for a failed run. The chain bench at slow goes through the same steps, and signoff reads its figures. The check now ignores "failed" on ngspice's warning lines. A run whose operating point is never found still fails it, since ngspice then prints an Error line ("Transient op failed" or "could not be simulated"). Why the operating point at slow needs the transient step since the comparator's offset storage came in was not examined.
