* outputs read at 56 ns of the next pixel
.meas tran s0 find v(out) at=1256n
.meas tran s1 find v(out) at=1456n
.meas tran s2 find v(out) at=1656n
.meas tran s3 find v(out) at=1856n
.meas tran s4 find v(out) at=2056n
.meas tran s5 find v(out) at=2256n
.meas tran s6 find v(out) at=2456n

* endpoint line through s0 and s6
.meas tran e1 param='s1-s0-(s6-s0)*1/6'
.meas tran e2 param='s2-s0-(s6-s0)*2/6'
.meas tran e3 param='s3-s0-(s6-s0)*3/6'
.meas tran e4 param='s4-s0-(s6-s0)*4/6'
.meas tran e5 param='s5-s0-(s6-s0)*5/6'
.meas tran inl_pct param='max(max(max(abs(e1),abs(e2)),max(abs(e3),abs(e4))),abs(e5))/abs(s6-s0)*100'
