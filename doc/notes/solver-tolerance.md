# Sub-0.1 mV figures move with the netlist's order

## Seen
Moving the chain and linearity benches' shared supplies, references and code sources into one include changed no element, yet the chain at typical went from 0.199 to 0.244 mV of crosstalk and from 0.095 to 0.072 mV of reset shift, and the linearity from 0.0537% to 0.0541% (the CI signoff run against a hand run of the new decks). The next CI run of the new decks gave, at slow, 0.441 mV of crosstalk where the one before had 0.391 mV, and 0.122 mV of reset shift where it had 0.105 mV.

## Cause
The decks ran with reltol=1e-4, which on an output near 1.4 V allows about 0.14 mV per time point. The element order changes the solver's time steps, so differences of a tenth of a millivolt between two held outputs were only as good as that tolerance.

## Fix
The chain, linearity and comparator decks set reltol=1e-5 on their own .option line, which comes after the configuration's options and overrides them. The configuration's [spice] options still say reltol=1e-4 for the other benches.

Chain bench, first-cut channel at typical, hand runs of the deck written by `signoff sim signoff/urbcds.toml chain --corner typ`, with only the tolerance changed:

| reltol | crosstalk | reset shift | CPU time |
|---|---|---|---|
| 1e-4 | 0.244 mV | 0.072 mV | 78 s |
| 1e-5 | 0.190 mV | 0.052 mV | 122 s |
| 1e-6 | 0.190 mV | 0.055 mV | 210 s |

Chain bench at slow with the 40 uA cascode bias and the operating point set by `.ic` (`signoff sim signoff/urbcds.toml chain --corner slow --samples 0 -j 1`, the deck's .option line at each tolerance):

| reltol | crosstalk | reset shift |
|---|---|---|
| 1e-5 | 0.458 mV | 0.115 mV |
| 1e-6 | 0.453 mV | 0.112 mV |

At 1e-5 both figures are within 0.005 mV of the 1e-6 run at slow and within 0.003 mV at typical, where 1e-4 was 0.054 mV off. The chain and linearity runs take about 1.5 times as long as at 1e-4, and 1e-6 would take about 2.7 times.
