# Level shifter and trim gates at a code change

## Seen
With the core on the drive rail and the level shifters' pull-downs at 10/0.6 um, the extracted core at fast (ff, vdrv 3.2 V, -20 C) keeps every device at or under 3.31 V while the code is held: 3.26 V at code 31 and 3.31 V at code 0, the latter on bit 0's outb inverter (extracted X202, X18) when lpf_in steps 0.6 V in 2 ns. The clock inputs fr, fi and cl, driven 0 to vdrv with 1 ns edges through 200 Ohm, overshoot the rail by at most 1.8 mV. A change of all five code bits with 0.3 ns logic edges raises the worst |VGS| and |VGD| to 4.17 V (bit 4's output inverter, X119 and X104). Runs were made outside CI with a scratch deck of the core alone (pixel levels 1.35 and 0.75 V through 960 Ohm, code 0 to 31 at 60 ns and back at 260 ns).

## Cause
Two couplings act at a code change. The pull-down that turns off injects its channel charge into x or xb while that node is held only by a 0.3/2 um pull-up, so the node leaves the rail by 0.3 to 0.4 V and the output inverter sees vdrv plus that. The bypass PMOS gate of bit 0 (252 um) then swings 3.2 V within a nanosecond and kicks lpf_in and t1 by up to 1.2 V through the follower's 960 Ohm, and the NMOS gate that is still on follows the string above the rail. A held code is disturbed only by the string itself: the off PMOS gate is coupled to its well, which sits on the string.

## Tried
Twice the pull-down width (20 um) flips the cell at 0.75 V of logic supply but makes the dip worse (4.04 V). Slow, ordered pull-down gates from two extra logic inverters remove the dip on x but not on xb. Weak, long output inverters cut the string kick but can no longer hold the off PMOS gate against the pixel step on the string (3.58 V). The shifter was left at 10/0.6 um pull-downs with the output inverters as they were, which flips at 0.8 V of logic supply at slow_cold.

## Delay
On the extracted core at slow_cold (ss, vddd 1.08 V, vdrv 2.95 V, -20 C) every bypass gate is within 1% of its swing 10.7 ns after the code edge at most (bit 0's outb falling); lpf_in is back on its periodic level well inside the pixel.

## Open
The code change still overstresses the shifters' output inverters. A fix must limit the charge rate into the bypass gates while still holding the off PMOS gates against the string, for example bypass gates that change in a defined order with current-limited edges.
