# PMOS follower bias at the first decision

## Seen
The start-up bench (make startup) compares each bias current at the calibration's first decision, 2456 ns after the supplies start, with its value at the same phase of pixel 22. Reset is released at 1.05 us, 50 ns after the end of the supply ramp. With only the 20/0.5 um bypass across the follower's 70 kOhm filter, the bench's deck with added probes (`signoff sim` at slow_cold and fast, schematics with the extracted core) gave:

| corner | SFP current | vbpf | vbp |
|---|---|---|---|
| slow_cold | −6.52% | +47.5 mV | +10.6 mV |
| fast | −0.68% | +4.1 mV | +1.2 mV |

Every other bias current was within 0.05%. An earlier run with reset released at 1.1 us read −7.6% with a 2 um bypass and −5.6% with 20 um.

## Cause
The bias line is still high when reset is released, and the bypass only shares that error with the filter capacitor. The filter's 6 pF sits between vbpf and vdda, so it follows the ramp until the PMOS diode conducts, and it must then be pulled about 1 V away from vdda. Only the diode's 20 uA sink does that, less whatever the diode itself draws, and near the end the line settles with a time constant of about 250 ns. At slow_cold the level shifter's output also left the bypass open between 400 and 550 ns, while vddd was under 0.6 V. At the end of the ramp vbp was 221 mV above its settled 1.399 V, with the diode at 14.4 uA against its 20.8 uA sink. At release it was still 180 mV high, and vbpf then settled through 70 kOhm with a time constant near 1 us. At fast it was 44 mV high at the end of the ramp.

## Tried
Each try ran on a short deck of the bias cell, the follower and the reset's level shifter with the bench's ramps (`signoff sim` with a scratch configuration, slow_cold and fast). Without a fix it gave −6.60% and −0.64%, close to the bench.

| try | slow_cold | fast |
|---|---|---|
| nine diode branch copies on vbp during reset, PMOS switches 40 um (sink) and 20 um (line), bypass 20 um | −0.25% | −0.31% |
| the same with four copies | −0.34% | −0.34% |
| fifteen copies, sink switch 80 um | −0.22% | −0.37% |
| nine copies, NMOS sink switch 40 um on the level shifter's complement, line switch and bypass 20 um | −0.32% | −0.35% |
| the same with the bypass at 10 um | −0.24% | −0.24% |
| NMOS sink switch 100 um, line switch and bypass 10 um | −0.23% | −0.19% |
| the same with a dummy switch on vbp, driven by the complement | −0.18% | −0.15% |
| PMOS sink switch 100 um, line switch and bypass 10 um | −0.26% | −0.23% |
| PMOS sink switch 200 um, line switch and bypass 10 um | −0.22% | −0.31% |

Four copies already bring the line within a few millivolts of its settled level by the time reset is released. What is left comes from the charge that the switches put on vbp and vbpf when reset is released, which then decays through the filter. With the first PMOS sink switch vbpf stepped 25 mV at fast. The NMOS sink switch opens about 3 ns after the PMOS switches and cut that step to 17 mV. After reset, however, its drain (the copies' node) would float up toward vdda while its gate sits at 0 V, which would exceed the 3.3 V rating at fast. This was not simulated, and the NMOS switch was dropped. A 20 um bypass adds about 0.1% at the first decision against 10 um, so the bypass is now 10 um. The dummy switch gained 0.05% and was not kept, since it needs the complementary line as well. With the kept circuit vbpf stepped 4.3 mV at slow_cold and 15.6 mV at fast at release.

Releasing reset later was not tried. From the slope of the unfixed line it would have needed about 0.7 us more, which costs about 0.7 min of CPU in every calibration run at slow.

## Fix
The cell biasstart holds nine copies of the follower line's diode branch (rppd, diode and sink). While rst_n is low they are joined to vbp by a 10 um PMOS switch, and their sink by a 100 um one, both driven by the existing level shifter. Both open when reset is released. The bypass is 10 um. The filter (70 kOhm, 6 pF) and the bias cell are unchanged.

`make startup` on this circuit:

| figure | slow_cold | fast |
|---|---|---|
| sfp_err_pct | −0.203 | −0.295 |
| vbpf_err_mv | 1.669 | 1.698 |
| vbp_err_mv | 0.376 | 0.486 |
| vbnc_err_mv | −0.0075 | 0.0096 |
| ibuf_err_mv | 0.0145 | 0.0042 |
| sfn_err_pct | −0.00003 | 0.00025 |
| cascode_err_pct | −0.00007 | 0.00012 |
| bufref_err_pct | −0.00009 | 0.00013 |
| compref_err_pct | −0.00005 | 0.00011 |
| buftail_err_pct | −0.0159 | 0.0461 |
| buffold_err_pct | 0.0023 | 0.0019 |

The buffer's tail and fold figures are the same as before the fix.

The settled bias does not move. The short deck with the old and new circuits side by side, read 30 us after the ramp, gave SFP currents that differ by less than 0.00003% at typ, slow, fast and slow_cold. A .noise run of the same deck at slow gave 131.02 uV at the follower output (1 kHz to 1 GHz) for both, and 169.96 and 169.97 uV on vbpf.

The chain bench at slow (`signoff sim signoff/urbcds.toml chain --corner slow --samples 0 -j 1`) before and after the fix:

| row | before | after |
|---|---|---|
| reset_rejection | 0.1822 mV | 0.1850 mV |
| crosstalk | 0.1147 mV | 0.1136 mV |
| power | 2.8051 mW | 2.8051 mW |
| gate_voltage | 3.0107 V | 3.0107 V |
| vdrv_source_only | 11.861 uA | 11.861 uA |

The copies are written with m=9, so in a mismatch run they share one draw, and the offset of the copies against the bias diode is overstated. That offset shifts the line while reset is held and leaves vbpf that far off at release. No mismatch run of the start-up bench was made.
