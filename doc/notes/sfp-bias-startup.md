# PMOS follower bias at the first decision

## Seen
The start-up bench (make startup, signoff sim records startup) compares each bias current at the calibration's first decision, 2456 ns after the supplies start, with its value at the same phase of pixel 22. With a 2/0.5 um PMOS across the follower's 70 kOhm bias filter, closed while the logic's reset is held (released at 1.1 us in these runs, on the extracted core with the other cells' schematics), the follower's current at slow_cold was 7.6% low (vbpf 55 mV off, vbp 12 mV off). At fast it was 0.65% low. Every other bias current was within 0.001%.

## Tried
The bypass switch went to 20/0.5 um, since at slow_cold its gate drive is only vbp, about 1.4 V. The follower's current was then 5.6% low at slow_cold (vbpf 41 mV off).

## Open
A wider bypass barely helped, so the switch's resistance is not what limits the settling. The bias line itself is still moving when reset is released, 100 ns after the end of the supply ramp. Releasing reset later, or a bias cell that settles faster against the filter's 6 pF, are the next attempts. Until one of them is shown, the item stays in the pending list.
