* the channel's cells and its two hand-written levels
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/sfn.spice
.include $ROOT/build/xschem/lpf.spice
.include $ROOT/build/xschem/trim.spice
.include $ROOT/build/xschem/lvlshift.spice
.include $ROOT/build/xschem/clamp.spice
.include $ROOT/build/xschem/sfp.spice
.include $ROOT/build/xschem/sh.spice
.include $ROOT/build/xschem/fcbuf.spice
.include $ROOT/build/xschem/comp.spice
.include $ROOT/spice/core.sp
.include $ROOT/spice/urbcds.sp
