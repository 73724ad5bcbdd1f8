* supplies; five pixels pass before the first one measured; vcl and vcal are the array's shared reference rails, decoupled off the column
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 20u
vcl_src vcl_s 0 1.4
rcl vcl_s vcl 10
ccl vcl 0 1n
vcal_src vcal_s 0 1.1
rcal vcal_s vcal 10
ccal vcal 0 1n

* the hold node and the idle comparator's inputs start at vcl, as after a hold reset and an auto-zero;
* between open switches they have no DC path, and without this the operating point fails and ngspice
* falls back to a transient one
.ic v(xdut.hold)=1.4 v(xdut.xcomp.xp)=1.4 v(xdut.xcomp.xn)=1.4

.include $ROOT/benches/include/clocks.sp

* code 25, near the slow corners' calibrated code, where the bypass switches carry the most of the string; comparator off
vc4 c4_s 0 {vddd}
rc4 c4_s code4 200
vc3 code3 0 {vddd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 {vddd}
vtest test 0 0
ven en 0 0
