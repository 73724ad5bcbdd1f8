* two inverters in a buffer, for the overstress probes
.subckt inv in out vdd vss
XMN out in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP out in vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends

.subckt buf in out vdd vss
xfirst in mid vdd vss inv
xsecond mid out vdd vss inv
XC1 out vss cap_cmim w=5u l=5u m=1
.ends
