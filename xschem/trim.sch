v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complementary bypass switches, the PMOS in its own n-well with its body on the follower side and the NMOS on the substrate; the PMOS conducts less as the string level falls and the NMOS more, and with the PMOS at 3.9 times the NMOS width their sum held nearly flat from 0.85 to 1.5 V with the gates on the analog supply (3.0 V hot, 3.6 V cold), which the drive rail (2.95 and 3.2 V) narrows; the NMOS gate drive follows the drive rail, so the pair drifts with it, and twice the first width halves the switches' share of the string and that drift; both scale with their segment so the binary weights hold} 0 -500 0 0 0.2 0.2 {}
T {bit 0 to bit 4 from left to right; the NMOS bodies are on the substrate so the core needs no isolated well} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=0.6u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=c0}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=t1}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP0 l=0.5u w=252u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p8 lab=in}
C {devices/lab_pin.sym} -20 300 0 0 {name=p9 lab=c0b}
C {devices/lab_pin.sym} 20 330 0 1 {name=p10 lab=t1}
C {devices/lab_pin.sym} 20 300 0 1 {name=p11 lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p14 lab=t1}
C {devices/lab_pin.sym} 380 0 0 0 {name=p15 lab=c1}
C {devices/lab_pin.sym} 420 30 0 1 {name=p16 lab=t2}
C {devices/lab_pin.sym} 420 0 0 1 {name=p17 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP1 l=0.5u w=126u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p21 lab=t1}
C {devices/lab_pin.sym} 380 300 0 0 {name=p22 lab=c1b}
C {devices/lab_pin.sym} 420 330 0 1 {name=p23 lab=t2}
C {devices/lab_pin.sym} 420 300 0 1 {name=p24 lab=t1}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p27 lab=t2}
C {devices/lab_pin.sym} 780 0 0 0 {name=p28 lab=c2}
C {devices/lab_pin.sym} 820 30 0 1 {name=p29 lab=t3}
C {devices/lab_pin.sym} 820 0 0 1 {name=p30 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP2 l=0.5u w=63u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=p34 lab=t2}
C {devices/lab_pin.sym} 780 300 0 0 {name=p35 lab=c2b}
C {devices/lab_pin.sym} 820 330 0 1 {name=p36 lab=t3}
C {devices/lab_pin.sym} 820 300 0 1 {name=p37 lab=t2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p40 lab=t3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p41 lab=c3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p42 lab=t4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p43 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP3 l=0.5u w=31.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p47 lab=t3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p48 lab=c3b}
C {devices/lab_pin.sym} 1220 330 0 1 {name=p49 lab=t4}
C {devices/lab_pin.sym} 1220 300 0 1 {name=p50 lab=t3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p53 lab=t4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p54 lab=c4}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p55 lab=t5}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p56 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP4 l=0.5u w=15.75u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p60 lab=t4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p61 lab=c4b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=p62 lab=t5}
C {devices/lab_pin.sym} 1620 300 0 1 {name=p63 lab=t4}
C {devices/iopin.sym} -400 -100 0 0 {name=p66 lab=in}
C {devices/iopin.sym} -400 -50 0 0 {name=p67 lab=t1}
C {devices/iopin.sym} -400 0 0 0 {name=p68 lab=t2}
C {devices/iopin.sym} -400 50 0 0 {name=p69 lab=t3}
C {devices/iopin.sym} -400 100 0 0 {name=p70 lab=t4}
C {devices/iopin.sym} -400 150 0 0 {name=p71 lab=t5}
C {devices/ipin.sym} -400 200 0 0 {name=p72 lab=c0}
C {devices/ipin.sym} -400 250 0 0 {name=p73 lab=c1}
C {devices/ipin.sym} -400 300 0 0 {name=p74 lab=c2}
C {devices/ipin.sym} -400 350 0 0 {name=p75 lab=c3}
C {devices/ipin.sym} -400 400 0 0 {name=p76 lab=c4}
C {devices/ipin.sym} -400 450 0 0 {name=p77 lab=c0b}
C {devices/ipin.sym} -400 500 0 0 {name=p78 lab=c1b}
C {devices/ipin.sym} -400 550 0 0 {name=p79 lab=c2b}
C {devices/ipin.sym} -400 600 0 0 {name=p80 lab=c3b}
C {devices/ipin.sym} -400 650 0 0 {name=p81 lab=c4b}
C {devices/iopin.sym} -400 750 0 0 {name=p83 lab=vssa}
