* the untrimmed gain at the power-up code 16: settling pixel 4 read at 2456 ns and test pixel 6 at 2856 ns;
* the dark pixel 5 is read in the test pixel, where the comparator's auto-zero loads the output
.meas tran before_dark find v(out) at=2456n
.meas tran before_test find v(out) at=2856n
.meas tran after_dark find v(out) at=5256n
.meas tran after_test find v(out) at=5456n
.meas tran t_release when v(rst_n)='vddd/2' rise=1
.meas tran t_done when v(done)='vddd/2' rise=1
.meas tran bit4 find v(code4) at=5400n
.meas tran bit3 find v(code3) at=5400n
.meas tran bit2 find v(code2) at=5400n
.meas tran bit1 find v(code1) at=5400n
.meas tran bit0 find v(code0) at=5400n

.meas tran gain_before param='(before_dark-before_test)/0.6'
.meas tran gain_after param='(after_dark-after_test)/0.6'
.meas tran cal_clocks param='ceil((t_done-t_release)/200n)'
.meas tran code param='floor((16*bit4+8*bit3+4*bit2+2*bit1+bit0)/vddd+0.5)'

