urbcds core span: lambda at codes 0 and 31, the core alone
.include $ROOT/benches/include/lambda.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-5 rshunt=1e13

vdrv vdrv 0 {vdrv}
vddd vddd 0 {vddd}
vcl vcl 0 1.4
vclin cl_in 0 2.0

* the core's clocks, 0 to vdrv through 200 Ohm; 1 ns edges keep each driver's input kick small
vfr fr_s 0 pulse({vdrv} 0 7.5n 1n 1n 91n 100n)
rfr fr_s fr 200
vfi fi_s 0 pulse({vdrv} 0 77.5n 1n 1n 21n 100n)
rfi fi_s fi 200
vclamp cl_s 0 pulse({vdrv} 0 97.5n 1n 1n 101n 200n)
rclamp cl_s cl 200

* the follower's dark level through its 960 Ohm output resistance (sfn at typical, 2.4 V pixel)
vlevel level 0 1.5
rsrc0 level in0 960
rsrc31 level in31 960

* the PMOS follower's gate loads the filter node with 18 fF (ac, typical)
xlow in0 filter0 cl_in out0 fr fi cl 0 0 0 0 0 vcl vdrv vddd 0 core
xhigh in31 filter31 cl_in out31 fr fi cl vddd vddd vddd vddd vddd vcl vdrv vddd 0 core
csp0 filter0 0 20f
csp31 filter31 0 20f

.tran 0.1n 300n
.save v(filter0) v(filter31)

* second pixel's reference phase, fr falls at 208 ns
.meas tran low_a find v(filter0) at=216n
.meas tran low_b find v(filter0) at=236n
.meas tran low_c find v(filter0) at=256n
.meas tran high_a find v(filter31) at=216n
.meas tran high_b find v(filter31) at=236n
.meas tran high_c find v(filter31) at=256n
.meas tran lambda_code0 param='lambda(low_a, low_b, low_c)'
.meas tran lambda_code31 param='lambda(high_a, high_b, high_c)'
.end
