# Bias-line kick and the chain's crosstalk

## Seen
A 0.6 V pixel kicks the follower's cascode bias vbnc through the cascode's gate-drain capacitance when the pixel returns to reset, and with the first cut's bias (a 1 um/6 um diode at 10 uA against 0.6 pF) the line had not recovered when the next pixel's reference phase was held. The SFP's filtered bias vbpf moves by about a millivolt during the 0.6 V pixel's signal phase. The chain bench at reltol=1e-4 (`signoff sim signoff/urbcds.toml chain --corner NAME --samples 0 -j 2`) read 0.244 mV of crosstalk at typ, 0.441 mV at slow, 0.076 mV at fast and 0.341 mV at slow_cold, where the specification asks 0.12 mV for the stretch row.

Figures below are differences between the pixel after the 0.6 V pixel and a dark pixel after a dark one, at the same time in the pixel, from hand runs of the chain bench's deck at reltol=1e-5 with the bias lines probed (the deck that `signoff sim signoff/urbcds.toml chain --corner typ` and `--corner slow` wrote, with the nodes added to its save line).

| line | corner | peak | at 8 ns (filter reset released) | at 70 ns | at 170 ns |
|---|---|---|---|---|---|
| vbnc, first cut | typ | +8.11 mV | +5.33 mV | +0.87 mV | +0.06 mV |
| vbnc, first cut | slow | +10.9 mV | +8.09 mV | +2.12 mV | +0.25 mV |
| vbnc, 40 uA diode, 1.2 pF | slow | +5.84 mV | +3.19 mV | +0.24 mV | +0.02 mV |
| vbpf, first cut | typ | −1.34 mV | −0.067 mV | −0.048 mV | −0.041 mV |
| vbpf, first cut | slow | −1.08 mV | −0.097 mV | −0.066 mV | −0.058 mV |

## Cause
The bias lines carry little of the crosstalk. Holding either line with an ideal source in the same hand runs (reltol=1e-5, slow, ss, 3.0 V, 85 C) gave:

| case | crosstalk | reset shift |
|---|---|---|
| first cut | 0.440 mV | 0.096 mV |
| vbnc held by a source | 0.462 mV | 0.096 mV |
| vbpf held by a source | 0.430 mV | 0.088 mV |
| 40 uA diode and 1.2 pF on vbnc | 0.454 mV | 0.092 mV |

At typical, vbnc held by a source gave 0.199 mV against 0.190 mV for the first cut. The vbnc kick happens to cancel about 0.01 to 0.02 mV of the rest. The kick on vbpf comes back when the next filter reset returns the follower output to its reset level, so what is left in the next pixel (0.07 mV at slow) is nearly the same at both samples and cancels in the double sampling.

The crosstalk comes from the filter reset. During the 8 ns reset the SFP output falls from the previous signal phase's held level to its reset level, and at slow it is still 8.8 mV further from that level after a dark pixel than after a 0.6 V pixel when fr opens. As it settles, the follower's gate-source capacitance (about 110 fF against Cf) pulls the filter node, which is then about 0.3 mV higher 10 ns into the reference phase and still 0.1 mV higher when fi opens. The string input (lpf_in) differs by under 0.03 mV meanwhile. Two hand runs at slow (ss, 85 C, at 3.3 V, reltol=1e-5) point the same way: a 12 ns filter reset lowered the crosstalk from 0.406 to 0.174 mV, and a 450 uA follower (source device 180 um) lowered it only to 0.344 mV for 0.8 mW more.

## Fix
The vbnc generator runs at 40 uA with a 3.7 um/6 um diode and 1.2 pF. The peak kick halves and what is left 70 ns into the next pixel falls tenfold, for 0.1 mW (chain power 2.579 to 2.686 mW at typical). More capacitance against the same diode would shrink the kick but slow the recovery. The diode width keeps vbnc within 4 mV of the first cut's level at every corner, so the follower's headroom is unchanged.

vbpf keeps its 70 kOhm and 6 pF filter, because its kick cancels in the double sampling and a faster filter would pass the bias diode's noise into the band that the double sampling does not remove.

With this bias, reltol=1e-5 and the operating point set by `.ic`, the chain bench (`signoff sim signoff/urbcds.toml chain --corner NAME --samples 0 -j 1`) gives:

| corner | crosstalk | reset shift | power |
|---|---|---|---|
| typ | 0.199 mV | 0.049 mV | 2.686 mW |
| slow | 0.458 mV | 0.115 mV | 2.387 mW |
| fast | 0.066 mV | 0.068 mV | 3.013 mW |
| slow_cold | 0.286 mV | 0.046 mV | 2.373 mW |

The crosstalk still misses the stretch row at typ, slow and slow_cold. It can be lowered by a longer filter reset, a faster SFP settling at the reset, or less gate-source capacitance on the follower's input device.
