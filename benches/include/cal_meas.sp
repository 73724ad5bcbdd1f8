* pixel n starts at 1.0 us + n x 200 ns, and each pixel's held output is read at 56 ns of the next
* the untrimmed gain at the power-up code 16: settling pixel 4 read at 2056 ns and test pixel 6 at 2456 ns;
* the dark pixel 5 is read in the test pixel, where the comparator's auto-zero loads the output
.meas tran before_dark find v(out) at=2056n
.meas tran before_test find v(out) at=2456n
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

* the step that each bit's decision compares: each dark pixel 5, 8, 11, 14 and 17 as the auto-zero stores it
* at 49 ns of the test pixel after it, and that test pixel as the strobe reads it at 56 ns of the next
.meas tran dark_b4 find v(out) at=2249n
.meas tran test_b4 find v(out) at=2456n
.meas tran dark_b3 find v(out) at=2849n
.meas tran test_b3 find v(out) at=3056n
.meas tran dark_b2 find v(out) at=3449n
.meas tran test_b2 find v(out) at=3656n
.meas tran dark_b1 find v(out) at=4049n
.meas tran test_b1 find v(out) at=4256n
.meas tran dark_b0 find v(out) at=4649n
.meas tran test_b0 find v(out) at=4856n
.meas tran step_b4_mv param='(dark_b4-test_b4)*1000'
.meas tran step_b3_mv param='(dark_b3-test_b3)*1000'
.meas tran step_b2_mv param='(dark_b2-test_b2)*1000'
.meas tran step_b1_mv param='(dark_b1-test_b1)*1000'
.meas tran step_b0_mv param='(dark_b0-test_b0)*1000'
