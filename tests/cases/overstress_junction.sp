* an nmos with its body at vbn above its source, and a pmos with its well at vwp under a 2 V source
.subckt pair bn wp vss
XMN vss vss vss bn sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP top vss top wp sg13_hv_pmos w=1u l=0.5u ng=1 m=1
vtop top vss 2
.ends
vbn bn 0 {vbn}
vwp wp 0 {vwp}
xdut bn wp 0 pair
.tran 1n 10n
