urbcds power-up with vdrv first: every supply's current and the most forward junction of any transistor
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.param analog_on=2u drive_on=0
.option method=gear reltol=1e-4 rshunt=1e13

.include $ROOT/benches/include/powerup_run.sp
.include $ROOT/build/overstress/powerup_vdrv_first.sp
.end
