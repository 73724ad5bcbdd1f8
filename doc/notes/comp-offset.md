# Comparator offset spread

## Seen
The first cut drove the StrongARM from the diode-loaded input stage alone and gave 3 sigma = 2.73 mV over seeds 1 to 30 at typical (sigma 0.91 mV), close to the 3.0 mV limit.

## Cause
Runs with mismatch enabled on one group of devices at a time (16 seeds each) gave a sigma of 0.64 mV from the latch, 0.52 mV from the input pair, 0.19 mV from its loads and 0.14 mV from all other devices. The kit draws a 3 nm length error per device whatever its area, so short latch devices in strong inversion dominated. Larger cross-coupled devices made the latch offset worse, because they lower the gain of the integration phase. A weaker latch tail lowered it but lost the decision within the 4 ns strobe at slow, 85 C, where the output latch was never set.

## Fix
The latch inputs are four units of 4/2 um a side. A second diode-loaded pair (MJA, MJB, gain about 5, 20 uA) sits between the input stage and the latch and divides the latch offset. Seeds 1 to 30 give sigma = 0.58 mV and 3 sigma = 1.73 mV.

## Remaining
The 1.5 mV design target is not met. The input pair alone gives about 0.5 mV, because its gate and Miller capacitance attenuate the step on the 3.6 pF input capacitors to 0.65 of its value. Output offset storage between the two stages, or a larger CIN with a larger pair, would close the gap.

These figures come from hand runs of the comparator bench on the comp schematic, before its strobe was gated with NOT test.

## Third attempt: output offset storage

### Seen
With the strobe gated by NOT test, the CI run gave 3 sigma = 2.14 mV over the 30 samples at typical (sigma 0.71 mV), inside the specification's 3.0 mV and above the 1.5 mV design target.

### Cause
The split was taken again on the gated circuit with a linear variant of the comparator bench, run by hand and not kept in the project. It applies the designed trip step (0.3 V times 1.004) in one frame and 2 mV more in the next, and reads the offset from the differential voltage at the latch inputs just before the strobe. Mismatch was enabled on one group of devices at a time (the kit's mm_ok switched off on all others), over seeds 1 to 20 at typical on the schematic.

| group | sigma |
|---|---|
| input pair MIP, MIN | 0.50 mV |
| first-stage loads MLP, MLN | 0.19 mV |
| second stage MJA, MJB, MLA, MLB, MPT2 | 0.26 mV |
| input resets, reference switches and capacitors | 0.03 mV |
| bias, enables and tail | 0.03 mV |
| latch and output latch, from the bench's 0.71 mV less the groups above | about 0.38 mV |

The input pair alone gives 1.5 mV at 3 sigma. Halving its share would take four times its 960 um2 of gate, and a larger CIN to keep the attenuation, and the other groups would still give 0.56 mV sigma. The target is therefore out of reach by sizing, and the stages' offsets are stored instead.

### Change
COA and COB couple the second stage's outputs ea and eb to the latch inputs ga and gb, and MOA and MOB hold ga and gb at ref_lo during auto-zero. Both preamplifier stages, with the input pair, are then zeroed together, and the latch offset is divided by the gain in front of it. MOA and MOB open with MSH, two gate delays after the input resets, so the charge that the resets leave on xp and xn is stored too. MSL moves rnode one gate delay later, after the storage nodes are floating. MEQ is removed, because shorting dp and dn during auto-zero would store zero instead of the first stage's offset.

The stored value is only right if the preamplifier has settled within auto-zero, from the saturated state that the previous frame leaves. A first cut with 1 pF storage capacitors and the old stage sizes did not settle. During auto-zero each capacitor loads ea or eb with its full value, and at the end of auto-zero ea minus eb was still moving by about 1.3 mV per ns. The stage devices no longer need area for matching, so they were made small and the second stage faster:

| device | was | now |
|---|---|---|
| MLP, MLN | 8/12 um | 2/3 um |
| MJA, MJB units | 20/1 um | 10/0.5 um |
| MPT2 | 20 uA (2 fingers) | 40 uA (4 fingers) |
| COA, COB | none | 150 fF (cap_cmim 10 x 10 um) |
| MOA, MOB | none | 1/0.6 um |
| MEQ | 2/0.6 um | removed |

The comparator draws about 104 uA when enabled instead of 85 uA. It is off outside calibration, so the idle power does not change.

### Figures
The 1.5 mV design target is met at typical.

| run | result |
|---|---|
| linear variant, all devices, seeds 1 to 6, typical | sigma 0.043 mV, gain 13.6 from the input step to ga minus gb |
| comparator bench by hand, seeds 1 to 6, typical | sigma 0.24 mV |
| `signoff sim signoff/urbcds.toml comp --corner slow --samples 0 -j 1` | offset -0.15 mV, 104 uA |
| `signoff sim signoff/urbcds.toml comp --corner fast --samples 0 -j 1` | offset -0.55 mV, 106 uA |
| `signoff sim signoff/urbcds.toml comp --corner slow_cold --samples 0 -j 1` | offset -0.05 mV, 104 uA |
| `signoff sim signoff/urbcds.toml cal --corner typ --samples 0 -j 1` | code 15 after 16 pixel clocks, gain 0.4998 |
| `signoff sim signoff/urbcds.toml comp --corner typ -j 1`, 30 samples | 3 sigma = 0.91 mV (sigma 0.30 mV, mean -0.26 mV), all 30 measured |

In the channel the search now ends on code 15 instead of 16. At code 16 the test step on out is 303.7 mV (gain 0.5062), 2.5 mV above the designed trip of 301.2 mV, so code 15 is the answer that the centring intends. The former comparator ended on code 16 in the CI run at the same gain, so in the channel it tripped at least 2.5 mV high.

### Remaining
What is left is almost all the latch's own offset, about 4.1 mV sigma at its inputs, divided by the gain of 13.6 in front of it. The stored front end contributes 0.04 mV.

The preamplifier is still not fully settled when the storage switches open. On the nominal circuit, ea minus eb at the end of auto-zero differs by about 7 mV between the first frame, which starts from the operating point, and a frame that follows a decision. Every frame of the bench follows a decision, as does every bit of the calibration after the first, so this moves the mean trip rather than the spread. The first bit follows the settling pixels, so its trip can differ from that of the later bits by about 7 mV over the gain to ea, a few tenths of a millivolt. That shift was estimated, not measured. It also lets a decision within a few tens of microvolts of the trip depend on the frames before it. On sample 20 the same 301.0 mV step gave 0 in the coarse staircase and 1 in the fine one, which then found no flip, and the row was not measured. The fine staircase of the bench therefore starts and ends one 0.1 mV step outside the coarse bracket.

The spread at slow, fast and slow_cold was not run with mismatch, only the nominal trip, and the calibration was not run at slow.

In the CI run on a clean clone of commit 07954c4, the 30 samples at typical spanned −1.17 to 0.66 mV as mean ∓ 3 sigma (3 sigma 0.91 mV about a mean of −0.26 mV), and signoff judged the row on 0.655 mV. The earlier 2.14 mV was signoff's figure of the same kind, mean plus 3 sigma, with 3 sigma 1.74 mV about a mean of 0.40 mV. The calibration at slow ended on code 25 in that run, as before.
