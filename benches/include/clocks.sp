* pixel clocks from the bench, 0 to vdrv with 1 ns edges through 200 Ohm, period 200 ns
* fr, fi and cl are high at the start of a pixel, so they are written falling first
* az starts at 5 ns, after the logic has changed test at the pixel edge, so their AND cannot glitch
* 1 ns edges keep the Miller kick on each driver's input under 50 mV; every edge is centred where the 0.5 ns edges were
vfr fr_s 0 pulse({vdrv} 0 7.25n 1n 1n 91.5n 100n)
rfr fr_s fr 200
vfi fi_s 0 pulse({vdrv} 0 77.25n 1n 1n 21.5n 100n)
rfi fi_s fi 200
vclamp cl_s 0 pulse({vdrv} 0 97.25n 1n 1n 101.5n 200n)
rclamp cl_s cl 200
vshr shr_s 0 pulse(0 {vdrv} 59.75n 1n 1n 9n 200n)
rshr shr_s shr 200
vsh sh_s 0 pulse(0 {vdrv} 71.75n 1n 1n 125n 200n)
rsh sh_s sh 200
vstrobe strobe_s 0 pulse(0 {vdrv} 55.75n 1n 1n 3n 200n)
rstrobe strobe_s strobe 200
vaz az_s 0 pulse(0 {vdrv} 4.75n 1n 1n 44n 200n)
raz az_s az 200
