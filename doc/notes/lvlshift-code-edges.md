# Level shifter and trim gates at a code change

## Design
Each trim bit has a level shifter (lvlshift) and two slew-limited gate drivers (gatedrive), one for the bypass NMOS gate and one for the bypass PMOS gate. The shifter's latch has cross-coupled NMOS keepers (MN5, MN6) that hold the low node at ground while its pull-down turns off. Its input inverter has a weak pull-down, and a 4/1 um NMOS gate capacitor on inb stops the code's falling edge from pulling inb below ground. The gate driver is a weak pre-driver into a strong output inverter with a 6 by 6 um MIM Miller capacitor from the output back to the output stage's gate. The pre-driver's current sets the slew of the bypass gate, while the output stage holds the gate at its rail once the edge is over. The Miller capacitors are drawn in the row beside their drivers.

The bench code_change (signoff/records.toml) simulates the core alone with the follower's levels through 960 Ohm, a 0.6 V pixel in every pixel and 0.3 ns code edges. It changes the code from 0 to 31 and back at 60 and 260 ns, then through the search's steps at the falling clock edge (single-bit sets, the final clear of bit 0 and the two-bit steps). It prints the largest |VGS| or |VGD| over each change and each held stretch with the device, and the settling of every bypass gate to 1% of the drive rail. The extracted core is simulated by default and the schematic with `--schematic`.

## Results

| run | corner | netlist | largest at a change | largest with the code held | settling |
|---|---|---|---|---|---|
| before (build/run.cc) | fast | extracted | 4.167 V, X119 | 3.314 V, X18 | 25.6 ns (pixel step inside the window) |
| before | fast | schematic | 3.956 V, xls0.xmp3 | 3.325 V, xls0.xmn4 | 7.8 ns |
| before | slow_cold | extracted | 3.815 V, X104 | 3.106 V, X18 | 10.5 ns |
| after | fast | schematic | 3.266 V, xgd0.xmp1 | 3.248 V, xlpf.xmw | 10.5 ns |
| after | slow_cold | schematic | 3.009 V, xls1.xmn2 | 2.994 V | 15.7 ns |
| after | fast | extracted | 3.292 V, X36 (bit 3's MN2) | 3.245 V, X146 (lpf's window switch) | 12.0 ns |
| after | slow_cold | extracted | 3.057 V, X36 | 3.000 V | 18.6 ns |

The before runs used the bench as committed, before the circuit changed; the settling window was later shortened to stop at the next pixel edge. At fast on the extracted core bit 0's turn-off now lifts lpf_in from 1.33 to 1.72 V, and the PMOS gate rises in 3.5 ns from 10 to 90%. The shifter flips at 0.85 V of logic supply at slow_cold (0.80 V before). With 20 fF on each output at slow_cold and 1.08 V its delay is 0.64 ns for a rising input and 5.09 ns for a falling one (0.49 and 3.96 ns before).

The chain bench at fast on the extracted core gives gate_max_v 3.2513 V on xsh.xmp2 before and after. Crosstalk rose from 0.069 to 0.106 mV, reset shift is 0.083 mV (0.082 before), the untrimmed gain is 0.5925 (0.5941 before), and power is 3.531 mW (3.530 mW before, over the 3.5 mW row both times).

## Tried
Cross-coupled keepers alone brought the schematic at fast from 3.96 to 3.79 V, since the bypass gates still moved in a nanosecond and kicked the string by 1.2 V. Adding the gate drivers with the original input inverter left xb dipping 0.22 V below ground when MN2 turned off (3.50 V on the latch PMOS). A slow input inverter with 1.5 um long devices in both directions coupled the code's falling edge into inb through its own gate capacitance (inb at -0.19 V, 3.38 V on MN2), and narrower pull-downs (4 um) made it worse (3.43 V). A 0.3/2 um pull-down in the input inverter gave 3.38 V for the same reason, on the schematic and on the extracted core.

In layout, the Miller capacitors were first drawn in a row right of Ccl, with the inner gates routed along the tracks. The parallel inner-gate tracks coupled one driver's falling inner gate into its neighbour, which dipped to -0.22 V (3.425 V on X228). With the code, inb, x and xb tracks side by side, x dipped to -0.13 V as xb fell beside it and inb to -0.17 V as the code fell beside it (3.36 V). The tracks are now ordered d, xb, code, db, x, inb, so each of x and xb lies beside nets that move against its disturbance, and inb got its gate capacitor (3.33 V without it, 3.30 V with 2/1 um and 3.29 V with 4/1 um). A 0.15/1 um pull-down in the input inverter failed DRC (M1.b), because the kit's cell puts its gate contact bars within 0.02 um of the source and drain pads at that width.

## Open
The extracted core keeps 8 mV of margin at fast, on bit 3's MN2 at code falls, and its slowest bypass gate settles in 18.6 ns at slow_cold against 20 ns. The comparator's test and enable share this shifter, whose falling delay at slow_cold grew from 3.96 to 5.09 ns. The comparator's test window now changes at the falling clock edges, at least 40 ns from every az and strobe edge that it gates (the comparator-trip note), so that delay no longer matters there. The calibration at slow on the extracted core with these drivers, outside CI on the working tree after the merge (signoff sim cal at slow), ended on code 24 at 0.4962 V/V. The core grew from 368.9 to 667 um in width (54,816 um2 by signoff) because of the drivers and their capacitors.
