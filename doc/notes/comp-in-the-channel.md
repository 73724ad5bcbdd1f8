# Comparator in the channel: auto-zero race and decisions in test pixels

## Seen
The first calibration run at typical ended on code 31 with a trimmed gain of 0.588, although the chain at code 16 gave 0.501. The comparator said "step below the reference" in every bit. In the waveforms the comparator's input nodes jumped by up to 0.14 V at the start of the pixel after each test pixel, before the decision was strobed.

## Cause
Two faults. The auto-zero clock rose at 0 ns, exactly when the logic lowered `test` at the pixel edge. Through d_cosim, the bridge and the level shifter, `test` fell a few nanoseconds late, so az AND test pulsed high and the input resets partly cleared the stored dark level just before the decision. Second, the strobe fired in every pixel, also in the test pixel right after the auto-zero, and its kickback stayed on the floating input nodes.

## Fix
The az bench clock runs from 5 to 50 ns, after `test` has settled, so the AND cannot glitch. Inside the comparator the strobe is gated with NOT test, so no decision is taken in a test pixel. The comparator bench follows the same sequence, with `test` high in the first pixel of each frame. The calibration at typical then ended on code 16 with a gain of 0.501 after 16 pixel clocks.
