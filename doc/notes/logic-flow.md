# The search logic through the stock OpenROAD flow

## Flow
The search (module cal_sar) is placed and routed by the kit's stock OpenROAD-flow-scripts for ihp-sg13g2, as installed, on one thread. flow/run.sh writes three small hooks into the run's own folder and calls the flow's Makefile with flow/config.mk, from synthesis through the filled GDS. The hooks put the routing tracks on the cells' grid, set the global router's layer adjustment to 0.3, and read the constraints again once the clock tree is built, so that timing repair sees port budgets measured from the tree's mean arrival. The stock repair after the tree is skipped for that reason and the hook runs it instead.

Both Liberty corners of the 1.2 V supply are loaded in every step, so that the flow repairs setup and hold at both:

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

## Constraints
The logic runs on the 5 MHz pixel clock. It is constrained at 20 MHz (a 50 ns period), so every path keeps a margin of four over the pixel period. Inputs (cmp, rst_n) and outputs (code, test, en, done) are given half the constrained period against the mean clock arrival, and no minimum delay, although the comparator holds its result for most of a pixel. Hold is therefore repaired at the ports as on an ordinary synchronous interface. Every cell and net delay is derated by 5%, early and late.

## Figures
The bench flow prints three figures, read from the flow's own reports of the final routed and extracted design:

| Figure | Source |
|---|---|
| route_violations | the detailed router's violation count, which must agree with its marker report, plus the nets of the last antenna check |
| setup_slack_ns | the final report's worst setup slack over both corners |
| hold_slack_ns | the final report's worst hold slack over both corners, removal checks included |

The bench fails without printing a figure when a report is missing or does not parse, when the final constraints lack the 5% derates, or when either corner is absent from the final report.

## Results
`make flow` (signoff sim on the configuration's bench flow, one core) ran in 4.5 minutes:

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 24.08 |
| hold_slack_ns | 0.156 |

The worst setup path runs from rst_n to a register's recovery check at the slow corner, and the worst hold path from rst_n to a removal check at the fast corner. Register-to-register paths have 48.5 ns of setup slack. The design holds 69 cells besides the fill, 13 of them registers. Note that the detailed router cleared its last violation (clk against VDD on Metal3) only at its 19th pass, so the flow's default limit of 64 passes is kept.

The flow's KLayout DRC and LVS targets are not part of the bench and were not run.
