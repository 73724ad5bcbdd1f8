* two static nmos: xhigh_gate has its gate voltage to the source, xhigh_drain to the drain
.subckt pair vg vd vss
XMG vg vg vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMD vd vss vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
vg vg 0 {vg}
vd vd 0 {vd}
xdut vg vd 0 pair
.tran 1n 10n
