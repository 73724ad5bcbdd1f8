# Follower noise read at the wrong node

## Seen
The first noise estimate gave the PMOS follower 496 uV, and its spectrum at the follower output was still 2 nV/rtHz at 1 GHz.

## Cause
The estimate took the noise at the follower's output node. With the clamp closed, Ccl is a short at high frequencies, so that node sits on a resistive divider of the follower and the clamp switch with no capacitor to limit its band. What the clamp stores is the voltage across Ccl, and what the hold stores is the voltage on Csh.

## Fix
The reference sample is read across Ccl and the signal sample at the hold node, and the two are combined as coherent samples 100 ns apart, so the slow part of the follower's noise cancels as it does in the channel.
