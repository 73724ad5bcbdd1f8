Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. They
worked concrete cases by hand and reported faults that they could show. The table keeps each finding, the
fix that the design carries, and the bench or run that covers it. A later reading of the plan added case
C1, on the comparator's auto-zero. The review of the first landed channel (L1 to L7) and a reading of the
changed plan by one reviewer who had only the specification and that plan (D1 to D6) follow in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Clamp and hold sampled the still-moving filter output with different lags, so a 50 mV reset
       shift moved the output by 0.7 to 2 mV and the dark level moved with the code.
     - serious
     - Window switch fi ends each phase and holds the filter node; cl and sh open 20 ns later.
     - chain bench, row reset_rejection at every corner
   * - R2
     - Csh carried the previous pixel into the next dark pixel (0.6 to 1.3 mV).
     - serious
     - Hold reset shr to vcl from 60 to 70 ns, before sh closes on the clamped node.
     - chain bench, row crosstalk
   * - R3
     - The follower's output resistance was not counted in the string, so at slow the search ran out
       of code.
     - serious
     - The trim string is set with the follower, window switch and bypass switches counted, and with
       the bypass switches' channel capacitance placed at the follower's end of the string.
     - cal bench at slow and slow_cold (final code must stay below 31)
   * - R4
     - The comparator's reference was half a step small, so the search ended 0.5 to 1.5 steps low.
     - serious
     - Cref is half a trim step larger than Cin.
     - cal bench (row gain, 8 mismatch samples in gain_mismatch); the logic's own bench is not built yet
   * - R5
     - A one-unit Csh slip could not fail the noise row.
     - serious
     - The planted fault writes Csh ten times small.
     - planted fault csh_small in signoff/urbcds.toml, which must fail the noise row
   * - R6
     - The SFP-well fault could not fail the inl row.
     - serious
     - The planted fault is aimed at function_typ.
     - planted fault sfp_well in signoff/urbcds.toml, which must fail function_typ
   * - R7
     - The buffer's noise was budgeted 40% low.
     - moderate
     - The buffer drives 5 pF, 3 pF of it its own, and its noise stays under 2.8 kT/(3 pF) at every corner and crossing.
     - noise command, entry noise_buffer_uv
   * - R8
     - Gates see 3.6 V at the fast corner, beyond the kit's 3.3 V rating.
     - moderate
     - Switch drivers, level shifters and the comparator run on the drive rail vdrv (at most 3.2 V),
       with rated lengths wherever its full swing appears (M2).
     - chain bench, row gate_voltage at every corner, and make crossings
   * - R9
     - The bench pixel was not settled at the start of the reference phase.
     - moderate
     - The bench pixel returns to reset at 180 ns.
     - chain bench, row crosstalk
   * - R10
     - Curvature before the clamp turns into reset sensitivity (8 e 50 mV).
     - moderate
     - Follower bodies tied to their sources, bypass switches sized to a few percent of their
       segments.
     - chain bench (reset_rejection on the 0.6 V pixel), inl bench
   * - R11
     - The trim step is 1.04% at slow, so quantization takes up to 0.61%.
     - moderate
     - The comparator is designed for 1.5 mV 3-sigma.
     - comp bench (row comp_offset), cal bench at slow
   * - R12
     - The model check mixed T1 with the paper's f_s form, 25% off in variance.
     - moderate
     - The closed form is written in T1 and checked at lambda = 1, T1 = 70 ns, and for the
       square-root growth at T1 = 0.35/f_s.
     - tests of the noise window (make model)
   * - C1
     - az was neither in the timing table nor a bench clock, so a logic-driven az either wiped the
       stored dark level before the strobe or stored the test output itself.
     - serious
     - az is a 3.3 V bench clock from 5 to 50 ns; inside the comparator it is gated by the logic's
       test signal, so it closes only in test pixels, while the previous dark pixel is held. It starts
       5 ns late so that the AND cannot glitch while test changes at the pixel edge, and the strobe is
       gated with NOT test, so no decision is taken in a test pixel.
     - cal bench (function_typ); the comparator bench runs the same sequence
   * - L1
     - The filter ran at lambda 1.05 after calibration and its string spanned 0.81 to 1.44 at
       typical, where the specification asks 1.0 to 1.7 and a filter near 1.3.
     - serious
     - The string is 59 equal rppd units (2 um by 3.8 um) in groups of 1, 2, 4, 8 and 16 and a fixed
       part of 28, drawn interdigitated and common-centroid. Csh is 2.5 pF. The extracted core spans
       lambda 0.956 to 1.804 at typical (signoff run of signoff/urbcds_core.toml in this work).
     - rows span_low and span_high (signoff/urbcds_core.toml, extracted), lambda_cal (1.2 to 1.4) and
       cal_code_inside (3 to 28) at every corner, gain_mismatch
   * - L2
     - The noise estimate used code 16 at every corner.
     - serious
     - The noise command finds the slow corner's code by its own search on the chain's gain and prints
       noise_code and noise_lambda with its entries.
     - noise command at slow
   * - L3
     - lambda from held/level read about 0.1 low and moved with the pixel level.
     - moderate
     - lambda is T1/tau with tau from three equally spaced points of the filter node's charging curve,
       written once in the benches' lambda include and used by the span bench, the calibration bench
       and the noise command.
     - tests of the lambda measure (known tau, starting steps of either sign, a flat node)
   * - L4
     - A bright pixel kicked the follower's cascode bias, and the chain read 0.24 mV of crosstalk at
       typical and 0.44 mV at slow.
     - serious for the stretch row
     - vbnc comes from a 40 uA diode with 1.2 pF. Holding the bias lines with ideal sources showed that
       they carry under 0.03 mV of the crosstalk; the rest is the SFP output still settling when the
       8 ns filter reset opens. The chain, started at its operating point, read at most 0.107 mV in
       the CI run of commit fb81cc3 (fast). After a power-up the stretch row is missed (M10).
     - chain bench, rows crosstalk and crosstalk_stretch
   * - L5
     - The chain and linearity benches reached their operating point only through ngspice's transient
       fallback.
     - moderate
     - The floating hold node starts at vcl (.ic) and the idle comparator's inputs are bled to ref_hi,
       so the operating point converges at the four corners; the calibration bench and the noise command's search ramp
       their supplies from zero.
     - chain, inl and comp logs at the four corners
   * - L6
     - Sub-millivolt figures moved by 0.05 mV with the deck's line order at reltol=1e-4.
     - moderate
     - The chain, linearity and comparator decks run at reltol=1e-5; at slow a 1e-6 run differed by
       under 0.005 mV.
     - doc/notes/solver-tolerance.md
   * - L7
     - A hand-written runner repeated signoff's corner set-up.
     - moderate
     - The make targets call signoff sim; the runner is gone, and tests run ngspice on their own
       small decks.
     - make typ and make cal CORNER=ss TEMP=-20 from a fresh clone
   * - D1
     - With the bypass NMOS on the substrate, the switch resistance at the calibrated code rises with
       the pixel level through body effect. A hand calculation gave 0.39 mV of reset shift at
       slow_cold, code 25, against the 0.2 mV share; the chain at code 25 then read 0.66 mV at
       slow_cold and 0.59 mV at slow, over the 0.5 mV limit, while the chain at code 16 read 0.12 mV.
     - serious
     - Fixed. Three sizes of the bypass NMOS were run at code 25 first: the first size gave 0.59 and
       0.66 mV (slow, slow_cold), three times wider 1.00 and 0.89 mV, half size 0.51 and 0.60 mV.
       Probed chain runs then showed that the NMOS and PMOS pull the switch resistance in opposite
       directions with the level, and that an isolated p-well makes it worse. With the NMOS at half
       size and the PMOS at 0.8 of its first width, the chain at code 25 read 0.26 mV at slow,
       0.24 mV at slow_cold, 0.18 mV at typ and 0.19 mV at fast, on the extracted core in single
       signoff sim runs. The crossing of ss, wcs passives, 3.6 V and −20 °C then read 0.66 mV, because
       the NMOS gate drive follows vdda and the follower's cascode sat in triode at the low signal
       level. With the vbnc diode at 8 um and both bypass devices twice as wide (PMOS 3.9 times its
       NMOS) the chain read 0.43 mV there and 0.10 to 0.18 mV at the four corners.
     - chain bench, row reset_rejection at every corner at code 25, and the crossings run
   * - D2
     - The SFP's 420 ns source-bias filter is still settling during the first bit decisions after a
       real power-up.
     - moderate
     - None beyond the bench: the calibration bench ramps the supplies from zero and its gain after
       trim holds at every corner, which includes this drift.
     - cal bench at every corner
   * - D3
     - The trim step is about 1.26% at slow, larger than the 1.04% of the error table.
     - moderate
     - None yet; the comparator's reference offset stays at half the old step.
     - gain_mismatch at slow (8 samples)
   * - D4
     - The three-point lambda leaves out the window switch's injection and the reset pedestal, so a
       gain model built on it alone would miss by several percent.
     - moderate
     - The behavioural model carries the window switch's injection and the reset pedestal in its
       filter gain; lambda stays the noise and span definition.
     - row model_gain at every corner
   * - D5
     - The buffer's tail degeneration costs headroom at slow_cold, and its mirror resistors lower the
       mirror pole.
     - moderate
     - None: the buffer benches show 0.50 V across the tail device at slow_cold with a 1.45 V input and
       a phase margin of at least 71.6 deg at every corner.
     - buffer and buffer_settle benches at every corner
   * - D6
     - Ron times Csh of the hold switch is 1.1 ns at typical and up to 3 ns at slow_cold, above the
       plan's 1 ns.
     - minor
     - None: sh opens 20 ns after the hold, which leaves under 0.05 mV.
     - chain bench, row reset_rejection at slow_cold

Review of the signed-off channel
--------------------------------

The channel with its drawn core was run again from a clean clone, with every transistor's worst gate
voltage taken at the fast corner and at ss, 3.6 V, -20 C, and the calibration's decisions read at slow
(M1 to M9), and later with the pixel stepping at the phase starts and from zero supplies (M10). One
reviewer who had only the specification and the changed plan then read it against the locked rows (P1
to P4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The search applied each trial code at the first edge of the test pixel, so that pixel's reference
       phase ran on a moving filter node and its step read 3.5 to 4.5 mV small, against a dark pixel on
       the old code. At slow the search ended one code high, +1.16%.
     - serious
     - Each bit takes three pixels, dark, test and the strobing pixel, and the code changes at the falling
       clock edge of the strobing pixel, 100 ns before the next dark pixel, so both compared pixels run on
       the settled trial code. The comparator's high reference is a line of its own (vref). The logic
       bench's channel model reads a step small when a pixel ran on a code changed under 50 ns before
       it, which fails the old order. The comparator's test window (cmp_test) changes at the falling
       edges, since the rising-edge test raced the strobing pixel's az at slow and moved the trip 5 mV.
     - rows gain and gain_mismatch, logic_bench; the cal bench's step_b4_mv to step_b0_mv against the
       codes bench at slow
   * - M2
     - 122 of 324 transistors saw more than 3.3 V at ss, 3.6 V, -20 C, up to 3.87 V on the idle
       comparator's tail device.
     - serious
     - Switch drivers, level shifters and the comparator run on the drive rail vdrv, bench clocks swing
       0 to vdrv with 1 ns edges, the idle comparator holds or bleeds every node, and the level shifters'
       pull-downs are 0.6 um long. Each trim bypass gate has a slew-limited driver, so a code change
       keeps every device at 3.292 V or less. The enabled comparator's output latch still reaches
       3.315 V at ss, 3.6 V, -20 C, which stays open.
     - chain bench, row gate_voltage at every corner; make crossings; the code_change record bench
   * - M3
     - The noise command counted the clamp and hold switches' thermal noise twice, and nothing checked
       its combination in time.
     - moderate
     - Each switch is counted once, and the command prints how. make noise-time runs the chain with
       seeded equivalent noise sources.
     - row noise; make noise-time, recorded in the datasheet
   * - M4
     - The trim switches' n-well junctions are missing from the extracted core.
     - moderate
     - The wells are kit diodes on the core's nets, placed by the channel's decks because signoff
       refuses extra devices in the extracted core. Chain and cal were compared with and without them
       at slow and fast.
     - runs recorded in the note on the core's well junctions
   * - M5
     - Rows R8 and D4 of this table were stale.
     - minor
     - Both rows now name what covers them.
     - this table
   * - M6
     - CI took 37 minutes against the 30 aimed at.
     - moderate
     - Reset is released at the end of the supply ramp, so the longer calibration simulates the same
       5.47 us, and benches save only what they measure.
     - the CI time of each clean-clone run
   * - M7
     - The core is a third devices, and its bypass wiring weights the trim 1 : 2.2 : 4.5 : 9.1 : 18.1.
     - minor
     - None yet: the core is compacted, and its bypass wiring scaled with each segment, when the
       channel is drawn as one strip.
     - core.area_um2 and rows span_low and span_high
   * - M8
     - Chain and inl reached their operating point through ngspice's transient fallback at slow.
     - moderate
     - The idle comparator's nodes are held, so the operating point converges on its own.
     - chain and inl logs at every corner
   * - M9
     - The PMOS follower's filtered bias settled 4 to 8 us after power-up, after the first decision.
     - moderate
     - A PMOS switch shorts the filter resistor while the logic's reset is held, and nine switched
       copies of the bias diode branch drive the line with it, so the 6 pF settles within the supply ramp.
     - make startup at slow_cold and fast
   * - M10
     - A pixel stepping at each phase start fails the crosstalk row. After a power-up from zero
       supplies the stretch row is missed.
     - moderate
     - The datasheet gives the pixel's timing and states crosstalk from the operating point.
     - chain bench
   * - P1
     - The comparator's bias came from a PMOS on vdda, which would push about 10 uA into vdrv.
     - serious
     - The bias cell sinks the comparator's current with an NMOS into a PMOS diode on vdrv inside the
       comparator. No vdda diffusion touches a vdrv node.
     - chain bench, row vdrv_source_only; make powerup at slow and fast
   * - P2
     - Four pixels a bit would make each calibration run a third longer.
     - moderate
     - Three pixels a bit, and reset released at the end of the supply ramp.
     - row cal_clocks; the CI time
   * - P3
     - comp_resolve against 0.3 V would fail by construction, since CREF is sized 0.4% large.
     - moderate
     - The locked row measures the step about the designed trip point.
     - row comp_resolve, with the comparator's drawn cell
   * - P4
     - Two budgets of the plan were looser than the drawn cells' locked rows.
     - moderate
     - The plan's tables carry the built values and the rows' bounds.
     - rows sfp_gain and sh_inl, with the drawn cells
