# Buffer noise at 3.0 V, 85 C with bcs passives

## Seen
In the crossings run at commit d9470f1 the buffer's own noise row (2 gamma at most 2.8 kT/C into 3 pF) read 2.86 at ss and 2.80 at ff, both at 3.0 V, 85 C with bcs passives. The four corners read 2.42 to 2.64.

## Cause
The bcs rppd has the lowest sheet resistance, so the 4.4 k sink degeneration is smaller and the sinks' share of the output noise grows. The input pair alone takes about 1.9 of the budget.

## First attempt
The sink resistors were lengthened to 5.5 k (21.1 um) and the bias branch resistors to 50 k (193 um) to keep the ratio of nine. In single signoff sim runs on the schematic, 2 gamma became 2.77 at ss and 2.72 at ff at those crossings and 2.44 at slow, and the phase margin stayed at 71.6 deg at fast. The start-up row then missed at slow_cold: 136 uV against 100 uV, from 50 uV, because the larger bias resistors slow the recovery of the buffer's bias line after the supply ramp. The change was taken back.

## Fix
The buffer's own load capacitor was raised, and every device and resistor of the amplifier was scaled with it, so gm and load grow together and the bandwidth holds while the sampled noise falls with the load. The bias branches and their resistors are unchanged, so the start-up after the supply ramp changes little. A first step to 2 pF (4 pF with the ADC's 2 pF) at 4/3 of the earlier sizes met the budget at both crossings (2.32 and 2.28) and brought the buffer's entry in the chain's noise at slow from 129 uV to 113 uV. The final step is 3 pF of its own at 5/3 of the earlier sizes (tail and sinks 150 uA, top mirror 75 uA, input pair 520 um, sink resistors 2.7 k), taken for the chain's noise stretch row.

Single signoff sim runs of the buffer benches on the schematic of the final step gave:

| corner | 2 gamma | unity gain | phase margin | start-up |
|---|---|---|---|---|
| slow | 1.62 | 31.6 MHz | 75.1 deg | 51.2 uV |
| fast | 1.87 | 48.0 MHz | 71.4 deg | 3.7 uV |
| slow_cold | 1.53 | 39.7 MHz | 73.5 deg | 73.8 uV |
| ss_bcs_lo_hot | 2.00 | | | |
| ff_bcs_lo_hot | 1.97 | | | |
| ss_wcs_hi_cold | | | | 43.0 uV |

The buffer's entry in the chain's noise at slow is 103 uV, and the buffer draws about 140 uA more than the 1 pF design. The start-up residual at slow_cold grew from 50 uV to 74 uV against the 100 uV row. Its cause was not split out. With the PMOS follower's new bias lines in place as well, the CI run on a clean clone of commit 07954c4 gave a start-up residual of at most 10.1 uV (slow) and 2 gamma of at most 1.87 (fast), and the crossings run at the same commit 1.57 to 2.00.
