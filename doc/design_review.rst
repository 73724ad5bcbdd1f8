Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. They
worked concrete cases by hand and reported faults that they could show. The table keeps each finding, the
fix that the design carries, and the bench or run that covers it. A later reading of the plan added case
C1, on the comparator's auto-zero.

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
     - not built yet (planted faults are pending)
   * - R6
     - The SFP-well fault could not fail the inl row.
     - serious
     - The planted fault is aimed at function_typ.
     - not built yet (planted faults are pending)
   * - R7
     - The buffer's noise was budgeted 40% low.
     - moderate
     - The buffer drives 3 pF, 1 pF of it its own, with an excess noise factor of 2.6 or less.
     - noise command, entry noise_buffer_uv
   * - R8
     - Gates see 3.6 V at the fast corner, beyond the kit's 3.3 V rating.
     - moderate
     - Rated lengths wherever the full swing appears. The per-device record of the largest voltages is
       not built yet.
     - pending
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
