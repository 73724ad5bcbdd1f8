fcbuf start-up from zero supplies and settling of the held output into the ADC load, back end of the channel
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/sfp.spice
.include $ROOT/build/xschem/clamp.spice
.include $ROOT/build/xschem/sh.spice
.include $ROOT/build/xschem/fcbuf.spice

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-4 rshunt=1e13

* pixel content: 0.6 V in pixel `bright`, dark otherwise; pixel n runs from n*200 ns
.param bright=11 signal=0.6
.param level=1.3 gain_sfn=0.98 tau={70n/1.3} reset_tau=0.7n

* supplies, reference and rails ramp from zero over 1 us; the buffer has a supply of its own to read its current
vdda vdda 0 pwl(0 0 1u {vdd})
vddbuf vddbuf 0 pwl(0 0 1u {vdd})
iref vdda iref pwl(0 0 1u 20u)
vcl_src vcl_s 0 pwl(0 0 1u 1.4)
rcl vcl_s vcl 10
ccl vcl 0 1n
vdrv_src vdrv_s 0 pwl(0 0 1u {vdrv})
rdrv vdrv_s vdrv 10
cdrv vdrv 0 1n

* the follower's bias filter is bypassed until the logic's reset is released at 1.05 us
vbyp byp_s 0 pwl(0 0 1.05u 0 1.051u {vdrv})
rbyp byp_s byp 200

* filter node as the reset RC leaves it at lambda 1.3: reset, charge, hold, in both phases.
* It stands in for the front end, so the held level rises with the supply during the ramp.
.func phase(t) {t - 200n*floor(t/200n)}
.func sfn(t) {(level - gain_sfn*signal*(floor(t/200n) == bright))*min(t/1u, 1)}
.func held(v) {v*(1 - exp(-70n/tau))}
bfilter filter_s 0 v = phase(time) < 8n ? held(sfn(time - 200n))*exp(-phase(time)/{reset_tau})
+ : phase(time) < 78n ? {level}*min(time/1u, 1)*(1 - exp(-(phase(time) - 8n)/{tau}))
+ : phase(time) < 100n ? held({level}*min(time/1u, 1))
+ : phase(time) < 108n ? held({level}*min(time/1u, 1))*exp(-(phase(time) - 100n)/{reset_tau})
+ : phase(time) < 178n ? sfn(time)*(1 - exp(-(phase(time) - 108n)/{tau}))
+ : held(sfn(time))
rfilter filter_s lpf_out 100
cfilter lpf_out 0 2p

* clamp and hold clocks, 0 to vdrv with 1 ns edges through 200 Ohm; shr and sh stop after pixel 12, so its sample stays held
vclamp cl_s 0 pulse({vdrv} 0 97.25n 1n 1n 101.5n 200n)
rclamp cl_s cl 200
vshr shr_p 0 pulse(0 {vdrv} 59.75n 1n 1n 9n 200n)
bshr shr_s 0 v = time < 2650n ? v(shr_p) : 0
rshr shr_s shr 200
vsh sh_p 0 pulse(0 {vdrv} 71.75n 1n 1n 125n 200n)
bsh sh_s 0 v = time < 2650n ? v(sh_p) : 0
rsh sh_s sh 200

xbias iref vbnc vbp ibuf icomp vdda 0 bias
xsfp lpf_out cl_in vbp byp vdda 0 sfp
xclamp cl_in cl_out cl vcl vdrv 0 clamp
xsh cl_out hold shr sh vcl vdrv 0 sh
xbuf hold out out ibuf vddbuf 0 fcbuf
cadc out 0 2p

.control
save v(out) v(hold) i(vddbuf)

* dark pixel 12 after the 0.6 V pixel 11
tran 0.1n 3200n 0 0.5n
let error = v(out) - v(hold)

* start-up: the buffer's error at the sample of pixel 8, 400 ns before the calibration's first sample, against pixel 10
let startup_8 = 1
let startup_10 = -1
meas tran startup_8 find error at=1856n > /dev/null
meas tran startup_10 find error at=2256n > /dev/null

* settling: error at the sample of pixel 12 against the same held level 534 ns later
let sample_a = 1
let final_a = -1
let hold_low_a = 1e3
let hold_end_a = -1e3
meas tran sample_a find error at=2656n > /dev/null
meas tran final_a find error at=3190n > /dev/null
meas tran hold_low_a min v(hold) from=2500n to=2598n > /dev/null
meas tran hold_end_a find v(hold) at=2656n > /dev/null
let ibuf_ua = 1
meas tran ibuf_ua avg i(vddbuf) from=3000n to=3200n > /dev/null

* 0.6 V pixel 12 after a dark pixel 11
alterparam bright=12
reset
tran 0.1n 3200n 0 0.5n
let error = v(out) - v(hold)
let sample_b = 1
let final_b = -1
let hold_end_b = 1e3
meas tran sample_b find error at=2656n > /dev/null
meas tran final_b find error at=3190n > /dev/null
meas tran hold_end_b find v(hold) at=2656n > /dev/null

let startup_uv = abs(tran1.startup_8 - tran1.startup_10)*1e6
let settle_a = abs(tran1.sample_a - tran1.final_a)*1e6
let settle_b = abs(sample_b - final_b)*1e6
let settle_uv = settle_a
if settle_b > settle_a
  let settle_uv = settle_b
end
let offset_mv = tran1.final_a*1e3
let dip_v = tran1.hold_end_a - tran1.hold_low_a
let step_v = tran1.hold_end_a - hold_end_b
let idd_ua = -tran1.ibuf_ua*1e6

if startup_uv < 1e5
  print startup_uv
else
  echo "startup_uv = failed"
end
if settle_uv < 1e5
  print settle_uv
else
  echo "settle_uv = failed"
end
if dip_v > 0 & dip_v < 5 & step_v > -5 & step_v < 5
  print dip_v step_v
else
  echo "dip_v = failed"
  echo "step_v = failed"
end
if idd_ua > 0 & idd_ua < 1e4
  print idd_ua
else
  echo "idd_ua = failed"
end
print offset_mv
.endc

.end
