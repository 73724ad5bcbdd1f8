* stimulus for the linearity measure: out holds a given value around each read time
vout out 0 pwl(0 {s0} 1300n {s0} 1301n {s1} 1500n {s1} 1501n {s2} 1700n {s2} 1701n {s3}
+ 1900n {s3} 1901n {s4} 2100n {s4} 2101n {s5} 2300n {s5} 2301n {s6})
.tran 1n 2460n
