v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 5 uA/um like the follower sink, its gate line is vbn} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p1 lab=iref}
C {devices/lab_pin.sym} -20 100 0 0 {name=p2 lab=iref}
C {devices/lab_pin.sym} 20 130 0 1 {name=p3 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=p4 lab=vssa}
T {20 uA into the pmos diode} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p5 lab=vbp}
C {devices/lab_pin.sym} 180 100 0 0 {name=p6 lab=iref}
C {devices/lab_pin.sym} 220 130 0 1 {name=p7 lab=vssa}
C {devices/lab_pin.sym} 220 100 0 1 {name=p8 lab=vssa}
T {pmos diode of the follower's source alone, at its 1.25 uA/um} 200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MB3 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p9 lab=vbp_tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p10 lab=vbp}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p11 lab=vbp}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p12 lab=vdda}
T {40 uA for the cascode gate, four times the first cut, so the line is held by a diode of four times the gm} 400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MB4 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=p13 lab=vdda}
C {devices/lab_pin.sym} 380 -100 0 0 {name=p14 lab=vbpm}
C {devices/lab_pin.sym} 420 -70 0 1 {name=p15 lab=vbnc}
C {devices/lab_pin.sym} 420 -100 0 1 {name=p16 lab=vdda}
T {long diode at 14 times the sink's density, so vbnc sits 1.31 to 1.49 V and the sink's cascode stays saturated down to the 0.82 V of a full signal 50 mV under the reset level; at 3.7 um it sat near 1.9 V hot and put the cascode in triode} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MB5 l=6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=p17 lab=vbnc}
C {devices/lab_pin.sym} 380 100 0 0 {name=p18 lab=vbnc}
C {devices/lab_pin.sym} 420 130 0 1 {name=p19 lab=vssa}
C {devices/lab_pin.sym} 420 100 0 1 {name=p20 lab=vssa}
T {10 uA to the buffer} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MB6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=p21 lab=vdda}
C {devices/lab_pin.sym} 580 -100 0 0 {name=p22 lab=vbpm}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p23 lab=ibuf}
C {devices/lab_pin.sym} 620 -100 0 1 {name=p24 lab=vdda}
T {comparator bias, a 10 uA sink into the comparator's own pmos diode on vdrv, so no vdda device feeds the drive rail} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MB7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=p25 lab=icomp}
C {devices/lab_pin.sym} 780 100 0 0 {name=p26 lab=iref}
C {devices/lab_pin.sym} 820 130 0 1 {name=p27 lab=vssa}
C {devices/lab_pin.sym} 820 100 0 1 {name=p28 lab=vssa}
T {decoupling, so the bias lines recover within a pixel; vbnc takes 1.2 pF, since more capacitance against the same diode slows the recovery from the follower's kick more than it shrinks the kick} 1000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=p29 lab=iref}
C {devices/lab_pin.sym} 1000 130 0 0 {name=p30 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C2 model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=p31 lab=vbnc}
C {devices/lab_pin.sym} 1200 130 0 0 {name=p32 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=p33 lab=vdda}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=p34 lab=vbpm}
T {wire-load estimates of the bias lines} 1600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 100 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=p35 lab=iref}
C {devices/lab_pin.sym} 1600 130 0 0 {name=p36 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 100 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=p37 lab=vbnc}
C {devices/lab_pin.sym} 1800 130 0 0 {name=p38 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 100 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 0 {name=p39 lab=vbpm}
C {devices/lab_pin.sym} 2000 130 0 0 {name=p40 lab=vssa}
T {degeneration of the diode, fifteen times the follower source's 1.2 kOhm at a quarter of its width, so the mirror keeps its ratio of 15} 200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RB1 w=1u l=70.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=p49 lab=vdda}
C {devices/lab_pin.sym} 200 -370 0 0 {name=p50 lab=vbp_tail}
T {20 uA into the diode of the cascode, buffer and comparator lines, kept apart from the follower's degenerated line} 2200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MB8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=p51 lab=vbpm}
C {devices/lab_pin.sym} 2180 100 0 0 {name=p52 lab=iref}
C {devices/lab_pin.sym} 2220 130 0 1 {name=p53 lab=vssa}
C {devices/lab_pin.sym} 2220 100 0 1 {name=p54 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -100 0 0 {name=MB9 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=p55 lab=vdda}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=p56 lab=vbpm}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=p57 lab=vbpm}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=p58 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 2400 100 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 0 {name=p59 lab=vbp}
C {devices/lab_pin.sym} 2400 130 0 0 {name=p60 lab=vssa}
C {devices/iopin.sym} -300 -100 0 0 {name=p41 lab=iref}
C {devices/opin.sym} -300 0 0 0 {name=p43 lab=vbnc}
C {devices/opin.sym} -300 50 0 0 {name=p44 lab=vbp}
C {devices/opin.sym} -300 100 0 0 {name=p45 lab=ibuf}
C {devices/opin.sym} -300 150 0 0 {name=p46 lab=icomp}
C {devices/iopin.sym} -300 200 0 0 {name=p47 lab=vdda}
C {devices/iopin.sym} -300 250 0 0 {name=p48 lab=vssa}
