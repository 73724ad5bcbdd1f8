v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on the logic supply; its weak pull-down lets inb fall slowly, so MN2 stops conducting gradually and its charge does not pull xb below ground when x falls at once} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p1 lab=vddd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p3 lab=inb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p5 lab=inb}
C {devices/lab_pin.sym} -20 100 0 0 {name=p6 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=p7 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=p8 lab=vssa}
T {pull-downs at the rated length, since their drains see the full swing; 6u couples little of the code edge into x and xb and still flips the cell at 0.85 V of logic supply at slow_cold, 1.08 V being the least} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=p9 lab=x}
C {devices/lab_pin.sym} 280 100 0 0 {name=p10 lab=in}
C {devices/lab_pin.sym} 320 130 0 1 {name=p11 lab=vssa}
C {devices/lab_pin.sym} 320 100 0 1 {name=p12 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=p13 lab=xb}
C {devices/lab_pin.sym} 480 100 0 0 {name=p14 lab=inb}
C {devices/lab_pin.sym} 520 130 0 1 {name=p15 lab=vssa}
C {devices/lab_pin.sym} 520 100 0 1 {name=p16 lab=vssa}
T {cross-coupled loads, long and narrow so the pull-downs win} 300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=p17 lab=vdrv}
C {devices/lab_pin.sym} 280 -100 0 0 {name=p18 lab=xb}
C {devices/lab_pin.sym} 320 -70 0 1 {name=p19 lab=x}
C {devices/lab_pin.sym} 320 -100 0 1 {name=p20 lab=vdrv}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=p21 lab=vdrv}
C {devices/lab_pin.sym} 480 -100 0 0 {name=p22 lab=x}
C {devices/lab_pin.sym} 520 -70 0 1 {name=p23 lab=xb}
C {devices/lab_pin.sym} 520 -100 0 1 {name=p24 lab=vdrv}
T {cross-coupled keepers hold the low node at ground while its pull-down turns off, since the pull-up alone let it dip 0.2 V below ground and the inverters then saw 3.4 V} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=p47 lab=x}
C {devices/lab_pin.sym} 280 400 0 0 {name=p48 lab=xb}
C {devices/lab_pin.sym} 320 430 0 1 {name=p49 lab=vssa}
C {devices/lab_pin.sym} 320 400 0 1 {name=p50 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MN6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=p51 lab=xb}
C {devices/lab_pin.sym} 480 400 0 0 {name=p52 lab=x}
C {devices/lab_pin.sym} 520 430 0 1 {name=p53 lab=vssa}
C {devices/lab_pin.sym} 520 400 0 1 {name=p54 lab=vssa}
T {gate capacitance on inb, so the code's falling edge does not pull it below ground through the inverter and the drawn code track, where MN2's gate then saw 3.33 V to xb} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=p55 lab=vssa}
C {devices/lab_pin.sym} -20 400 0 0 {name=p56 lab=inb}
C {devices/lab_pin.sym} 20 430 0 1 {name=p57 lab=vssa}
C {devices/lab_pin.sym} 20 400 0 1 {name=p58 lab=vssa}
T {output inverters at rated lengths} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=p25 lab=vdrv}
C {devices/lab_pin.sym} 780 -100 0 0 {name=p26 lab=x}
C {devices/lab_pin.sym} 820 -70 0 1 {name=p27 lab=out}
C {devices/lab_pin.sym} 820 -100 0 1 {name=p28 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=p29 lab=out}
C {devices/lab_pin.sym} 780 100 0 0 {name=p30 lab=x}
C {devices/lab_pin.sym} 820 130 0 1 {name=p31 lab=vssa}
C {devices/lab_pin.sym} 820 100 0 1 {name=p32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MP4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=p33 lab=vdrv}
C {devices/lab_pin.sym} 980 -100 0 0 {name=p34 lab=xb}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=p35 lab=outb}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=p36 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MN4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=p37 lab=outb}
C {devices/lab_pin.sym} 980 100 0 0 {name=p38 lab=xb}
C {devices/lab_pin.sym} 1020 130 0 1 {name=p39 lab=vssa}
C {devices/lab_pin.sym} 1020 100 0 1 {name=p40 lab=vssa}
C {devices/ipin.sym} -300 -100 0 0 {name=p41 lab=in}
C {devices/opin.sym} -300 -50 0 0 {name=p42 lab=out}
C {devices/opin.sym} -300 0 0 0 {name=p43 lab=outb}
C {devices/iopin.sym} -300 50 0 0 {name=p44 lab=vdrv}
C {devices/iopin.sym} -300 100 0 0 {name=p45 lab=vddd}
C {devices/iopin.sym} -300 150 0 0 {name=p46 lab=vssa}
