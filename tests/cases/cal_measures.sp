* stimulus for the calibration measures: held outputs, reset release, done and the final code bits
vout out 0 pwl(0 {before_dark} 2700n {before_dark} 2701n {before_test} 2900n {before_test} 2901n {after_dark}
+ 5300n {after_dark} 5301n {after_test})
vrst rst_n 0 pwl(0 0 1500n 0 1500.5n {vddd})
vdone done 0 pwl(0 0 {t_done} 0 {t_done+0.5n} {vddd})
vc4 code4 0 {vddd*bit4}
vc3 code3 0 {vddd*bit3}
vc2 code2 0 {vddd*bit2}
vc1 code1 0 {vddd*bit1}
vc0 code0 0 {vddd*bit0}
.tran 1n 5470n
