urbcds start-up: each bias current and node at the calibration's first decision against its settled value
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-4 rshunt=1e13
.option klu

.include $ROOT/benches/include/cal_run.sp

* the first decision strobes at 2456 ns, 56 ns into pixel 7; pixel 22 is read at the same phase,
* on the reset level as pixel 7 is; the comparator is off by then, so its reference is read at the last decision
.tran 0.2n 5470n 0 1n
.save v(xdut.vbnc) v(xdut.vbp) v(xdut.xsfp.vbpf) v(xdut.ibuf) v(iref)
.save @n.xdut.xsfn.xm3.nsg13_hv_nmos[ids] @n.xdut.xsfp.xm2.nsg13_hv_pmos[ids] @n.xdut.xbias.xmb4.nsg13_hv_pmos[ids]
.save @n.xdut.xbias.xmb6.nsg13_hv_pmos[ids] @n.xdut.xbias.xmb7.nsg13_hv_nmos[ids] @n.xdut.xbuf.xm3.nsg13_hv_pmos[ids]
.save @n.xdut.xbuf.xm4.nsg13_hv_nmos[ids]

.meas tran vbnc_first find v(xdut.vbnc) at=2456n
.meas tran vbnc_final find v(xdut.vbnc) at=5456n
.meas tran vbp_first find v(xdut.vbp) at=2456n
.meas tran vbp_final find v(xdut.vbp) at=5456n
.meas tran vbpf_first find v(xdut.xsfp.vbpf) at=2456n
.meas tran vbpf_final find v(xdut.xsfp.vbpf) at=5456n
.meas tran ibuf_first find v(xdut.ibuf) at=2456n
.meas tran ibuf_final find v(xdut.ibuf) at=5456n
.meas tran sfn_first find @n.xdut.xsfn.xm3.nsg13_hv_nmos[ids] at=2456n
.meas tran sfn_final find @n.xdut.xsfn.xm3.nsg13_hv_nmos[ids] at=5456n
.meas tran sfp_first find @n.xdut.xsfp.xm2.nsg13_hv_pmos[ids] at=2456n
.meas tran sfp_final find @n.xdut.xsfp.xm2.nsg13_hv_pmos[ids] at=5456n
.meas tran cascode_first find @n.xdut.xbias.xmb4.nsg13_hv_pmos[ids] at=2456n
.meas tran cascode_final find @n.xdut.xbias.xmb4.nsg13_hv_pmos[ids] at=5456n
.meas tran bufref_first find @n.xdut.xbias.xmb6.nsg13_hv_pmos[ids] at=2456n
.meas tran bufref_final find @n.xdut.xbias.xmb6.nsg13_hv_pmos[ids] at=5456n
.meas tran compref_first find @n.xdut.xbias.xmb7.nsg13_hv_nmos[ids] at=2456n
.meas tran compref_final find @n.xdut.xbias.xmb7.nsg13_hv_nmos[ids] at=4856n
.meas tran buftail_first find @n.xdut.xbuf.xm3.nsg13_hv_pmos[ids] at=2456n
.meas tran buftail_final find @n.xdut.xbuf.xm3.nsg13_hv_pmos[ids] at=5456n
.meas tran buffold_first find @n.xdut.xbuf.xm4.nsg13_hv_nmos[ids] at=2456n
.meas tran buffold_final find @n.xdut.xbuf.xm4.nsg13_hv_nmos[ids] at=5456n

.meas tran vbnc_err_mv param='(vbnc_first-vbnc_final)*1000'
.meas tran vbp_err_mv param='(vbp_first-vbp_final)*1000'
.meas tran vbpf_err_mv param='(vbpf_first-vbpf_final)*1000'
.meas tran ibuf_err_mv param='(ibuf_first-ibuf_final)*1000'
.meas tran sfn_err_pct param='(sfn_first/sfn_final-1)*100'
.meas tran sfp_err_pct param='(sfp_first/sfp_final-1)*100'
.meas tran cascode_err_pct param='(cascode_first/cascode_final-1)*100'
.meas tran bufref_err_pct param='(bufref_first/bufref_final-1)*100'
.meas tran compref_err_pct param='(compref_first/compref_final-1)*100'
.meas tran buftail_err_pct param='(buftail_first/buftail_final-1)*100'
.meas tran buffold_err_pct param='(buffold_first/buffold_final-1)*100'
.end
