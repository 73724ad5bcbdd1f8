* the channel's cells and its hand-written top level
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/biasstart.spice
.include $ROOT/build/xschem/sfn.spice
.include $ROOT/build/core/channel_core.spice
.include $ROOT/build/xschem/lvlshift.spice
.include $ROOT/build/xschem/sfp.spice
.include $ROOT/build/xschem/sh.spice
.include $ROOT/build/xschem/fcbuf.spice
.include $ROOT/build/xschem/comp.spice
.include $ROOT/spice/urbcds.sp
