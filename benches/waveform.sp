urbcds waveforms for the datasheet: a dark pixel, then a 0.6 V pixel, at the typical calibrated code
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-5 rshunt=1e13

* pixel 6 dark, pixel 7 at 0.6 V
vpix pix_s 0 pwl(0 2.4 1482n 2.4 1483n 1.8 1580n 1.8 1581n 2.4)
rpix pix_s pix 5k
cpix pix 0 0.5p

.include $ROOT/benches/include/static_inputs.sp
.include $ROOT/benches/include/code_typ.sp

xdut pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 test en cmp rst_n vdda vdrv vddd 0 urbcds
cadc out 0 2p
ccmp cmp 0 10f

.tran 0.2n 1900n
.save v(out) v(pix) v(xdut.lpf_in) v(xdut.lpf_out) v(xdut.hold) v(fr) v(fi) v(cl) v(shr) v(sh) v(strobe) v(az)

.meas tran out_dark find v(out) at=1456n
.meas tran out_signal find v(out) at=1656n
.meas tran step_mv param='(out_dark-out_signal)*1000'

.control
run
wrdata waveform.txt v(pix) v(xdut.lpf_in) v(xdut.lpf_out) v(xdut.hold) v(out) v(fr) v(fi) v(cl) v(shr) v(sh) v(strobe) v(az)
quit
.endc
.end
