# Terms of the model's gain that the first cut left out

## Seen
The first cut of the model bench (`signoff sim signoff/urbcds.toml model --corner typ -j 1`) measured the filter in the reference phase's configuration, took the PMOS follower's gain from its operating point, and read the held filter node 10 ns after fi opened. Its search ended on code 14, where the model gave 0.49725 V/V and the chain 0.49129 V/V, so the model was 1.21% high.

The chain deck that the bench wrote at code 14 was run by hand with the filter, follower, clamp and hold nodes probed. Taken stage by stage between the dark pixel and the 0.6 V pixel, the chain and the model's parameters compared as follows.

| stage | chain | model, first cut |
|---|---|---|
| held filter step, signal phase less reference phase | 0.43833 V | 0.44212 V |
| PMOS follower | 0.9910 | 0.9944 |
| clamp divider k_cl | 0.6742 | 0.6742 |
| hold switch, 1 + k_hold | 1.0068 | 1.0068 |
| buffer | 0.99976 | 0.99976 |

## Cause
Three effects sit between the blocks and were not in the first cut's decks.

- The PMOS follower's gate charge follows its load current. With the clamp closed it drives Ccl alone, and lambda came out 1.2% lower than with the clamp open and the hold switch closed, as in the signal phase.
- The 0.6 V pixel's fall at 82 ns and its return at 180 ns come while the window switch is open. Each edge reaches the held node through the switch and the string, which is still settling 6 ns after the edge. The fall lowered the held reference by 1.03 mV at 90 ns (code 14) and by 1.55 mV at 97 ns, 1 ns before the clamp opens (code 15), and the return raises the held signal alike. Both shrink the step.
- The follower's bias vbpf is filtered by a high-ohmic resistor and 6 pF, and the follower's output reaches it through the current source's gate-drain capacitance. At the hold switch's opening vbpf was 1.35 mV lower after the 0.6 V pixel than after a dark one. That lowers the follower's gain between the two samples by 0.3% against its operating point.

## Fix
The filter deck keeps the clamp open and the hold switch closed through its phase, reads every node 19 ns after fi opens, 1 ns before the clamp samples it, and has one instance at code 16 that takes the pixel's fall during the hold. The model subtracts that feedthrough once for each edge. The follower's gain is read in the same deck, 19 ns after the hold, between the dark and signal instances, so it carries the kick on its bias. The pedestal and injection at a code are summed from the one-bit codes' changes like the time constant, which left 0.08% in the step at code 14 where interpolation against tau left 0.33%.

The same bench then gave these figures, one `signoff sim signoff/urbcds.toml model --corner NAME -j 1` run per corner on the extracted core.

| corner | code | lambda, signal phase | model | chain | difference |
|---|---|---|---|---|---|
| typ | 15 | 1.2405 | 0.49646 | 0.49604 | 0.085% |
| slow | 25 | 1.2405 | 0.49570 | 0.49632 | 0.125% |
| fast | 4 | 1.2432 | 0.49826 | 0.49845 | 0.039% |
| slow_cold | 24 | 1.2796 | 0.49853 | 0.49903 | 0.102% |

The bit sum of tau was checked against code 31, which the filter deck also simulates. It was 0.05% off at typ and fast, 0.43% at slow and 1.17% at slow_cold, where the closed bypass switches' resistance is highest. The searched codes at the slow corners sit near code 25, so the chain comparison above is the figure that counts there.

These runs were made before the follower's cascode bias and the bypass switches changed (note on the follower sink headroom). In the CI run on a clean clone of commit 53bd592, with those changes, the model's search ended on codes 14, 23, 4 and 22 at typ, slow, fast and slow_cold, and the model was within 0.058 %, 0.104 %, 0.037 % and 0.099 % of the chain.
