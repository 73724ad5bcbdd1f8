# Hand runs took the deck's supply, not the corner's

## Seen
The chain bench run by hand at the fast corner drew its power at exactly 3.3 V, and its initial solution showed VDDA at 3.3 V and VDDD at 1.2 V.

## Cause
scripts/runspice.py wrote the corner's `.param vdd` and `.param vddd` ahead of the deck, and the deck's own defaults, further down, won. Every hand run at slow, fast and slow_cold until then had the corner's models, passives and temperature but 3.3 V and 1.2 V supplies. signoff writes the corner's parameters after the deck and was not affected.

## Fix
The runner writes the corner's parameters again after the deck body, so they win as they do under signoff. The figures in the notes on the trim switches and on the operating point that name slow or fast corners came from such runs, and say so. The calibration figures at every corner in the README come from signoff, at the corners' own supplies.
