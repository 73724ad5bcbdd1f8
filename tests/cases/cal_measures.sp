* stimulus for the calibration measures: held outputs, reset release, done and the final code bits
* out holds each value for 100 ns about its read time: the settling pixel, then each bit's dark and test pixels
vout out 0 pwl(0 {before_dark} 2150n {before_dark} 2151n {dark} 2350n {dark} 2351n {before_test}
+ 2750n {before_test} 2751n {dark} 2950n {dark} 2951n {dark-s3} 3350n {dark-s3} 3351n {dark} 3550n {dark} 3551n {dark-s2}
+ 3950n {dark-s2} 3951n {dark} 4150n {dark} 4151n {dark-s1} 4550n {dark-s1} 4551n {dark} 4750n {dark} 4751n {dark-s0}
+ 5150n {dark-s0} 5151n {after_dark} 5350n {after_dark} 5351n {after_test})
vrst rst_n 0 pwl(0 0 1100n 0 1100.5n {vddd})
vdone done 0 pwl(0 0 {t_done} 0 {t_done+0.5n} {vddd})
vc4 code4 0 {vddd*bit4}
vc3 code3 0 {vddd*bit3}
vc2 code2 0 {vddd*bit2}
vc1 code1 0 {vddd*bit1}
vc0 code0 0 {vddd*bit0}
.tran 1n 5470n
