comp offset and supply current
.include $ROOT/build/xschem/comp.spice
.option method=gear reltol=1e-5 rshunt=1e13

.param vcl=1.40 vcal=1.10 frame=400n

* supplies and bias; the drive rail comes from the array's regulator, which only sources current
vdrv drive 0 {vdrv}
rdrv drive vdrv 10
cdrv vdrv 0 1n
vddd vddd 0 {vddd}
vssa vssa 0 0
iib ibias 0 10u

* references and logic levels
vhi hi 0 {vcl}
rhi hi ref_hi 200
vlo lo 0 {vcal}
rlo lo ref_lo 200
ven ens 0 pwl(0 0 1n {vdrv} 8.4u {vdrv} 8.401u 0)
ren ens en 200

* clocks, one frame is a test pixel and the pixel that strobes it; az runs in both, and the logic's test
* window is high from the middle of the pixel before the test pixel to the middle of the test pixel
vaz azs 0 pulse(0 {vdrv} 4.75n 1n 1n 44n 200n)
raz azs az 200
vtest tests 0 pulse({vdrv} 0 99.5n 1n 1n 199n {frame})
rtest tests test 200
vstrobe strobes 0 pulse(0 {vdrv} 256n 1n 1n 3n {frame})
rstrobe strobes strobe 200

* input step of base + k*inc in frame k, held from 192 to 262 ns
vbase base 0 0.295
vinc inc 0 0.5m
vshape shape 0 pulse(0 1 190n 2n 2n 70n {frame})
bin src 0 v = {vcl} - (v(base) + v(inc)*floor(time/{frame})) * v(shape)
rin src inp 200
cload inp 0 2p

xcomp inp ref_hi ref_lo strobe az test en out ibias vdrv vddd vssa comp
cout out 0 10f

.save v(out) i(vdrv)

.control
set noaskquit

* coarse staircase over frames 0 to 20, then en is low for frames 21 and 22
set coarse = 21
tran 0.2n 9.2u 0 1n
linearize
set complete = 1
if length(v(out)) lt 46000
  set complete = 0
end
let idd = -mean(i(vdrv)[2000,3999]) * 1e6
set idd_on = "$&idd"
let idd = -mean(i(vdrv)[44000,45999]) * 1e6
set idd_off = "$&idd"
let k = 0
let flips = 0
let edge = -1
let last = 1
while k lt $coarse
  let bit = 0
  if v(out)[k * 2000 + 1950] gt 0.5
    let bit = 1
  end
  if bit <> last
    let flips = flips + 1
    let edge = k
  end
  let last = bit
  let k = k + 1
end
echo "coarse: $&flips flips, first 0 in frame $&edge"
* the fine staircase starts and ends one step outside the coarse bracket, because a trip within
* a few tens of microvolts of a coarse step need not give the same decision in both runs
let base = 0.295 + (edge - 1) * 0.5m - 0.1m
set base = "$&base"
let good = (flips = 1) & (edge gt 0)
set coarse_good = "$&good"

* fine staircase, 0.1 mV a frame across the coarse bracket
set fine = 8
alter vbase dc = $base
alter vinc dc = 0.1m
tran 0.2n 3.2u 0 1n
linearize
if length(v(out)) lt 16000
  set complete = 0
end
let k = 0
let flips = 0
let edge = -1
let last = 1
while k lt $fine
  let bit = 0
  if v(out)[k * 2000 + 1950] gt 0.5
    let bit = 1
  end
  if bit <> last
    let flips = flips + 1
    let edge = k
  end
  let last = bit
  let k = k + 1
end
echo "fine: $&flips flips, first 0 in frame $&edge"
* offset from the designed trip: the 0.3 V reference step and the half trim step of the centring
let offset_mv = ($base + (edge - 0.5) * 0.1m - 0.3 * 1.004) * 1e3
let valid = $complete & $coarse_good & (flips = 1) & (edge gt 0)

let idd_on_ua = $idd_on
let idd_off_ua = $idd_off

if valid
  print offset_mv
else
  echo "offset_mv = failed (no single flip inside the staircase)"
end
print idd_on_ua idd_off_ua
.endc
.end
