# urbcds

urbcds is the column readout channel of an image sensor on IHP SG13G2. It reads one pixel every 200 ns (5 MS/s) by correlated double sampling with a reset RC lowpass, the improved CDS of Wey and Guggenbühl ("Low-noise charge detection in CCD image sensors", sections 4 and 5). The lowpass capacitor is emptied before the reference phase and again before the signal phase, so both phases start from the same state, frozen reset noise and pixel-to-pixel smear cancel, and the filter runs at a phase-to-time-constant ratio near 1.3 after trim instead of 5 (1.250 to 1.273 at the calibrated codes in the CI run of this work). At start-up the channel trims its own filter resistor with a 5-bit successive-approximation search, so that its gain is 0.5 V/V within 2% at every corner.

Every analog device is a 3.3 V sg13_hv transistor, an rppd or rhigh resistor or a cap_cmim capacitor of the kit. The followers, the buffer and the bias run on vdda (3.0 to 3.6 V). Every switch driver, every level shifter and the comparator run on the array's drive rail vdrv (3.1 V typical, at most 3.2 V and never above vdda), so that no gate sees more than the kit's 3.3 V rating at the top of the analog supply. The search logic runs on the 1.2 V supply.

```
 pixel (bench: 2.4 V reset, 0 to 0.6 V signal, 5 kOhm, 0.5 pF column)
   |
  sfn     NMOS follower in an isolated p-well, cascoded sink          150 uA
   |
  core    lpf   rppd string with 5-bit binary trim, window switch fi,
   |            Cf = 2.0 pF, reset switch fr, drivers on vdrv
   |      trim  complementary bypass switches, body on the follower side
   |      lvlshift x5   1.2 V code to vdrv gates
  sfp     PMOS follower in its own n-well, degenerated filtered source 300 uA,
   |      the filter bypassed while the logic's reset is held
   |
  core    clamp  Ccl = 5.5 pF, switch to vcl
   |
  sh      hold reset to vcl, hold switch, Csh = 2.5 pF
   |
  fcbuf   folded-cascode unity-gain buffer, 3 pF own load  --> out (2 pF ADC load)
   |
  comp    two-stage preamplifier with stored offsets, StrongARM latch,
   |      on vdrv, calibration only, reference vref on a line of its own
   |      --> cal_sar (SystemVerilog) --> code[4:0]
```

The pixel must hold its reset level from 180 ns of the pixel before and its signal from 82 to 180 ns of the pixel, as the testbenches' pixel does. A pixel that changes level at the start of a phase leaves the column unsettled when fr falls, and the channel then fails the crosstalk row (datasheet, section Timing).

## Results

Every figure below comes from one run of .ci/run on a clean clone of commit fb81cc3, with an empty HOME. The core (lowpass, trim string, level shifters with the bypass gates' drivers, clamp) was simulated from its extracted layout, capacitance only, with the trim wells' junctions added by the channel's decks. Every other cell was simulated from its schematic with estimated wire loads. The logic ran through d_cosim. The chain and linearity benches run at code 25. The chain bench starts the channel at its DC operating point, so the crosstalk figures hold for a channel started there. After a power-up from zero supplies the crosstalk still meets the 0.6 mV row but misses the 0.12 mV stretch row, a case that no bench of the project measures.

| row | limit | worst figure | where | from |
|---|---|---|---|---|
| function_typ: gain after calibration, typical | 0.49 to 0.51 V/V | 0.4987 V/V (code 16) | typ | extracted core |
| gain: gain after calibration, every corner | 0.49 to 0.51 V/V | 0.4962 to 0.5017 V/V | slow (code 24) | extracted core |
| gain_mismatch: 8 fixed-seed samples each at typ and slow | 0.49 to 0.51 V/V | 0.4951 to 0.5014 V/V | slow sample 8 (code 24) | extracted core |
| cal_clocks | at most 64 | 20 | every corner | extracted core and logic |
| reset_rejection: 50 mV reset shift, input-referred | at most 0.5 mV | 0.171 mV | slow | extracted core |
| crosstalk: dark after a 0.6 V pixel | at most 0.6 mV | 0.107 mV | fast | extracted core |
| crosstalk_stretch | at most 0.12 mV | 0.107 mV | fast | extracted core |
| inl: endpoint, 0 to 0.6 V | at most 1 % | 0.054 % | typ | extracted core |
| noise: input-referred, 5 MS/s, estimate from .noise | at most 300 uV rms | 187.2 uV rms | slow | extracted core, estimate |
| noise_stretch | at most 200 uV rms | 187.2 uV rms | slow | extracted core, estimate |
| power: vdda and vdrv, comparator idle | at most 3.5 mW | 3.156 mW | typ (3.531 mW at fast, not judged there) | extracted core |
| comp_offset: mean plus 3 sigma of 30 samples | at most 3.0 mV | 0.540 mV | typ | schematic |
| buffer_pm: phase margin into 2 pF | at least 60 deg | 71.4 deg | fast | schematic |
| model_gain: model against the transistor chain | at most 1 % | 0.068 % (0.020 to 0.068 %) | slow_cold | model against extracted core |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL in Icarus | logic |
| logic_route, logic_setup, logic_hold: stock OpenROAD flow, 5% derate | 0, at least 0 ns, at least 0 ns | 0, 9.14 ns, 0.158 ns | slow and fast 1.2 V libraries | routed logic |
| gate_voltage (own row): largest \|VGS\| or \|VGD\| | at most 3.3 V | 3.251 V | fast, hold switch driver | extracted core |
| vdrv_source_only (own row): smallest pixel average from vdrv | at least 0 uA | 11.8 uA | slow_cold | extracted core |
| lambda_cal (own row) | 1.2 to 1.4 | 1.235 to 1.284 | slow, fast | extracted core |
| cal_code_inside (own row) | 3 to 28 | 6 to 24 | fast (6), slow (24) | extracted core |
| buffer_gbw, buffer_startup, buffer_settle, buffer_noise_excess (own rows) | 25 MHz, 100 uV, 100 uV, 2.8 | 31.6 MHz, 9.2 uV, 74.7 uV, 1.87 | | schematic |
| span_low, span_high (core alone) | at most 1.0, at least 1.7 | 0.955, 1.871 | typ | extracted core |

Both configurations ended SIGNOFF PASS. The core's met DRC 0, an LVS match and its span rows and caught its layout fault, at 54,816 um², twice the earlier core for the ten gate drivers and their capacitors. The channel's met its 25 specification rows as its benches run them, the crosstalk stretch row only from the operating point, and caught its three planted faults. The run took 49.5 minutes on 8 cores. A run on the commit before, whose model bench lacked the new bias start-up cell in its cell list, gave the same figures for every other row.

A simulated pixel of the calibration bench on the extracted core costs about 13 s of CPU at slow.

## Use

| command | what it does |
|---|---|
| `make typ` | the whole chain at typical at code 25: a reset level, then a 0.6 V signal, at 5 MS/s; prints gain (untrimmed), crosstalk, reset rejection, power and the untrimmed offset |
| `make cal CORNER=ss TEMP=-20` | powers the channel up from zero and runs the calibration search through d_cosim; prints the code, the gain before and after trim and the pixel clocks taken. CORNER takes a corner's name or its process (ss is the slow corner's process, passives and supply) |
| `make inl`, `make buffer`, `make comp` | one bench at CORNER |
| `make noise` | the noise estimate at NOISE_CORNER (slow by default) |
| `make model` | the model's tests: the white-noise closed form of the reset-RC scheme at lambda 1, its square-root growth with pixel rate, the code search and the rejection of bad parameter files |
| `make lambda-sweep` | the model bench at slow, then noise against lambda (0.5 to 3) and pixel rate (1 to 10 MS/s) into doc/lambda_sweep.md and its plot, ungated |
| `make logic` | the search's self-checking testbench and its reset test in Icarus |
| `make flow` | the search logic through the kit's stock OpenROAD flow |
| `make plots` | the datasheet's figures, drawn by scripts/plots.py |
| `make crossings` | each block's shortest bench at the five crossings, outside CI, into doc/crossings.md |
| `make startup` | each bias current at the calibration's first decision against its settled value, from zero supplies at slow_cold and fast, outside CI |
| `make powerup` | power-up with vdda first and with vdrv first at slow and fast: every supply's current and the most forward junction of any transistor, outside CI |
| `make noise-time` | the noise estimate against a seeded time-domain run of the chain at slow, outside CI, into doc/noise_time.md |
| `make test` | the project's tests, then `signoff run` on signoff/urbcds_core.toml and signoff/urbcds.toml |

`make test` is the test command, and CI runs it through `.ci/run`, which installs the Python modules listed in requirements.txt. A whole CI run took 49.5 minutes on 8 cores (commit fb81cc3). Most of it is the 20 calibration runs, the 30 comparator samples and the four model bench runs.

The project needs `signoff`, the sign-off tool installed on the design machines, and its last line is its verdict: only SIGNOFF PASS is signed off. The locked limits are in signoff/urbcds.limits.toml and signoff/urbcds_core.limits.toml, and the project's configurations in signoff/urbcds.toml and signoff/urbcds_core.toml. Every item not yet met stands in signoff/pending with its reason, and CI prints that list.

## Status

The core (lowpass with its trim string, level shifters with the bypass gates' drivers, and clamp) is drawn in Magic Tcl and every row of the channel runs on it extracted, capacitance only, with the trim wells' junctions added by the decks. The other blocks are schematics with estimated wire loads. The behavioural model takes its parameters from block decks at each corner. The search logic has its own testbench and goes through the stock OpenROAD flow. The noise figure is an estimate: ngspice has no periodic noise analysis, so each phase's .noise spectrum is sampled by the model, and the kT/C of each sampling capacitor is added analytically.

signoff/pending lists what is still open:

- the comparator's output latch at 3.315 V when enabled at ss, 3.6 V and −20 °C;
- signoff's refusal of the trim wells' junctions in the core's extracted netlist, which the decks stand in for;
- the crosstalk stretch row after a power-up from zero supplies;
- the drawn blocks and the strip, not built yet.

## Tools

ngspice 45 with the kit's OSDI models, xschem with the kit's xschemrc (PDK=ihp-sg13g2), Icarus Verilog 13 (through ngspice's d_cosim and on its own for the logic's testbenches), Magic, KLayout and Netgen for the core, OpenROAD-flow-scripts with Yosys for the logic, Python 3.11 with NumPy and Matplotlib, and signoff. Leaf cells are xschem schematics in xschem/, netlisted by the Makefile into build/xschem/. The core and the chain are hand-written SPICE in spice/. Benches are plain ngspice decks in benches/, and the make targets run one at one corner through `signoff sim`. The core is drawn by layout/core.tcl in Magic and signed off extracted in signoff/urbcds_core.toml. The behavioural model, its bench and the noise estimate are Python in model/, and the search logic's testbenches are in tb/ and its flow script in flow/.

## Documents

- doc/datasheet.rst: the datasheet.
- doc/crossings.md: the crossings run, generated by make crossings at commit 12a94cd.
- doc/lambda_sweep.md: noise against lambda and pixel rate, generated by make lambda-sweep.
- doc/noise_time.md: the noise estimate against a seeded time-domain run, generated by make noise-time at commit 314eb9c.

- doc/design_review.rst: the review of the plan and what covers each finding.
- doc/notes/: each design failure met, with its cause and fix.
