# Sub-0.1 mV figures move with the netlist's order

## Seen
Moving the chain and linearity benches' shared supplies, references and code sources into one include changed no element, yet the chain at typical went from 0.199 to 0.244 mV of crosstalk and from 0.095 to 0.072 mV of reset shift, and the linearity from 0.0537% to 0.0541% (the CI signoff run against a hand run of the new decks). The next CI run of the new decks gave, at slow, 0.441 mV of crosstalk where the one before had 0.391 mV, and 0.122 mV of reset shift where it had 0.105 mV.

## Cause
The decks run with reltol=1e-4, which on an output near 1.4 V allows about 0.14 mV per time point. The element order changes the solver's time steps, so differences of a tenth of a millivolt between two held outputs are only as good as that tolerance.

## Fix
None yet. The limits (0.5 and 0.6 mV) are several times the spread, so the rows hold either way, but figures near 0.1 mV carry about 0.05 mV of solver noise. A run with a tighter reltol, to see what the figures settle to, stands in signoff/pending.
