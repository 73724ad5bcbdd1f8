# Overstress record in the chain bench

The chain bench records the largest |VGS|, |VGD| and |VDS| of every transistor in the channel. scripts/overstress.py walks the hierarchy below xdut and writes build/overstress/probes.sp. That file saves the vgs and vds operating-point variables of each PSP device (for example `@n.xdut.xsfn.xm1.nsg13_hv_nmos[vgs]`). Its control section runs the transient and prints vgs_max_v, vgd_max_v and vds_max_v, followed by a line naming the device that holds each one.

## Seen
- The first run with the control section lost vcl_level and offset_mv. ngspice reported that it had no vector v(vcl).
- In batch mode, ngspice ran the whole transient a second time once the control section had finished.
- A `.save` of a device that does not exist leaves a zero-length vector, and ngspice gives no warning.
- PSP never reports a negative vds. In a single-transistor deck with V(d) = 0, V(s) = 1 V and V(g) = 2 V, an NMOS read vgs = 2.0 V and vds = 1.0 V.
- At the fast corner, runspice ran the chain at vdda = 3.3 V and vddd = 1.2 V (see the initial transient solution in run.log). The corner's `.param vdd=3.6` sits above the deck's own `.param vdd=3.3 vddd=1.2`, and the deck's line wins.

## Cause
In a batch run, ngspice also saves the nodes read by the deck's measures. A run started from a control section saves only what the `.save` lines list. After a control section, a batch run simulates the deck again unless the section ends with `quit`. PSP swaps source and drain whenever the drain voltage reverses, and reports vgs and vds in that order.

## Fix
The script reads the deck's measures and saves the vectors they use, and the control section ends with `quit`. For each device, the control section sets the maximum to -1 before reading it. When a vector was not recorded, the `let` fails and the -1 remains, so the run stops with an error and exit code 1. The PSP swap is kept. vgs_max_v and vgd_max_v are therefore taken from the terminals acting as source and drain, not from the terminals by their names. Their larger value is the largest gate voltage to either terminal, and vds_max_v does not depend on the swap. The 3.6 V figures in the table come from a copy of the fast deck in which the corner's parameters are repeated after the deck's own, as the signoff deck does. The runner has since been changed to do the same (see the note on hand runs and the corner's supply).

| figure | fast as run by runspice (3.3 V) | fast at 3.6 V | device |
|---|---|---|---|
| vgs_max_v | 3.353 V | 3.658 V | xdut.xcore.xlpf.xmw |
| vgd_max_v | 3.351 V | 3.656 V | xdut.xcore.xlpf.xmw |
| vds_max_v | 3.356 V | 3.652 V | xdut.xsh.xmp5 |
