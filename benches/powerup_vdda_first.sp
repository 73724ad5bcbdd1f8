urbcds power-up with vdda first: every supply's current and the most forward junction of any transistor
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.param analog_on=0 drive_on=2u
.option method=gear reltol=1e-4 rshunt=1e13

.include $ROOT/benches/include/powerup_run.sp
.include $ROOT/build/overstress/powerup_vdda_first.sp
.end
