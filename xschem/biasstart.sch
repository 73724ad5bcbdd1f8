v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nine copies of the follower line's diode, its degeneration and its sink, joined to vbp while the logic's reset is held; the follower's 6 pF to vdda is pulled down by the diode's 20 uA sink alone, which leaves the line 180 mV high at release at slow_cold, and with the copies it settles within the supply ramp} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RB1 w=1u l=70.4u model=rppd body=vssa spiceprefix=X b=0 m=9}
C {devices/lab_pin.sym} 0 -430 0 0 {name=p1 lab=vdda}
C {devices/lab_pin.sym} 0 -370 0 0 {name=p2 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MB1 l=1u w=16u ng=2 m=9 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p3 lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p4 lab=copy}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p5 lab=copy}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p6 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB2 l=1u w=4u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p7 lab=sink}
C {devices/lab_pin.sym} -20 100 0 0 {name=p8 lab=iref}
C {devices/lab_pin.sym} 20 130 0 1 {name=p9 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=p10 lab=vssa}
T {the copies' sink switch, wide so that its drop keeps the copies' sink close to the diode's operating point; wells on the copies' node, the higher side of both switches; an NMOS sink switch would see the copies' node near vdda against a grounded gate once reset is released} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MS1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p11 lab=copy}
C {devices/lab_pin.sym} 280 0 0 0 {name=p12 lab=byp}
C {devices/lab_pin.sym} 320 30 0 1 {name=p13 lab=sink}
C {devices/lab_pin.sym} 320 0 0 1 {name=p14 lab=copy}
T {line switch, small for little charge onto vbp at release} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MS2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p15 lab=copy}
C {devices/lab_pin.sym} 580 0 0 0 {name=p16 lab=byp}
C {devices/lab_pin.sym} 620 30 0 1 {name=p17 lab=vbp}
C {devices/lab_pin.sym} 620 0 0 1 {name=p18 lab=copy}
C {devices/iopin.sym} -300 -100 0 0 {name=p19 lab=iref}
C {devices/iopin.sym} -300 -50 0 0 {name=p20 lab=vbp}
C {devices/ipin.sym} -300 0 0 0 {name=p21 lab=byp}
C {devices/iopin.sym} -300 50 0 0 {name=p22 lab=vdda}
C {devices/iopin.sym} -300 100 0 0 {name=p23 lab=vssa}
