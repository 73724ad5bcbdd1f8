* supplies; five pixels pass before the first one measured; vcl and vcal are the array's shared reference rails, decoupled off the column
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 20u

* the drive rail from the array's regulator, which only sources current
vdrv_src vdrv_s 0 {vdrv}
rdrv vdrv_s vdrv 10
cdrv vdrv 0 1n

* the comparator's reference leaves the clamp rail's source on a line of its own
vcl_src vcl_s 0 1.4
rcl vcl_s vcl 10
ccl vcl 0 1n
rref vcl_s vref 10
cref vref 0 1n
vcal_src vcal_s 0 1.1
rcal vcal_s vcal 10
ccal vcal 0 1n

* the logic's reset is released
vrst rst_n 0 {vddd}

* the hold node starts at vcl, as after a hold reset; between open switches it has no DC path, and without
* this the operating point fails and ngspice falls back to a transient one
.ic v(xdut.hold)=1.4

.include $ROOT/benches/include/clocks.sp
