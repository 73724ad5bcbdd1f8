urbcds start-up calibration: supplies from zero, the search through d_cosim, gain before and after
.include $ROOT/benches/include/channel.sp
.include $ROOT/benches/include/lambda.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
* 10 TOhm on every node lets the operating point converge at the fast corner, -20 C
.option method=gear reltol=1e-4 rshunt=1e13
* klu shortens the run on the extracted core; the noise decks keep the default solver, since klu breaks .noise
.option klu

.include $ROOT/benches/include/cal_run.sp

* a 1 ns step cap in place of the 0.2 ns default moves gain and lambda by under 1e-4
.tran 0.2n 5470n 0 1n
.save v(out) v(xdut.lpf_out) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)

.include $ROOT/benches/include/cal_meas.sp
* lambda at the final code, from the reference phase of the last pixel (fr falls at 5208 ns)
.meas tran filter_a find v(xdut.lpf_out) at=5216n
.meas tran filter_b find v(xdut.lpf_out) at=5236n
.meas tran filter_c find v(xdut.lpf_out) at=5256n
.meas tran lambda_cal param='lambda(filter_a, filter_b, filter_c)'
.end
