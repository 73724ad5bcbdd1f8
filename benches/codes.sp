urbcds gain at fixed codes: a dark pixel, then a 0.6 V pixel, read as the ADC reads them, at each code the search tries at slow
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-5 rshunt=1e13

* pixel 6 dark, pixel 7 at 0.6 V, as in the chain bench
vpix pix_s 0 pwl(0 2.4 1282n 2.4 1283n 1.8 1380n 1.8 1381n 2.4)
rpix pix_s pix 5k
cpix pix 0 0.5p

.include $ROOT/benches/include/static_inputs.sp
* code bits from the logic supply, each chosen by its select source
vsel4 sel4 0 0
bc4 code4 0 v = {vddd}*v(sel4)
vsel3 sel3 0 0
bc3 code3 0 v = {vddd}*v(sel3)
vsel2 sel2 0 0
bc2 code2 0 v = {vddd}*v(sel2)
vsel1 sel1 0 0
bc1 code1 0 v = {vddd}*v(sel1)
vsel0 sel0 0 0
bc0 code0 0 v = {vddd}*v(sel0)
vtest test 0 0
ven en 0 0

xdut pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 test en cmp rst_n vdda vdrv vddd 0 urbcds
cadc out 0 2p
ccmp cmp 0 10f

.control
save v(out)
foreach code 16 20 22 23 24 25
  let b4 = floor($code / 16) - 2 * floor($code / 32)
  alter vsel4 dc = $&b4
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  alter vsel3 dc = $&b3
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  alter vsel2 dc = $&b2
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  alter vsel1 dc = $&b1
  let b0 = floor($code / 1) - 2 * floor($code / 2)
  alter vsel0 dc = $&b0
  tran 0.2n 1460n
  meas tran dark find v(out) at=1256n
  meas tran signal find v(out) at=1456n
  let gain_code$code = (dark - signal) / 0.6
  print gain_code$code
  destroy all
end
.endc
.end
