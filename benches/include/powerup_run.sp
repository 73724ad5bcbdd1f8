* the analog supply starts at analog_on and the drive rail at drive_on, each ramping over 1 us; the logic
* supply, references, pixel and iref come up with vdda; the clocks start at 5 us, the reset is released at 4.5 us
.param ramp=1u clocks_on=5u release=4.5u
vdda vdda 0 pwl(0 0 {analog_on} 0 {analog_on+ramp} {vdd})
vddd vddd 0 pwl(0 0 {analog_on} 0 {analog_on+ramp} {vddd})
iref vdda iref pwl(0 0 {analog_on} 0 {analog_on+ramp} 20u)
vdrv_src vdrv_s 0 pwl(0 0 {drive_on} 0 {drive_on+ramp} {vdrv})
rdrv vdrv_s vdrv 10
cdrv vdrv 0 1n
vcl_src vcl_s 0 pwl(0 0 {analog_on} 0 {analog_on+ramp} 1.4)
rcl vcl_s vcl 10
ccl vcl 0 1n
rref vcl_s vref 10
cref vref 0 1n
vcal_src vcal_s 0 pwl(0 0 {analog_on} 0 {analog_on+ramp} 1.1)
rcal vcal_s vcal 10
ccal vcal 0 1n
vpix pix_s 0 pwl(0 0 {analog_on} 0 {analog_on+ramp} 2.4)
rpix pix_s pix 5k
cpix pix 0 0.5p

* code 16, comparator off, the logic's reset held until both supplies are up
vc4 c4_s 0 pwl(0 0 {analog_on} 0 {analog_on+ramp} {vddd})
rc4 c4_s code4 200
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vtest test 0 0
ven en 0 0
vrst rst_s 0 pwl(0 0 {release} 0 {release+1n} {vddd})
rrst rst_s rst_n 200

* pixel clocks, low until the supplies are up, then as in the chain
vfr fr_s 0 pulse(0 {vdrv} {clocks_on-0.75n} 1n 1n 7n 100n)
rfr fr_s fr 200
vfi fi_s 0 pulse(0 {vdrv} {clocks_on-0.75n} 1n 1n 77n 100n)
rfi fi_s fi 200
vclamp cl_s 0 pulse(0 {vdrv} {clocks_on-0.75n} 1n 1n 97n 200n)
rclamp cl_s cl 200
vshr shr_s 0 pulse(0 {vdrv} {clocks_on+59.75n} 1n 1n 9n 200n)
rshr shr_s shr 200
vsh sh_s 0 pulse(0 {vdrv} {clocks_on+71.75n} 1n 1n 125n 200n)
rsh sh_s sh 200
vstrobe strobe_s 0 pulse(0 {vdrv} {clocks_on+55.75n} 1n 1n 3n 200n)
rstrobe strobe_s strobe 200
vaz az_s 0 pulse(0 {vdrv} {clocks_on+4.75n} 1n 1n 44n 200n)
raz az_s az 200

cadc out 0 2p
ccmp cmp 0 10f

.tran 0.5n 6u 0 2n
.save i(vdda) i(vdrv_src) i(vddd)

* every supply's current, positive as delivered, over the ramps and over the clocked pixels after them
.meas tran vdda_in max i(vdda) from=0 to=6u
.meas tran vdda_out min i(vdda) from=0 to=6u
.meas tran vdrv_in max i(vdrv_src) from=0 to=6u
.meas tran vdrv_out min i(vdrv_src) from=0 to=6u
.meas tran vdrv_idle avg i(vdrv_src) from=4u to=4.5u
.meas tran vdrv_clocked avg i(vdrv_src) from=5.2u to=6u
.meas tran vddd_in max i(vddd) from=0 to=6u
.meas tran vddd_out min i(vddd) from=0 to=6u
.meas tran vdda_min_ua param='-vdda_in*1e6'
.meas tran vdda_max_ua param='-vdda_out*1e6'
.meas tran vdrv_min_ua param='-vdrv_in*1e6'
.meas tran vdrv_max_ua param='-vdrv_out*1e6'
.meas tran vdrv_idle_ua param='-vdrv_idle*1e6'
.meas tran vdrv_clocked_ua param='-vdrv_clocked*1e6'
.meas tran vddd_min_ua param='-vddd_in*1e6'
.meas tran vddd_max_ua param='-vddd_out*1e6'
