# Trim switches at the capacitor end of the string

## Seen
In the first cut the binary segments and their bypass switches sat between the fixed resistor and the window switch, next to Cf. At typical with all bits set, the filter's time constant came out at 63 ns where the string resistance and Cf give 40 ns, and at slow the ratio lambda reached only 0.99 at code 31. The chain's untrimmed gain ran from 0.40 to 0.45 at slow and from 0.51 to 0.55 at fast, so no code reached 0.5 V/V at either corner (chain bench run by hand at codes 0 and 31, with the corners' models and temperatures but a 3.3 V supply, as the runner then did).

## Cause
A closed bypass switch carries its full gate-to-channel capacitance, and the bit-0 switch is 146 um wide. Next to Cf, the closed switches added up to about 1 pF to the integrating capacitor, and more with every bit set. This pulls lambda down and fights the resistance step, so the code is no longer monotonic.

## Fix
The binary segments moved to the follower's end of the string, where the follower's output resistance of about 0.8 kOhm charges the switch capacitance quickly. The fixed resistor sits between them and the window switch. Measured with an ideal input at 3.3 V, lambda then ran from 0.84 to 1.52 at typical, 0.70 to 1.24 at slow and 1.04 to 1.89 at fast. The string was scaled by 1.09 so that code 0 at fast and code 31 at slow both lie beyond 0.5 V/V.
