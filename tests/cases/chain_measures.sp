* stimulus for the chain's measures: out holds a given value around each read time
vout out 0 pwl(0 {dark_a} 1300n {dark_a} 1301n {sig} 1500n {sig} 1501n {dark_b} 1700n {dark_b} 1701n {dark_up}
+ 1900n {dark_up} 1901n {sig_up} 2100n {sig_up} 2101n {dark_a} 2300n {dark_a} 2301n {dark_down}
+ 2500n {dark_down} 2501n {sig_down})
vcl vcl 0 1.4
vdda vdda 0 {vdd}
rload vdda 0 {vdd/supply_current}
.tran 1n 2660n
* the drive rail draws drive_current, and drive_peak over the pixel from 1400 to 1600 ns
vdrv_src vdrv 0 {vdrv}
idrv vdrv 0 pwl(0 {drive_current} 1400n {drive_current} 1400.01n {drive_peak} 1599.99n {drive_peak} 1600n {drive_current})
