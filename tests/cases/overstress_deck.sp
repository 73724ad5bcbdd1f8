* the buffer driven rail to rail
vdd vdd 0 3.3
vin in_s 0 pulse(0 3.3 1n 5n 5n 10n 30n)
rin in_s in 200
xdut in out vdd 0 buf
cload out 0 10f
.tran 0.2n 30n
.save v(out)
