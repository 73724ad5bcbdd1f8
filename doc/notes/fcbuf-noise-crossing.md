# Buffer noise at 3.0 V, 85 C with bcs passives

## Seen
In the crossings run at commit d9470f1 the buffer's own noise row (2 gamma at most 2.8 kT/C into 3 pF) read 2.86 at ss and 2.80 at ff, both at 3.0 V, 85 C with bcs passives. The four corners read 2.42 to 2.64.

## Cause
The bcs rppd has the lowest sheet resistance, so the 4.4 k sink degeneration is smaller and the sinks' share of the output noise grows. The input pair alone takes about 1.9 of the budget.

## First attempt
The sink resistors were lengthened to 5.5 k (21.1 um) and the bias branch resistors to 50 k (193 um) to keep the ratio of nine. In single signoff sim runs on the schematic, 2 gamma became 2.77 at ss and 2.72 at ff at those crossings and 2.44 at slow, and the phase margin stayed at 71.6 deg at fast. The start-up row then missed at slow_cold: 136 uV against 100 uV, from 50 uV, because the larger bias resistors slow the recovery of the buffer's bias line after the supply ramp. The change was taken back.

## Fix
The buffer's own load capacitor was raised from 1 pF to 2 pF, so the output carries 4 pF with the ADC's 2 pF, and every device and resistor of the amplifier was scaled by 4/3 with it (tail and sinks 120 uA, top mirror 60 uA, input pair 420 um, sink resistors 3.3 k). The bandwidth holds, because gm and load grow together, while the sampled noise falls with the load. The bias branches and their resistors are unchanged, so the start-up after the supply ramp is nearly as before.

Single signoff sim runs of the buffer benches on the schematic of this change gave:

| corner | 2 gamma | unity gain | phase margin | start-up |
|---|---|---|---|---|
| slow | 1.94 | 32.0 MHz | 74.8 deg | 28.9 uV |
| fast | 2.15 | 47.8 MHz | 71.5 deg | 2.9 uV |
| slow_cold | 1.85 | 40.2 MHz | 73.2 deg | 61.1 uV |
| ss_bcs_lo_hot | 2.32 | | | 13.3 uV |
| ff_bcs_lo_hot | 2.28 | | | 7.0 uV |

The buffer's entry in the chain's noise at slow fell from 129 uV to 113 uV. The buffer draws about 80 uA more.
