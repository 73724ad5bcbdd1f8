# urbcds

urbcds is the column readout channel of an image sensor on IHP SG13G2. It reads one pixel every 200 ns (5 MS/s) by correlated double sampling with a reset RC lowpass, the improved CDS of Wey and Guggenbühl ("Low-noise charge detection in CCD image sensors", sections 4 and 5). The lowpass capacitor is emptied before the reference phase and again before the signal phase, so both phases start from the same state, frozen reset noise and pixel-to-pixel smear cancel, and the filter runs at a phase-to-time-constant ratio near 1.2 instead of 5. At start-up the channel trims its own filter resistor with a 5-bit successive-approximation search, so that its gain is 0.5 V/V within 2% at every corner.

Every analog device is a 3.3 V sg13_hv transistor, an rppd or rhigh resistor or a cap_cmim capacitor of the kit. The search logic runs on the 1.2 V supply.

```
 pixel (bench: 2.4 V reset, 0 to 0.6 V signal, 5 kOhm, 0.5 pF column)
   |
  sfn     NMOS follower in an isolated p-well, cascoded sink          150 uA
   |
  core    lpf   rppd string with 5-bit binary trim, window switch fi,
   |            Cf = 2.0 pF, reset switch fr
   |      trim  complementary bypass switches, body on the follower side
   |      lvlshift x5   1.2 V code to 3.3 V gates
  sfp     PMOS follower in its own n-well, filtered source bias        300 uA
   |
  core    clamp  Ccl = 5.5 pF, switch to vcl
   |
  sh      hold reset to vcl, hold switch, Csh = 1.8 pF
   |
  fcbuf   folded-cascode unity-gain buffer, 1 pF own load  --> out (2 pF ADC load)
   |
  comp    preamplified StrongARM, calibration only  --> cal_sar (SystemVerilog) --> code[4:0]
```

## Results

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make typ` | the whole chain at typical at the power-up code 16: a reset level, then a 0.6 V signal, at 5 MS/s; prints gain (untrimmed), crosstalk, reset rejection, power and the untrimmed offset |
| `make cal CORNER=ss TEMP=-20` | powers the channel up from zero and runs the calibration search through d_cosim; prints the code, the gain before and after trim and the pixel clocks taken. CORNER takes a corner's name or its process (ss is the slow corner's process, passives and supply) |
| `make inl`, `make buffer`, `make comp` | one bench at CORNER |
| `make noise` | the noise estimate at NOISE_CORNER (slow by default) |
| `make model` | the noise window against its closed forms |
| `make test` | the project's tests, then `signoff run signoff/urbcds.toml` |

`make test` is the test command, and CI runs it through `.ci/run`, which installs the Python modules listed in requirements.txt. A whole run took MEASURED_TIME on 8 cores.

The project needs `signoff`, the sign-off tool installed on the design machines, and its last line is its verdict: only SIGNOFF PASS is signed off. The locked limits are in signoff/urbcds.limits.toml and the project's configuration in signoff/urbcds.toml. Every row, cell or fault not yet met or built stands in signoff/pending with its reason, and CI prints that list.

## Tools

ngspice 45 with the kit's OSDI models, xschem with the kit's xschemrc (PDK=ihp-sg13g2), Icarus Verilog 13 through ngspice's d_cosim, Python 3.11 with NumPy, and signoff. Leaf cells are xschem schematics in xschem/, netlisted by the Makefile into build/xschem/. The core and the chain are hand-written SPICE in spice/. Benches are plain ngspice decks in benches/, and scripts/runspice.py runs one at one corner for the make targets. The noise estimate and its window are Python in model/.

## Documents

- doc/design_review.rst: the review of the plan and what covers each finding.
- doc/notes/: each design failure met, with its cause and fix.
