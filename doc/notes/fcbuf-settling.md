# fcbuf large-step settling

The buffer must settle to 0.1 mV within 58 ns after a step of up to 0.7 V, which is the time from the hold switch opening at 198 ns to the ADC sample at 56 ns of the next pixel. The test is a transient of the follower into 2 pF with input steps through 200 Ω and 0.5 ns edges: 0.75 to 1.45 V, then 1.45 to 1.0, 1.0 to 1.5, 1.5 to 1.0 and 1.0 to 0.75 V. The settling time is the last instant the output is more than 0.1 mV from its value 290 ns after the edge.

## Tail larger than the sinks

The first working cut had a 112 uA tail and 78 uA sinks. On a rising step the conducting input device pulls its folding node up to the tail node and saturates, so the other input device keeps carrying the tail current in excess of the sink. The mirror then delivers only 2·Isink − Itail (44 uA), and the output slewed at 14 V/us. The 0.7 V step took 69 ns at typical.

The tail and the sinks now carry 90 uA each and the top mirror 45 uA, so the slew rate is Itail/C, about 28 V/us into 3.2 pF.

## Slow corner

At slow (85 C, 3.0 V) the same step then took 66 to 76 ns, for two reasons. The top mirror device went into triode while carrying 90 uA, because the narrow PMOS cascode below it needed so much gate drive at that current that the mirror device kept only 0.1 V across it, and the mirror node fell to 0.45 V. After slewing, the kicks that the folding and mirror nodes had coupled onto the bias lines recovered slowly and left a 0.3 mV tail. The weak vbnc diode and the 40 kΩ reference give these lines time constants estimated at 10 to 12 ns.

The PMOS cascodes were widened to 40 um and the top mirror to 15 um. A 1 pF cap_cmim now bypasses ibias and vbnc to vssa and vbpc to vdda. Each of the three caps alone brought the slow corner under 58 ns, and all three are kept.

| corner | 0.75 to 1.45 V | 1.45 to 1.0 V | 1.0 to 1.5 V | 1.5 to 1.0 V |
|---|---|---|---|---|
| typ | 40.4 ns | 32.4 ns | 28.0 ns | 34.5 ns |
| slow | 53.6 ns | 30.1 ns | 44.4 ns | 31.2 ns |
| fast | 33.9 ns | 30.1 ns | 26.8 ns | 32.0 ns |
| slow_cold | 41.0 ns | 31.7 ns | 32.2 ns | 33.6 ns |

## Filter reset dip

With the input dropping from 1.40 V to 0.60 V for 8 ns and recovering toward 1.25 V as the filter does, the output falls to 0.88 to 0.91 V and is back above 1.0 V 20 ns after the reset ends, at every corner. At 198 ns it is within 0.15 mV of the input, which is its static offset.

These figures come from hand runs of decks around the fcbuf schematic that were not kept as project benches, at the project's four corners with their own supplies.
