urbcds core at trim code changes: largest gate voltage of every device and settling of the bypass gates
.include $ROOT/build/core/channel_core.spice
.include $ROOT/build/xschem/lvlshift.spice

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-4 rshunt=1e13

* supplies as the channel has them
vddd vddd 0 {vddd}
vdrv_src vdrv_s 0 {vdrv}
rdrv vdrv_s vdrv 10
cdrv vdrv 0 1n
vcl vcl 0 1.4
vclin cl_in 0 2.0

* the follower's levels for a dark and a 0.6 V pixel through its 960 Ohm output resistance, every pixel
vpix level 0 pwl(0 1.35 82n 1.35 84n 0.75 180n 0.75 182n 1.35 200n 1.35) r=0
rsrc level lpf_in 960

* the core's clocks as in the channel
vfr fr_s 0 pulse({vdrv} 0 7.25n 1n 1n 91.5n 100n)
rfr fr_s fr 200
vfi fi_s 0 pulse({vdrv} 0 77.25n 1n 1n 21.5n 100n)
rfi fi_s fi 200
vclamp cl_s 0 pulse({vdrv} 0 97.25n 1n 1n 101.5n 200n)
rclamp cl_s cl 200

xdut lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl vdrv vddd 0 core
* the follower's gate on the filter node
csp lpf_out 0 20f

* code sources, windows, probes and the run, written by scripts/code_change.py for the netlist simulated
.include $ROOT/build/code_change/sequence.sp
.end
