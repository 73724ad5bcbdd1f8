# Calibration logic under d_cosim

## Interface

The search logic `cal_sar` runs inside ngspice through the d_cosim code model with Icarus Verilog (`simulation="ivlng"`). The wrapper `cal_sar_cosim` has one input vector and one output vector, and d_cosim fills each vector from its node list most significant bit first.

| vector | bit | signal | a-device node |
|---|---|---|---|
| inputs[2:0] | 2 | clk | clk_logic |
| | 1 | rst_n | rst_n_logic |
| | 0 | cmp | cmp_logic |
| outputs[7:0] | 7 to 3 | code[4:0] | code4_logic to code0_logic |
| | 2 | test | test_logic |
| | 1 | en | en_logic |
| | 0 | done | done_logic |

The instance and its model are written as follows. In a signoff deck the path becomes `$ROOT/build/rtl/cal_sar.vvp`.

```
acal [clk_logic rst_n_logic cmp_logic]
+ [code4_logic code3_logic code2_logic code1_logic code0_logic test_logic en_logic done_logic] cal
.model cal d_cosim simulation="ivlng" sim_args=["build/rtl/cal_sar.vvp"] delay=100p
```

The 1.2 V logic levels cross through these bridges, with every delay set because the XSPICE defaults are 1 ns.

| model | type | settings |
|---|---|---|
| to_logic | adc_bridge | in_low = in_high = 0.6 V, rise and fall delay 10 ps |
| to_analog | dac_bridge | 0 to 1.2 V, unknown at 0.6 V, 0.5 ns rise and fall |
| cal | d_cosim | output delay 100 ps |

The shim writes 0 to every input when the simulation starts. The reset is therefore asserted from time 0, and the outputs hold their reset values (code 16) from the first event, before any clock.

## Smoke deck

The deck in tests/cases/cosim_smoke.sp closes the loop with a comparator stand-in. It keeps a bit while the code is at most `target` and latches that decision at the 56 ns strobe. It runs from /work/main after `make rtl` and prints the final code and the pixel clocks from reset release to `done`. The default target is 21, and another is set on the command line.

```
ngspice -b tests/cases/cosim_smoke.sp
ngspice -b -D target=10 tests/cases/cosim_smoke.sp
```

| target | code | done_pixels | wall time |
|---|---|---|---|
| 21 | 21 | 16 | 0.07 s |
| 10 | 10 | 16 | 0.07 s |

## Clock counted twice through an unknown bridge state

With the adc_bridge thresholds at 0.36 V and 0.84 V, the search finished after 8 pixel clocks instead of 16, and `test` stayed high from pixel 3 to pixel 7. Between the two thresholds the bridge outputs the unknown state, which reaches Icarus as x. A Verilog rising edge includes both 0 to x and x to 1, so every clock edge advanced the pixel counter twice. Both thresholds are now set to 0.6 V, so an input never passes through x.

## Upper-case path in sim_args

A test copy that named the compiled file with upper-case letters failed to load, because ngspice lowercases the path. d_cosim then only warned about mismatched input and output counts (3/0 and 8/0) and the run went on with every output low, so the deck printed code 0. The path must stay lowercase, and a port-count warning in the log means the logic was not loaded.
