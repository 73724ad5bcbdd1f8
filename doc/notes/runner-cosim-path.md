# make cal in a clone under a mixed-case folder

## Seen
`make cal CORNER=ss TEMP=-20` in a fresh clone under /tmp/tmp.l5yitnprI9 ended with code 0, no `done` and a failed cal_clocks measure, while signoff's run of the same bench at slow_cold ended on code 25.

## Cause
ngspice lowers the case of the path in d_cosim's sim_args. The runner passed the compiled logic's absolute path, so Icarus found no file, and d_cosim only warned about mismatched port counts and went on with every output low. signoff links the compiled file into its run folder and was not affected.

## Fix
The runner links each sim_args file into the run folder and names it there by a lower-case relative path. It also treats d_cosim's warnings about mismatched port counts, and its messages about files it cannot open, as a failed run.
