v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary segments of 574 Ohm units, 70 Ohm of each is its contacts; they sit at the follower's end, where the bypass switches' channel capacitance is driven hard} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=1.96e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p1 lab=in}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p2 lab=t1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=1e-6 l=4.20e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p3 lab=t1}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p4 lab=t2}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R3 w=1e-6 l=8.67e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p5 lab=t2}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p6 lab=t3}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R4 w=1e-6 l=17.61e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p7 lab=t3}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p8 lab=t4}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R5 w=1e-6 l=35.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=p9 lab=t4}
C {devices/lab_pin.sym} 800 -170 0 0 {name=p10 lab=t5}
T {fixed part, with the follower's 0.8 kOhm and the closed switches lambda runs 0.81 to 1.42 at typical} 1000 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=R0 w=1e-6 l=78.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=p11 lab=t5}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=p12 lab=rf}
T {window switch, 90 Ohm so its level-dependent share of the string stays under 0.5%} 1200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MW l=0.6u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=p13 lab=rf}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=p14 lab=fid}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=p15 lab=out}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=p16 lab=vssa}
T {filter reset, Ron Cf near 0.1 ns so the 8 ns pulse leaves under 10 ppm of the last phase} 1400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MR l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=p17 lab=out}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=p18 lab=frd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=p19 lab=vssa}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=p20 lab=vssa}
T {Cf, 2.0 pF in two plates} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=p21 lab=out}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=p22 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=p23 lab=out}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=p24 lab=vssa}
T {drivers of the window switch} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p25 lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=p26 lab=fi}
C {devices/lab_pin.sym} 20 130 0 1 {name=p27 lab=fib}
C {devices/lab_pin.sym} 20 100 0 1 {name=p28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p29 lab=fib}
C {devices/lab_pin.sym} -20 300 0 0 {name=p30 lab=fi}
C {devices/lab_pin.sym} 20 330 0 1 {name=p31 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 1 {name=p32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p33 lab=vdda}
C {devices/lab_pin.sym} 180 100 0 0 {name=p34 lab=fib}
C {devices/lab_pin.sym} 220 130 0 1 {name=p35 lab=fid}
C {devices/lab_pin.sym} 220 100 0 1 {name=p36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=p37 lab=fid}
C {devices/lab_pin.sym} 180 300 0 0 {name=p38 lab=fib}
C {devices/lab_pin.sym} 220 330 0 1 {name=p39 lab=vssa}
C {devices/lab_pin.sym} 220 300 0 1 {name=p40 lab=vssa}
T {drivers of the reset switch} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=p41 lab=vdda}
C {devices/lab_pin.sym} 380 100 0 0 {name=p42 lab=fr}
C {devices/lab_pin.sym} 420 130 0 1 {name=p43 lab=frb}
C {devices/lab_pin.sym} 420 100 0 1 {name=p44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p45 lab=frb}
C {devices/lab_pin.sym} 380 300 0 0 {name=p46 lab=fr}
C {devices/lab_pin.sym} 420 330 0 1 {name=p47 lab=vssa}
C {devices/lab_pin.sym} 420 300 0 1 {name=p48 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MP4 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=p49 lab=vdda}
C {devices/lab_pin.sym} 580 100 0 0 {name=p50 lab=frb}
C {devices/lab_pin.sym} 620 130 0 1 {name=p51 lab=frd}
C {devices/lab_pin.sym} 620 100 0 1 {name=p52 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN4 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=p53 lab=frd}
C {devices/lab_pin.sym} 580 300 0 0 {name=p54 lab=frb}
C {devices/lab_pin.sym} 620 330 0 1 {name=p55 lab=vssa}
C {devices/lab_pin.sym} 620 300 0 1 {name=p56 lab=vssa}
T {wire-load estimates: the filter node and the switch gates} 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=p57 lab=out}
C {devices/lab_pin.sym} 800 230 0 0 {name=p58 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=p59 lab=fid}
C {devices/lab_pin.sym} 1000 230 0 0 {name=p60 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=p61 lab=frd}
C {devices/lab_pin.sym} 1200 230 0 0 {name=p62 lab=vssa}
C {devices/ipin.sym} -300 -200 0 0 {name=p63 lab=in}
C {devices/opin.sym} -300 -150 0 0 {name=p64 lab=out}
C {devices/ipin.sym} -300 -100 0 0 {name=p65 lab=fr}
C {devices/ipin.sym} -300 -50 0 0 {name=p66 lab=fi}
C {devices/iopin.sym} -300 50 0 0 {name=p68 lab=t1}
C {devices/iopin.sym} -300 100 0 0 {name=p69 lab=t2}
C {devices/iopin.sym} -300 150 0 0 {name=p70 lab=t3}
C {devices/iopin.sym} -300 200 0 0 {name=p71 lab=t4}
C {devices/iopin.sym} -300 250 0 0 {name=p72 lab=t5}
C {devices/iopin.sym} -300 300 0 0 {name=p73 lab=vdda}
C {devices/iopin.sym} -300 350 0 0 {name=p74 lab=vssa}
