* the buffer without its inverter
.subckt buf in out vdd vss
xfirst in mid vdd vss inv
xsecond mid out vdd vss inv
.ends
