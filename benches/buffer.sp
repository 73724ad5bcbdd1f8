fcbuf loop gain in unity feedback into the ADC sampling load
.include $ROOT/build/xschem/fcbuf.spice

vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias 10u

vin source 0 1.25
rin source inp 200
xfcbuf inp inn out ibias vdda vssa fcbuf
cadc out 0 2p

* lloop closes the loop for the operating point and opens it above a few uHz,
* so the ac sweep sees the open-loop gain from inn to out
lloop out inn 1g
cloop inn drive 1
vdrive drive 0 dc 0 ac 1

.option method=gear reltol=1e-4 rshunt=1e13

.control
op
let idd_ua = -i(vdd)*1e6

ac dec 50 1 10g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* a failed meas keeps the value it had, so each one starts from a mark
let ugf = -1
let phase_ugf = 1e9
let dc_gain_db = -1e9
meas ac ugf when loop_db=0 cross=1 > /dev/null
meas ac phase_ugf find loop_phase at=ugf > /dev/null
meas ac dc_gain_db find loop_db at=10 > /dev/null

if ugf > 0 & phase_ugf < 1e8
  let pm = 180 + phase_ugf
  let pm_deg = pm - 360*floor((pm + 180)/360)
  let ugf_mhz = ugf/1e6
  print pm_deg
  print ugf_mhz
else
  echo "pm_deg = failed"
  echo "ugf_mhz = failed"
end
if dc_gain_db > -1e8
  print dc_gain_db
else
  echo "dc_gain_db = failed"
end

setplot op1
print idd_ua
.endc

.end
