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

* the trim wells' junctions, which the core's extraction leaves out; signoff refuses extra devices in the
* core's extracted netlist, so they are placed here on the core's nets of the instance every deck calls xdut
.include $ROOT/benches/include/core_wells.sp
xwells xdut.lpf_in xdut.xcore.t1 xdut.xcore.t2 xdut.xcore.t3 xdut.xcore.t4 0 core_wells
