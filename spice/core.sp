* core: the reset RC lowpass with its trim, and the clamp

.subckt core lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl vdrv vddd vssa
xlpf lpf_in lpf_out fr fi t1 t2 t3 t4 t5 vdrv vssa lpf
xtrim lpf_in t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vssa trim

* trim code up to the switch gates
xls0 code0 c0 c0b vdrv vddd vssa lvlshift
xls1 code1 c1 c1b vdrv vddd vssa lvlshift
xls2 code2 c2 c2b vdrv vddd vssa lvlshift
xls3 code3 c3 c3b vdrv vddd vssa lvlshift
xls4 code4 c4 c4b vdrv vddd vssa lvlshift

xclamp cl_in cl_out cl vcl vdrv vssa clamp
.ends core
