urbcds column CDS readout channel
=================================

urbcds reads one column of an image sensor on IHP SG13G2 at 5 MS/s. Each pixel is read by correlated double sampling through a reset RC lowpass, the improved CDS of Wey and Guggenbühl ("Low-noise charge detection in CCD image sensors", sections 4 and 5): the filter capacitor is emptied before the reference phase and again before the signal phase, so both phases start from the same state. Frozen reset noise and smear from the previous pixel cancel, and the filter runs at a phase-to-time-constant ratio (lambda = T1/tau) near 1.3 instead of 5. The channel's gain of 0.5 V/V is set at start-up by a 5-bit successive-approximation search that trims the filter resistor, so the gain holds within 2% at every corner.

The analog blocks use the kit's 3.3 V sg13_hv transistors, rppd and rhigh resistors and cap_cmim capacitors. The followers, the buffer and the bias run on vdda (3.0 to 3.6 V). Every switch driver, every level shifter and the comparator run on the drive rail vdrv, which the array's regulator holds at or below 3.2 V and at or below vdda, so that no gate sees more than the kit's 3.3 V rating at the top of the analog supply. The search logic and the trim code run on vddd (1.08 to 1.32 V). Clocks and the references are supplied by the array.

Block diagram
-------------

.. code-block:: text

   pix ──> sfn ──> core: lpf (rppd string, 5-bit trim, window fi, Cf 2.0 pF, reset fr)
                     │
                     └──> sfp ──> core: clamp (Ccl 5.5 pF to vcl, cl)
                                    │
                                    └──> sh (hold reset shr, hold sh, Csh 2.5 pF) ──> fcbuf ──> out (2 pF ADC)
                                                                                      │
   code[4:0] <── cal_sar (1.2 V logic) <── comp (preamp, StrongARM, strobe, az) <─────┘

.. list-table::
   :header-rows: 1

   * - block
     - function
     - bias
   * - bias
     - current mirrors from iref for the followers, the buffer and the comparator; biasstart, nine copies of the PMOS follower's bias branch, is switched onto that line while reset is held
     -
   * - sfn
     - NMOS source follower in an isolated p-well, cascoded sink
     - 150 uA
   * - core
     - reset RC lowpass with its rppd trim string, window and reset switches, the five level shifters of the trim code with the bypass gates' slew-limited drivers, and the clamp; drawn in Magic
     -
   * - sfp
     - PMOS source follower in its own n-well, its source device degenerated and its bias filtered
     - 300 uA
   * - sh
     - hold reset to vcl and hold switch onto Csh
     -
   * - fcbuf
     - folded-cascode unity-gain buffer with 3 pF of its own, into the ADC's 2 pF
     - 150 uA
   * - comp
     - two-stage preamplifier with input auto-zero and its offset stored in front of a StrongARM latch, powered only during calibration
     -
   * - cal_sar
     - successive-approximation search of the trim code (SystemVerilog)
     -

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - description
   * - pix
     - in
     - vdda
     - pixel column; reset level 2.4 V, signal down to 1.8 V (0.6 V full scale)
   * - out
     - out
     - vdda
     - held output to the ADC, dark level near vcl, falling with signal
   * - fr
     - in
     - vdrv
     - filter reset, high empties Cf
   * - fi
     - in
     - vdrv
     - filter window, high connects the string to Cf
   * - cl
     - in
     - vdrv
     - clamp, high ties the clamp node to vcl during the reference phase
   * - shr
     - in
     - vdrv
     - hold reset, high ties the hold node to vcl
   * - sh
     - in
     - vdrv
     - hold, high samples the clamp node onto Csh
   * - strobe, az
     - in
     - vdrv
     - comparator strobe and auto-zero, used only during calibration
   * - vcl
     - in
     - vdda
     - clamp reference, 1.4 V, shared by the array and decoupled off the column
   * - vcal
     - in
     - vdda
     - calibration reference, vcl − 0.3 V
   * - vref
     - in
     - vdda
     - comparator's high reference, the clamp level on a line of its own that carries no clamp current
   * - iref
     - in
     - vdda
     - bias current, 20 uA sourced into the pin
   * - code4 to code0
     - in
     - vddd
     - trim code from cal_sar
   * - test
     - in
     - vddd
     - the comparator's test window from cal_sar (its output cmp_test), high from the falling clock edge before a test pixel to the one inside it
   * - en
     - in
     - vddd
     - comparator enable from cal_sar
   * - rst_n
     - in
     - vddd
     - the logic's reset; while it is low the PMOS follower's bias filter is bypassed and its bias line is driven by the start-up copies
   * - cmp
     - out
     - vddd
     - comparator decision to cal_sar
   * - vdda, vddd, vssa
     - supply
     -
     - 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground
   * - vdrv
     - supply
     -
     - drive rail of the switch drivers, level shifters and comparator, from the array's regulator

Timing
------

A pixel takes 200 ns and has two phases of 100 ns, the reference phase first. The clocks swing 0 to vdrv with 1 ns edges through 200 Ohm in the testbenches, each edge centred where the table puts it. Edges that fast keep the Miller kick on each driver's input under 50 mV. The logic's clock is the pixel clock. The testbenches' pixel is a source with 1 ns edges behind 5 kOhm and the column's 0.5 pF. The pixel must change level only where the pix row puts it, because a pixel that changes level at the start of a phase leaves the column unsettled when fr falls, and the channel then fails the crosstalk row.

.. list-table::
   :header-rows: 1

   * - signal
     - high, or level, in each phase or pixel
     - purpose
   * - pix
     - reset level from 180 ns of the pixel before, signal from 82 to 180 ns of the pixel
     - the column settles before fr falls in each phase
   * - fr
     - 0 to 7.5 ns of each phase
     - empties Cf
   * - fi
     - 0 to 77.5 ns of each phase
     - window: the filter charges Cf for T1 = 70 ns after fr falls
   * - cl
     - 0 to 97.5 ns of the pixel
     - clamps the reference phase's level to vcl
   * - shr
     - 60 to 70 ns of the pixel
     - resets the hold node before sh closes
   * - sh
     - 72 to 197.5 ns of the pixel
     - tracks the clamp node and holds the signal phase's result for the next pixel
   * - strobe
     - 56 to 59.5 ns of the pixel
     - comparator decision on the held result
   * - az
     - 5 to 49.5 ns of the pixel
     - comparator auto-zero on a dark pixel

.. image:: waveform.png
   :alt: clocks, pixel, filter node and output over a dark and a 0.6 V pixel

The output of pixel n is held on out during pixel n + 1 and is sampled by the ADC at 56 ns into that pixel. The figure comes from the waveform bench at typical, code 16, on the extracted core, and the plots of this page are drawn by scripts/plots.py (make plots, run at commit 07954c4).

Electrical characteristics
--------------------------

The figures of this table come from the CI run (.ci/run) on a clean clone of commit fb81cc3, except the string span, which comes from the core's own configuration. Typical is the typical corner, and worst is the worst over typ, slow, fast and slow_cold where the row is judged at every corner. The corners are typ (tt, typical passives, 3.3 V, 27 °C), slow (ss, wcs passives, 3.0 V, 85 °C), fast (ff, bcs passives, 3.6 V, −20 °C) and slow_cold (ss, wcs passives, 3.0 V, −20 °C).

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - typical
     - worst
     - where
     - from
   * - gain after calibration, typical
     - 0.49 to 0.51 V/V
     - 0.4987
     - 0.4987
     - typ
     - extracted core
   * - gain after calibration, every corner
     - 0.49 to 0.51 V/V
     - 0.4987
     - 0.4962 to 0.5017
     - slow (0.4962)
     - extracted core
   * - gain after calibration, 8 mismatch seeds at typ and slow
     - 0.49 to 0.51 V/V
     -
     - 0.4951 to 0.5014
     - slow, seed 8
     - extracted core
   * - calibration time
     - at most 64 pixel clocks
     - 20
     - 20
     - every corner
     - extracted core and logic
   * - output change for a 50 mV reset shift, input-referred
     - at most 0.5 mV
     - 0.062 mV
     - 0.171 mV
     - slow
     - extracted core
   * - dark pixel after a 0.6 V pixel, input-referred, channel started at its operating point
     - at most 0.6 mV (stretch 0.12 mV, missed after a power-up)
     - 0.011 mV
     - 0.107 mV
     - fast
     - extracted core
   * - integral nonlinearity, 0 to 0.6 V, endpoint
     - at most 1 % of 0.6 V
     - 0.054 %
     - 0.054 %
     - typ
     - extracted core
   * - input-referred noise at 5 MS/s, estimate from .noise
     - at most 300 uV rms (stretch 200)
     -
     - 187.2 uV rms
     - slow, 3.0 V, 85 °C
     - model on block spectra, extracted core
   * - analog power, vdda and vdrv, comparator idle
     - at most 3.5 mW
     - 3.16 mW
     - 3.53 mW
     - fast (not a limit)
     - extracted core
   * - comparator offset, mean plus 3 sigma of 30 seeds
     - at most 3.0 mV
     - 0.540 mV
     - 0.540 mV
     - typ
     - schematic
   * - buffer phase margin into 2 pF
     - at least 60 deg
     - 73.3 deg
     - 71.4 deg
     - fast
     - schematic
   * - model against transistors on gain, same corner and code
     - at most 1 %
     - 0.033 %
     - 0.020 to 0.068 %
     - slow_cold (0.068 %)
     - model against extracted core
   * - lambda at the calibrated code (own row)
     - 1.2 to 1.4
     - 1.262
     - 1.235 to 1.284
     - slow (1.235)
     - extracted core
   * - final code (own row)
     - 3 to 28
     - 16
     - 6 to 24
     - fast (6)
     - extracted core
   * - largest gate voltage (own row)
     - at most 3.3 V
     - 3.147 V
     - 3.251 V
     - fast
     - extracted core
   * - string span, lambda at codes 0 and 31
     - at most 1.0, at least 1.7
     - 0.955, 1.871
     -
     - typ
     - extracted core alone
   * - search logic bench failures, unknowns after reset
     - 0, 0
     - 0, 0
     -
     - RTL
     - logic in Icarus
   * - routing violations, setup and hold slack, 5% derate
     - 0, at least 0 ns
     - 0, 9.14 ns, 0.158 ns
     -
     - slow and fast 1.2 V libraries
     - stock OpenROAD flow

The crosstalk figures come from the chain bench, which starts the channel at its DC operating point, so they hold for a channel started there. After a power-up from zero supplies, as a chip starts, a dark pixel after a 0.6 V pixel still meets the 0.6 mV row but misses the 0.12 mV stretch row.

Calibration
-----------

While the logic's reset is held, the PMOS follower's bias filter is bypassed, and nine copies of the bias diode branch (biasstart) are switched onto its line, so its 6 pF settles within the supply ramp rather than through its 70 kOhm. Both are switched off when reset is released, so the settled bias is that of the bias cell alone. After reset the logic sets code 16 and enables the comparator. Each bit takes three pixels. In the dark pixel the channel reads no signal. In the test pixel the logic raises its output test to the array, whose pixel makes the 0.6 V step, and the comparator stores the dark pixel's held output against vref on its input capacitors (az). The comparator's own window, cmp_test on the channel's test pin, changes at the falling clock edges half a pixel ahead of the array's test, so it is settled through the test pixel's az and through the az and strobe of the pixel after it. The array's test follows the rising edge, and through the level shifter at slow it fell just as the next pixel's az rose 5 ns after that edge. In the third pixel the comparator strobes the test pixel's held output against the 0.3 V reference step of vcal, so the channel's untrimmed offset drops out, and the logic sets the next trial code at the falling clock edge, 100 ns before the next bit's dark pixel. Both compared pixels therefore run on the settled trial code. Gain rises with code, and the search ends on the largest code whose step does not exceed the reference. Five bits take 15 pixels after 4 settling pixels, so done rises at pixel 20 of the 64 allowed. The code is kept until the next reset.

.. list-table:: Calibration schedule, in pixels after reset
   :header-rows: 1

   * - bit
     - dark pixel
     - test pixel
     - strobe, and the next code at 100 ns
   * - 4
     - 5
     - 6
     - 7
   * - 3
     - 8
     - 9
     - 10
   * - 2
     - 11
     - 12
     - 13
   * - 1
     - 14
     - 15
     - 16
   * - 0
     - 17
     - 18
     - 19

.. image:: gain_code.png
   :alt: gain against trim code at each corner

.. list-table:: Calibration in the CI run of commit fb81cc3, extracted core
   :header-rows: 1

   * - corner
     - gain before trim
     - code
     - gain after trim
     - lambda
     - clocks
   * - typ
     - 0.4989
     - 16
     - 0.4987
     - 1.262
     - 20
   * - slow
     - 0.4509
     - 24
     - 0.4962
     - 1.235
     - 20
   * - fast
     - 0.5469
     - 6
     - 0.5017
     - 1.284
     - 20
   * - slow_cold
     - 0.4561
     - 23
     - 0.4966
     - 1.261
     - 20

The calibration bench prints the step that each bit compares, read as the comparator stores it. In the CI run every decision at the four corners fell on the right side of the designed 301.2 mV trip, the closest being a 301.07 mV step accepted at fast and a 301.71 mV step rejected at slow. Over the 16 mismatch samples the gain after trim was 0.4951 to 0.5014 V/V, on code 16 at typ and on code 24 or 25 at slow. An earlier run had tripped 5 to 8 mV high at slow, because the array's test signal, shifted to vdrv, fell just as the strobing pixel's az rose and half closed the input resets. The comparator now takes its own test window from the logic's falling-edge flops (the comparator-trip note), and a straight line through the decisions at slow puts the channel's trip at 301.18 mV.

The gain curves in the figure come from the behavioural model, whose parameters the model bench measures at each corner from short block decks (the followers' gains and output resistances, lambda per code, the clamp divider, the hold and window switches' injection and the buffer's gain and settling). The model's own search ends on 15, 24, 5 and 23 at typ, slow, fast and slow_cold, within one code of the transistors' search. At that code the bench runs the transistor chain with the extracted core, and the model's gain is within 0.020 % to 0.068 % of it (CI run of commit fb81cc3). The untrimmed output offset is not trimmed and not binding. It is −9.4 to −20.1 mV at code 25 over the four corners.

Noise
-----

The noise figure is an estimate. ngspice has no periodic noise analysis, so each phase is held in its static switch state and its spectrum taken with .noise. The model samples the filter input's noise through the reset-RC window of both phases, adds the followers' noise as stored on the clamp and hold capacitors, and adds each sampling capacitor's kT/C analytically. For white noise of one-sided density S at the filter input the window gives sigma² = S·lambda·(1 + e^−lambda)/(2·T1·(1 − e^−lambda)) over both phases. The estimate is made at the slow corner, 3.0 V and 85 °C, at the code that the noise bench's own search on the chain's gain finds there, and the bench prints that code and its lambda with the figure.

.. image:: lambda_sweep.png
   :alt: noise against lambda and pixel rate

.. list-table:: Noise terms at slow, 3.0 V, 85 °C, code 24, lambda 1.251, input-referred, estimate on the extracted core and the other cells' schematics (CI run of commit fb81cc3)
   :header-rows: 1

   * - source
     - uV rms
   * - filter resistor and switches, 2kT/Cf over both phases
     - 94.7
   * - input follower through the reset-RC window
     - 53.0
   * - PMOS follower, both samples, without the switches' own noise
     - 73.8
   * - clamp, kT/C
     - 47.2
   * - hold, kT/C
     - 70.5
   * - buffer into the ADC load
     - 103.2
   * - total
     - 187.2

The figure meets the 300 uV row and the 200 uV stretch row. Each switch's thermal noise is counted once, in the kT/C terms. The PMOS follower's term is read from .noise with the clamp, hold and filter reset switches closed, so the bench takes their own noise out of it from ngspice's per-device noise (19.4, 50.3 and 17.1 uV of the 93.0 uV read with them in) and prints how it counted them.

The estimate was checked once in time by make noise-time (doc/noise_time.md): the transistor chain at slow, code 23, with seeded equivalent noise sources sized from .noise at each block's input and the kT/C of every sampling switch, 780 dark pixels in three seeded runs. On the drive rail (make noise-time at commit 314eb9c, with the extracted core before the bypass gates' slew-limited drivers, which do not switch while the code is held) it gave 184.5 uV rms, 95% interval 175.8 to 194.2 uV, against an estimate of 187.8 uV in the same run. Before the drive rail it had given 184.0 uV against 187.1 uV. The model's sweep (make lambda-sweep at commit 07954c4, before this change) gives 187 uV at 5 MS/s, 212 uV at lambda 1.0 and 161 uV at lambda 1.9, and grows from 183 to 193 uV over 1 to 10 MS/s.

Device voltages
---------------

The kit rates its thick-oxide gates at 3.3 V. The followers, the buffer and the bias stay on vdda, where no device sees more than 3.0 V. Every switch driver, every level shifter and the comparator run on vdrv, at most 3.2 V, with 1 ns clock edges that keep each driver's input within 2 mV of the rail, and every device that sees the full swing has its rated length. The chain bench records the largest \|VGS\| and \|VGD\| of every transistor over its run, and the project's row gate_voltage holds the larger at 3.3 V or less at every corner.

.. list-table:: Largest gate voltage in the chain bench, code 25 held, extracted core and the other cells' schematics (CI run of commit fb81cc3)
   :header-rows: 1

   * - corner
     - vdda, vdrv
     - largest \|VGS\| or \|VGD\|
     - device
   * - typ
     - 3.3 V, 3.1 V
     - 3.147 V
     - comparator, test inverter PMOS (MTBP)
   * - fast
     - 3.6 V, 3.2 V
     - 3.251 V
     - hold, switch driver PMOS (MP2)
   * - slow
     - 3.0 V, 2.95 V
     - 3.011 V
     - comparator, test inverter NMOS (MTBN)
   * - slow_cold
     - 3.0 V, 2.95 V
     - 3.001 V
     - comparator, test inverter PMOS (MTBP)

When the trim code changes during calibration, each bypass gate is driven by its own slew-limited driver (gatedrive), a weak pre-driver into an output inverter with a 6 by 6 um MIM Miller capacitor, so a bypass gate swings in about 3.5 ns and kicks the string by 0.4 V instead of 1.2 V. The code_change bench (signoff/records.toml, the extracted core alone, 0.3 ns code edges, every change the search makes and all five bits at once) gives at most 3.292 V at fast, on bit 3's level shifter pull-down, and 3.057 V at slow_cold, where every bypass gate settles within 1% in 18.6 ns (runs outside CI on the core of the merged level shifter change). One case stays above the rating and is listed as open: with the comparator enabled at ss, 3.6 V and −20 °C, its output latch reaches 3.315 V.

The drive rail's regulator only sources current. The channel draws 13.3 to 17.2 uA from vdrv over the chain's pixels in the CI run of commit fb81cc3, and its smallest pixel average is 11.8 uA (row vdrv_source_only). The power-up benches (make powerup, run outside CI on commit 9535e2f with the extracted core and the other cells' schematics, and not repeated since the bias start-up cell, the comparator's input bleeds and the bypass gates' drivers were added) ramp vdda first and then vdrv first at slow and fast. The largest forward voltage of any transistor's junction was 0.46 V, at fast. With the clocks stopped after power-up the channel draws 0.002 to 0.009 uA from vdrv, and during the ramps vdrv's source sees at most 9.7 uA returned for a moment, which the rail's decoupling takes.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the supply, temperature and passive ranges that the four corners leave out. The crossings record (doc/crossings.md, generated by make crossings at commit 12a94cd, with the extracted core before the bypass gates' slew-limited drivers and the other blocks on their schematics) holds the run and every figure. vdrv follows each crossing's vdda as the corners set it (3.2 V at 3.6 V, 2.95 V at 3.0 V).

Every block kept working at every crossing, and every row was met there except the power row at 3.6 V with ff devices, where the channel draws 3.52 mW against 3.5 mW. The specification states power at the typical corner, and CI judges it there. As at the corners, the crosstalk column holds only for a channel started at its operating point. The largest gate voltage was 3.254 V, on the comparator's test inverter PMOS (MTBP) at ss, wcs, 3.6 V and −20 °C, with the comparator idle as in the chain bench.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - gain after trim
     - lambda
     - reset shift
     - crosstalk
     - INL
     - buffer 2 gamma
     - largest gate voltage
   * - ss, wcs, 3.6 V, −20 °C
     - 23
     - 0.4990
     - 1.272
     - 0.349 mV
     - 0.070 mV
     - 0.040 %
     - 1.57
     - 3.254 V
   * - ff, bcs, 3.0 V, 85 °C
     - 7
     - 0.5001
     - 1.269
     - 0.208 mV
     - 0.014 mV
     - 0.085 %
     - 1.97
     - 2.995 V
   * - ff, bcs, 3.6 V, 85 °C
     - 7
     - 0.5011
     - 1.273
     - 0.071 mV
     - 0.029 mV
     - 0.023 %
     - 1.97
     - 3.247 V
   * - ss, bcs, 3.0 V, 85 °C
     - 7
     - 0.4980
     - 1.259
     - 0.250 mV
     - 0.014 mV
     - 0.085 %
     - 1.99
     - 3.011 V
   * - ff, wcs, 3.6 V, −20 °C
     - 22
     - 0.4960
     - 1.252
     - 0.131 mV
     - 0.019 mV
     - 0.030 %
     - 1.53
     - 3.241 V

Calibration took 20 pixel clocks at every crossing. The buffer's phase margin was 72.3 to 74.1 deg and its settling residual at most 82 uV, at ff, bcs, 3.6 V and 85 °C, against 100 uV. The first cut of the bypass switches missed the reset rejection at ss, wcs, 3.6 V and −20 °C (0.66 mV), which led to the present bias and switch sizes. The buffer's own noise budget (2 gamma at most 2.8) missed at 3.0 V and 85 °C with bcs passives before the buffer took 3 pF of its own load, and now holds at 1.99 or less.

Layout
------

The core (lowpass, trim string, level shifters and clamp) is drawn in Magic Tcl. The rppd units form one interdigitated row with a dummy at each end and the binary groups placed common-centroid. Cf and Ccl are cap_cmim arrays, and the switches, shifters and the bypass gates' drivers, each with its Miller capacitor beside it, stand in a strip below. The core is about 667 um wide and 54,816 um² by signoff's count (CI run of commit fb81cc3). It passes the kit's DRC and LVS, and every row of the channel is simulated on its extracted netlist, capacitance only.

.. image:: layout.png
   :alt: the drawn core

Not verified
------------

The following are not covered by any run of this work.

- Noise in the time domain. ngspice's devices are silent in transient, so the noise figures are estimates from .noise of each phase, combined by the model.
- Resistance of the drawn core's wiring. The core is extracted with capacitance only, and every other block is a schematic with estimated wire loads.
- Mismatch beyond the gain (8 fixed seeds at typ and slow) and the comparator's offset (30 seeds at typ). The reset rejection, crosstalk and linearity rows ran without mismatch.
- Crosstalk after a power-up from zero supplies. No bench measures it, so the electrical table gives no figure for it.
- Supply and substrate noise, supply rejection, ESD, ageing and the layout of every block but the core.
- The routed search logic's gate-level netlist. The logic is simulated as RTL through d_cosim, and its routed layout is judged by the flow's static timing only.
- Retrimming after start-up. The code found at power-up is kept, so a temperature drift after calibration is not tracked.
- The two-channel version for differential readout.
