* core: the reset RC lowpass with its trim, and the clamp

.subckt core lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl vdrv vddd vssa
xlpf lpf_in lpf_out fr fi t1 t2 t3 t4 t5 vdrv vssa lpf
xtrim lpf_in t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vssa trim

* trim code up to the switch gates; each gate has its own slew-limited driver
xls0 code0 d0 d0b vdrv vddd vssa lvlshift
xgd0 d0 c0 vdrv vssa gatedrive
xgd0b d0b c0b vdrv vssa gatedrive
xls1 code1 d1 d1b vdrv vddd vssa lvlshift
xgd1 d1 c1 vdrv vssa gatedrive
xgd1b d1b c1b vdrv vssa gatedrive
xls2 code2 d2 d2b vdrv vddd vssa lvlshift
xgd2 d2 c2 vdrv vssa gatedrive
xgd2b d2b c2b vdrv vssa gatedrive
xls3 code3 d3 d3b vdrv vddd vssa lvlshift
xgd3 d3 c3 vdrv vssa gatedrive
xgd3b d3b c3b vdrv vssa gatedrive
xls4 code4 d4 d4b vdrv vddd vssa lvlshift
xgd4 d4 c4 vdrv vssa gatedrive
xgd4b d4b c4b vdrv vssa gatedrive

xclamp cl_in cl_out cl vcl vdrv vssa clamp
.ends core
