fcbuf output noise in unity feedback into its 3 pF, from the bias cell, input held on Csh
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/sh.spice
.include $ROOT/build/xschem/fcbuf.spice

.param vdd=3.3 vddd=1.2 vdrv=3.1
.option method=gear reltol=1e-4 rshunt=1e13

vdd vdda 0 {vdd}
iref vdda iref 20u
xbias iref vbnc vbp ibuf icomp vdda 0 bias

* hold phase: both switches of the hold cell off, so no on-switch sits in the noise path.
* The hold node's own kT/C is budgeted apart, so its bias path is a noiseless 1 GOhm.
vcl vcl 0 1.4
vsh sh 0 0
vshr shr 0 0
vsrc src 0 dc 1.25 ac 1
rsrc src cl_out 1k noisy=0
rhold hold src 1g noisy=0
vdrv vdrv 0 {vdrv}
xsh cl_out hold shr sh vcl vdrv 0 sh

xbuf hold out out ibuf vdda 0 fcbuf
cadc out 0 2p

* circuit temperature, for kT
btemp celsius 0 v=temper
rtemp celsius 0 1

.control
op
let temp_c = v(celsius)

noise v(out) vsrc dec 40 1k 10g
setplot noise2
let noise_uv = onoise_total*1e6
let two_gamma = onoise_total^2*3e-12/(1.380649e-23*(op1.temp_c + 273.15))

if noise_uv > 0 & noise_uv < 1e6
  print noise_uv
  print two_gamma
else
  echo "noise_uv = failed"
  echo "two_gamma = failed"
end
print op1.temp_c
.endc

.end
