urbcds linearity: 0 to 0.6 V in 0.1 V steps at code 25
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
* 10 TOhm on every node lets the operating point converge at the fast corner, -20 C
* reltol=1e-5 because the rows compare held outputs to 0.01 mV, and at 1e-4 the time steps alone move them by 0.05 mV
.option method=gear reltol=1e-5 rshunt=1e13

* pixel: 2.4 V reset through 5 kOhm into the 0.5 pF column; pixels 6 to 12 carry 0 to 0.6 V
vpix pix_s 0 pwl(0 2.4 1282n 2.4 1283n 2.3 1380n 2.3 1381n 2.4 1482n 2.4 1483n 2.2 1580n 2.2 1581n 2.4
+ 1682n 2.4 1683n 2.1 1780n 2.1 1781n 2.4 1882n 2.4 1883n 2.0 1980n 2.0 1981n 2.4
+ 2082n 2.4 2083n 1.9 2180n 1.9 2181n 2.4 2282n 2.4 2283n 1.8 2380n 1.8 2381n 2.4)
rpix pix_s pix 5k
cpix pix 0 0.5p

.include $ROOT/benches/include/static_inputs.sp
.include $ROOT/benches/include/code25.sp

xdut pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 test en cmp rst_n vdda vdrv vddd 0 urbcds
cadc out 0 2p
ccmp cmp 0 10f

* a 1 ns step cap in place of the 0.2 ns default moves each step's error by about 1 uV
.tran 0.2n 2460n 0 1n
.save v(out)

.include $ROOT/benches/include/inl_meas.sp
.end
