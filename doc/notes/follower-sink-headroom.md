# Follower sink headroom and the bypass switches at 3.6 V cold

## Seen
The crossings run (make crossings, extracted core) gave the chain a reset shift of 0.66 mV at ss with wcs passives, 3.6 V and −20 °C, over the specification's 0.5 mV, while the four corners read 0.18 to 0.26 mV. The 0.6 V pixel's output moved by −0.32 mV for a reset 50 mV up and by +0.48 mV for one 50 mV down, so the gain fell with the level.

## Cause
Probed chain runs at code 25 split the shift by stage. Two things set it.

The sink's cascode gate vbnc sat at 1.78 V at that crossing and 1.93 V at slow (3.0 V, 85 °C), set by a 3.7/6 um diode at 40 uA. A full signal with the reset 50 mV down brings the follower's output to 0.82 V, which is below vbnc minus a threshold, so the cascode ran in triode at the low end of the signal. A DC sweep of the follower alone gave a 0.6 V step whose gain fell by 470 ppm when the reset level dropped 50 mV at slow and by 230 ppm at the crossing. At slow this slope had been cancelling part of the bypass switches' own slope, which hid it at the four corners.

The bypass NMOS gates swing to vdda and the PMOS gates to 0 V, so the pair's balance against the string level holds at one supply only. At 3.6 V the NMOS have more gate drive and less slope per volt of level, and the PMOS slope wins. On the schematic core the filter stage alone gave −0.27 mV of linear slope per 50 mV at the crossing against −0.09 mV at slow, and the spread scales with the switches' share of the string.

| schematic core, code 25, reset shift | slow | ss, wcs, 3.6 V, −20 °C |
|---|---|---|
| as drawn before (vbnc diode 3.7 um, switches at 1x, PMOS 0.8) | 0.14 mV | 0.48 mV |
| vbnc diode 8 um | 0.38 mV | 0.37 mV |
| vbnc diode 8 um, switches 2x, PMOS 0.8 | 0.39 mV | 0.22 mV |
| vbnc diode 8 um, switches 2x, PMOS 0.7 | 0.51 mV | 0.15 mV |
| vbnc diode 8 um, switches 2x, PMOS 0.9 (kept) | 0.29 mV | 0.27 mV |
| vbnc diode 8 um, switches 2x, PMOS 1.0 | 0.23 mV | 0.33 mV |
| vbnc diode 8 um, switches 1.5x, PMOS 0.8 | 0.40 mV | 0.26 mV |

PMOS factors are of the first PMOS width, and the switch factor applies to both devices. These runs used copies of the cells under other names in scratch decks and were not committed.

## Fix
The vbnc diode is 8/6 um, so vbnc sits at 1.31 to 1.49 V over the corners and the cascode stays saturated to the lowest signal. The follower's step then changes by under 100 ppm per 50 mV at every corner in the same DC sweep. The bypass switches are twice as wide, with the PMOS at 3.9 times its NMOS (bit 0: 64 um NMOS and 252 um PMOS, halving per bit). The drawn trim row grows with them, and the core's area goes from 27291 to 28554 um² in its signoff run. The rppd string moves 1.3 um right so that its input via clears the last bypass NMOS's source line.

On the extracted core the chain at code 25 then read 0.43 mV at the crossing, and 0.14 mV at slow, 0.17 mV at slow_cold, 0.10 mV at typ and 0.18 mV at fast, in single signoff sim runs. The string's span at typical moved to 0.955 to 1.881 in the core's signoff run.
