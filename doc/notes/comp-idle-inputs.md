# Idle comparator inputs and crosstalk

## Seen
With the comparator on the drive rail and every idle node held, the input reset switches MRP and MRN were kept on while the comparator was disabled, so xp and xn sat at ref_hi. The chain bench at slow (extracted core, other cells on schematics, signoff sim chain at slow in a scratch worktree) then read 1.79 mV of crosstalk against the 0.6 mV row, where the channel with floating inputs had read 0.07 mV. The fast corner read 0.17 mV.

## Cause
Held at ref_hi, xp and xn turn CIN and CREF (about 3.6 pF each) into a load on the buffer output through the reset switches. A run with only the reset switches' gates tied low, all else the same, read 0.046 mV at slow, so that load alone carried the error. The mechanism inside the buffer was not isolated.

## Fix
The reset switches take their own gate signal azr = az AND test AND en, which is low while the comparator is disabled, so xp and xn keep only their capacitors as in the signed-off channel. The tails, ibias, rnode and the latch's stored nodes stay held, so the input pair cannot drag its tail below ground. The chain bench at slow then read 0.036 mV, with its operating point found without ngspice's transient fallback. The idle inputs are therefore still floating, which the drive rail's plan does not allow, and that item stays in the pending list until a hold that does not load the output is built.
