# Idle comparator inputs and crosstalk

## Seen
With the comparator on the drive rail and every idle node held, the input reset switches MRP and MRN were kept on while the comparator was disabled, so xp and xn sat at ref_hi. The chain bench at slow (extracted core, other cells on schematics, signoff sim chain at slow in a scratch worktree) then read 1.79 mV of crosstalk against the 0.6 mV row, where the channel with floating inputs had read 0.07 mV. The fast corner read 0.17 mV.

## Cause
Held at ref_hi, xp and xn turn CIN and CREF (about 3.6 pF each) into a load on the buffer output through the reset switches. A run with only the reset switches' gates tied low, all else the same, read 0.046 mV at slow, so that load alone carried the error. The mechanism inside the buffer was not isolated.

## Fix
The reset switches take their own gate signal azr = az AND test AND en, which is low while the comparator is disabled, so xp and xn keep only their capacitors as in the signed-off channel. The tails, ibias, rnode and the latch's stored nodes stay held, so the input pair cannot drag its tail below ground. The chain bench at slow then read 0.036 mV, with its operating point found without ngspice's transient fallback. The idle inputs were then still floating, which the drive rail's plan does not allow: with no DC path, leakage could take them anywhere over a long idle, and the input pair's gates see vdrv on their wells.

## Bleed
Each input now has a bleed to ref_hi, a 0.5/20 um PMOS (MBLP, MBLN) whose gate is en, so it conducts only while the comparator is disabled. Its resistance is of the order of a megaohm, which takes the inputs to ref_hi within tens of microseconds and is far too high for the buffer output to see CIN through it within a pixel. The bench decks no longer set the inputs' initial voltage, since the operating point now finds them. The chain bench at slow with the bleed (signoff sim chain at slow, on the working tree of commit 0d92fc4 with the bleed and the comparator's test window) read 0.113 mV of crosstalk, against 0.115 mV in the CI run of commit 3bbe702 without it, and found its operating point by gmin stepping, without the transient fallback. The comparator bench at slow read -0.35 mV with and without the bleed, and 0.10 uA disabled.
