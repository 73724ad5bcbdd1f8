* pixel clocks from the bench, 0.5 ns edges through 200 Ohm, period 200 ns
* fr, fi and cl are high at the start of a pixel, so they are written falling first
* az starts at 5 ns, after the logic has changed test at the pixel edge, so their AND cannot glitch
vfr fr_s 0 pulse({vdd} 0 7.5n 0.5n 0.5n 92n 100n)
rfr fr_s fr 200
vfi fi_s 0 pulse({vdd} 0 77.5n 0.5n 0.5n 22n 100n)
rfi fi_s fi 200
vclamp cl_s 0 pulse({vdd} 0 97.5n 0.5n 0.5n 102n 200n)
rclamp cl_s cl 200
vshr shr_s 0 pulse(0 {vdd} 60n 0.5n 0.5n 9.5n 200n)
rshr shr_s shr 200
vsh sh_s 0 pulse(0 {vdd} 72n 0.5n 0.5n 125.5n 200n)
rsh sh_s sh 200
vstrobe strobe_s 0 pulse(0 {vdd} 56n 0.5n 0.5n 3.5n 200n)
rstrobe strobe_s strobe 200
vaz az_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 44.5n 200n)
raz az_s az 200
