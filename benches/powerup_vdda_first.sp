urbcds power-up with vdda first: every supply's current and the most forward junction of any transistor
.include $ROOT/benches/include/channel.sp

.param vdd=3.3 vddd=1.2 vdrv=3.1
.param analog_on=0 drive_on=2u
.option method=gear reltol=1e-4 rshunt=1e13

.include $ROOT/benches/include/powerup_run.sp
xdut pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 test en cmp rst_n vdda vdrv vddd 0 urbcds
.include $ROOT/build/overstress/powerup_vdda_first.sp
.end
