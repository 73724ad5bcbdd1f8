urbcds chain at code 25: gain, crosstalk, reset rejection, power
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
* 10 TOhm on every node lets the operating point converge at the fast corner, -20 C
* reltol=1e-5 because the rows compare held outputs to 0.01 mV, and at 1e-4 the time steps alone move them by 0.05 mV
.option method=gear reltol=1e-5 rshunt=1e13

* pixel: 2.4 V reset through 5 kOhm into the 0.5 pF column
* pixels 6 dark, 7 at 0.6 V, 8 dark, 9 and 10 with the reset 50 mV up, 12 and 13 with it 50 mV down
vpix pix_s 0 pwl(0 2.4 1282n 2.4 1283n 1.8 1380n 1.8 1381n 2.4 1580n 2.4 1581n 2.45
+ 1882n 2.45 1883n 1.85 1980n 1.85 1981n 2.4 2180n 2.4 2181n 2.35 2482n 2.35 2483n 1.75 2580n 1.75 2581n 2.4)
rpix pix_s pix 5k
cpix pix 0 0.5p

.include $ROOT/benches/include/static_inputs.sp
.include $ROOT/benches/include/code25.sp

xdut pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 test en cmp rst_n vdda vdrv vddd 0 urbcds
cadc out 0 2p
ccmp cmp 0 10f

.tran 0.2n 2660n
.save v(out) v(pix) v(vcl) i(vdda) i(vdrv_src)

.include $ROOT/benches/include/chain_meas.sp
.include $ROOT/build/overstress/probes.sp
.end
