# Level-dependent bypass switches

## Seen
With single NMOS bypass switches at the follower's end of the string, the chain bench at code 31 gave a reset shift of 2.5 mV on the 0.6 V pixel with the slow corner's models at 85 C and 2.0 mV at typical (hand runs, both at a 3.3 V supply), against the specification's 0.5 mV.

## Cause
The string's follower end sits at 0.9 to 1.55 V. An NMOS switch there, with its body on the substrate, has little overdrive left and its resistance climbs with the signal level. With all five switches closed they make about 5% of the string, so lambda moved with the pixel level, and the curvature turned a 50 mV reset shift into millivolts.

## Fix
Each bypass switch is now a complementary pair, each device in its own well with the body tied to the follower side: the NMOS in an isolated p-well, the PMOS in its own n-well. Without body effect the two conductances add up to a sum that hardly depends on the level. Lambda at code 31 moved by 0.15% between 0.9 and 1.5 V of input with the slow corner's models, and the chain's reset shift at code 31 in that hand run fell to 0.42 mV.
