# Trim well junctions

The extracted core holds no n-well junction, so the bypass PMOS wells' capacitance on lpf_in and t1 to t4 is missing from it. benches/include/core_wells.sp adds them as the kit's n-well-to-substrate junction (ddnwpsub in the kit's diode library), one instance a well, inside a subcircuit `core_wells lpf_in t1 t2 t3 t4 vssa` that must be placed where those nets are visible.

| net | area (um2) | perimeter (um) | C at 0 V (fF) | C at 1 V (fF) |
|---|---|---|---|---|
| lpf_in | 325.63 | 82.64 | 67.4 | 47.2 |
| t1 | 176.38 | 54.48 | 43.7 | 30.9 |
| t2 | 101.76 | 40.40 | 31.8 | 22.8 |
| t3 | 64.45 | 33.36 | 25.9 | 18.7 |
| t4 | 45.79 | 29.84 | 22.9 | 16.7 |

Areas and perimeters are those of the merged nwell shapes (31/0) around each bypass PMOS in the core's GDS, read with KLayout. The capacitances come from an AC run of the five instances at typical, at 0 V and 1 V of reverse bias. Each instance also carries the model's fixed corner term of about 5.7 fF, which is why the 0 V figures sit that much above an area-and-perimeter estimate. The string sits at 0.6 to 1.4 V, so the 1 V column is the one that loads it.
