# Trim well junctions

The extracted core holds no n-well junction, so the bypass PMOS wells' capacitance on lpf_in and t1 to t4 is missing from it. benches/include/core_wells.sp models them as the kit's n-well-to-substrate junction (ddnwpsub in the kit's diode library), one instance a well, inside a subcircuit `core_wells lpf_in t1 t2 t3 t4 vssa`.

| net | area (um2) | perimeter (um) | C at 0 V (fF) | C at 1 V (fF) |
|---|---|---|---|---|
| lpf_in | 325.63 | 82.64 | 67.4 | 47.2 |
| t1 | 176.38 | 54.48 | 43.7 | 30.9 |
| t2 | 101.76 | 40.40 | 31.8 | 22.8 |
| t3 | 64.45 | 33.36 | 25.9 | 18.7 |
| t4 | 45.79 | 29.84 | 22.9 | 16.7 |

Areas and perimeters are those of the merged nwell shapes (31/0) around each bypass PMOS in the core's GDS, read with KLayout. The capacitances come from an AC run of the five instances at typical, at 0 V and 1 V of reverse bias. Each instance also carries the model's fixed corner term of about 5.7 fF, which is why the 0 V figures sit that much above an area-and-perimeter estimate. The string sits at 0.6 to 1.4 V, so the 1 V column is the one that loads it.

## Placement

benches/include/channel.sp places one core_wells instance on xdut.lpf_in and xdut.xcore.t1 to t4, with the substrate on ground. Every deck that includes it (cal, chain, inl, codes, waveform, startup and both power-up decks) simulates the junctions, on the extracted core and with `--schematic` alike. The model bench and the noise bench build their own decks without that include, and the core's span bench places the core alone, so these three still run without the junctions.

The junctions cannot go into the core's extracted netlist. A copy of Magic's netlist with a core_wells instance inside `.subckt core` was tried (written by a make rule that was removed again, since nothing can use its output). Under the core's `extracted` key, signoff refuses it before any simulation with "xwells/xwell0 has 2 nodes, and ddnwpsub is not defined", also with the kit's diodes.lib in `[spice] include`. Written as kit isolbox devices with the p-well tied to the n-well, the copy is refused as "not an extraction of this cell: isolbox: 5 in the layout, 0 in the schematic". The extracted netlist must match the schematic device for device, and the schematic cannot hold the junctions because the layout's extraction has none to match them.

## Effect on the rows

Each bench ran once a corner with `signoff sim signoff/urbcds.toml BENCH --corner CORNER --samples 0 -j 1`. The runs without the junctions are build/run.BENCH.CORNER.plain on commit 0d92fc4 (inl through a copy of its deck whose channel include has no junctions), and those with them are build/run.BENCH.CORNER.committed with the include above. The tenth is a tenth of the row's margin without the junctions, to its nearer limit.

| row | unit | slow, without | slow, with | slow, tenth | fast, without | fast, with | fast, tenth |
|---|---|---|---|---|---|---|---|
| gain | V/V | 0.509931 | 0.509857 | 0.0000069 | 0.498684 | 0.498645 | 0.00087 |
| lambda_cal | T1/tau | 1.30564 | 1.30478 | 0.0094 | 1.26216 | 1.26154 | 0.0062 |
| cal_code_inside | code | 26 | 26 | 0.2 | 5 | 5 | 0.2 |
| cal_clocks | pixel clocks | 20 | 20 | 4.4 | 20 | 20 | 4.4 |
| reset_rejection | mV | 0.1822 | 0.1810 | 0.032 | 0.0819 | 0.0936 | 0.042 |
| crosstalk | mV | 0.1147 | 0.0972 | 0.049 | 0.0694 | 0.0788 | 0.053 |
| crosstalk_stretch | mV | 0.1147 | 0.0972 | 0.00053 | 0.0694 | 0.0788 | 0.0051 |
| gate_voltage | V | 3.0107 | 3.0107 | 0.029 | 3.2513 | 3.2513 | 0.0049 |
| vdrv_source_only | uA | 11.861 | 11.855 | 1.19 | 15.354 | 15.349 | 1.54 |
| inl | % of 0.6 V | 0.0523 | 0.0540 | 0.095 | 0.0458 | 0.0445 | 0.095 |

The junctions slow the string a little, so λ falls by 0.07% at slow and 0.05% at fast and the calibrated gain falls with it. The codes do not change. At slow the gain sits 69e-6 under its 0.51 limit, and the junctions move it 74e-6 away from that limit, more than ten times a tenth of its margin. lambda_cal at fast moves by a tenth of its margin within the printed digits.

The same instance placed just before the analysis line of the chain and cal decks instead (runs build/run.BENCH.CORNER.deck) gave the same λ and codes and a gain within 8e-6, but crosstalk of 0.1099 and 0.0842 mV and reset shift of 0.1818 and 0.0849 mV at slow and fast. Only the order of the elements differs, so the chain's crosstalk and reset shift scatter by up to 0.013 mV with the solver's path. Their moves in the table are comparable, so they are not resolved, and that includes the crosstalk_stretch moves that exceed a tenth of that row's margin. The gain's move is ten times its scatter.

## Decision

The gain at slow moves by more than a tenth of its margin, so the junctions stay in the netlist that the channel's benches simulate, through benches/include/channel.sp. Not run: typical and slow_cold, the gain_mismatch samples, and the model, noise and span benches with the junctions.
