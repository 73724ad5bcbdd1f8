# Buffer noise at 3.0 V, 85 C with bcs passives

## Seen
In the crossings run at commit d9470f1 the buffer's own noise row (2 gamma at most 2.8 kT/C into 3 pF) read 2.86 at ss and 2.80 at ff, both at 3.0 V, 85 C with bcs passives. The four corners read 2.42 to 2.64.

## Cause
The bcs rppd has the lowest sheet resistance, so the 4.4 k sink degeneration is smaller and the sinks' share of the output noise grows. The input pair alone takes about 1.9 of the budget.

## Attempt
The sink resistors were lengthened to 5.5 k (21.1 um) and the bias branch resistors to 50 k (193 um) to keep the ratio of nine. In single signoff sim runs on the schematic, 2 gamma became 2.77 at ss and 2.72 at ff at those crossings and 2.44 at slow, and the phase margin stayed at 71.6 deg at fast. The start-up row then missed at slow_cold: 136 uV against 100 uV, from 50 uV, because the larger bias resistors slow the recovery of the buffer's bias line after the supply ramp. The change was taken back, and the crossing stays listed in signoff/pending.

## Next
Longer sink resistors with the bias line's capacitor reduced in proportion, so its time constant holds, or a wider input pair.
