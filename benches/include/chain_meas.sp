* outputs read at 56 ns of the next pixel, as the ADC samples them
.meas tran out_dark_a find v(out) at=1256n
.meas tran out_sig find v(out) at=1456n
.meas tran out_dark_b find v(out) at=1656n
.meas tran out_dark_up find v(out) at=1856n
.meas tran out_sig_up find v(out) at=2056n
.meas tran out_dark_down find v(out) at=2456n
.meas tran out_sig_down find v(out) at=2656n
.meas tran vcl_level find v(vcl) at=1256n
.meas tran ivdda avg i(vdda) from=1000n to=2600n
.meas tran ivdrv avg i(vdrv_src) from=1000n to=2600n
.meas tran idrv_0 avg i(vdrv_src) from=1000n to=1200n
.meas tran idrv_1 avg i(vdrv_src) from=1200n to=1400n
.meas tran idrv_2 avg i(vdrv_src) from=1400n to=1600n
.meas tran idrv_3 avg i(vdrv_src) from=1600n to=1800n
.meas tran idrv_4 avg i(vdrv_src) from=1800n to=2000n
.meas tran idrv_5 avg i(vdrv_src) from=2000n to=2200n
.meas tran idrv_6 avg i(vdrv_src) from=2200n to=2400n
.meas tran idrv_7 avg i(vdrv_src) from=2400n to=2600n

.meas tran gain_untrimmed param='(out_dark_a-out_sig)/0.6'
.meas tran offset_mv param='(out_dark_a-vcl_level)*1000'
.meas tran crosstalk_mv param='abs(out_dark_b-out_dark_a)/gain_untrimmed*1000'
.meas tran shift_dark_mv param='max(abs(out_dark_up-out_dark_a),abs(out_dark_down-out_dark_a))/gain_untrimmed*1000'
.meas tran shift_sig_mv param='max(abs(out_sig_up-out_sig),abs(out_sig_down-out_sig))/gain_untrimmed*1000'
.meas tran reset_shift_mv param='max(shift_dark_mv,shift_sig_mv)'
.meas tran power_mw param='-(ivdda*vdd+ivdrv*vdrv)*1000'
.meas tran vdrv_ua param='-ivdrv*1e6'
* the regulator behind vdrv only sources, so no pixel may return current into it on average; within a pixel
* the rail's decoupling takes the drivers' edges, which the regulator's loop does not follow
.meas tran idrv_peak param='max(max(max(idrv_0,idrv_1),max(idrv_2,idrv_3)),max(max(idrv_4,idrv_5),max(idrv_6,idrv_7)))'
.meas tran vdrv_min_ua param='-idrv_peak*1e6'
