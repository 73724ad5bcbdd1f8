v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complementary bypass switches, each in its own wells with the body on the follower side, so the two conductances add to a level-independent sum; sized to 8% of their segment so the binary weights hold} 0 -500 0 0 0.2 0.2 {}
T {bit 0 to bit 4 from left to right; the isolated p-wells are modelled with their isolbox} 0 -440 0 0 0.2 0.2 {}
T {estimates of each own n-well's junction to the substrate} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=0.6u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=c0}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=t1}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=in}
C {sg13g2_pr/isolbox.sym} 200 0 0 0 {name=D0 model=isolbox l=20u w=20u spiceprefix=X}
C {devices/lab_pin.sym} 200 -60 0 0 {name=p5 lab=in}
C {devices/lab_pin.sym} 200 0 0 0 {name=p6 lab=vdda}
C {devices/lab_pin.sym} 200 60 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP0 l=0.5u w=140u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p8 lab=in}
C {devices/lab_pin.sym} -20 300 0 0 {name=p9 lab=c0b}
C {devices/lab_pin.sym} 20 330 0 1 {name=p10 lab=t1}
C {devices/lab_pin.sym} 20 300 0 1 {name=p11 lab=in}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C0 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=p12 lab=in}
C {devices/lab_pin.sym} 200 330 0 0 {name=p13 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p14 lab=t1}
C {devices/lab_pin.sym} 380 0 0 0 {name=p15 lab=c1}
C {devices/lab_pin.sym} 420 30 0 1 {name=p16 lab=t2}
C {devices/lab_pin.sym} 420 0 0 1 {name=p17 lab=t1}
C {sg13g2_pr/isolbox.sym} 600 0 0 0 {name=D1 model=isolbox l=12u w=12u spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 0 0 {name=p18 lab=t1}
C {devices/lab_pin.sym} 600 0 0 0 {name=p19 lab=vdda}
C {devices/lab_pin.sym} 600 60 0 0 {name=p20 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP1 l=0.5u w=70u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p21 lab=t1}
C {devices/lab_pin.sym} 380 300 0 0 {name=p22 lab=c1b}
C {devices/lab_pin.sym} 420 330 0 1 {name=p23 lab=t2}
C {devices/lab_pin.sym} 420 300 0 1 {name=p24 lab=t1}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=p25 lab=t1}
C {devices/lab_pin.sym} 600 330 0 0 {name=p26 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p27 lab=t2}
C {devices/lab_pin.sym} 780 0 0 0 {name=p28 lab=c2}
C {devices/lab_pin.sym} 820 30 0 1 {name=p29 lab=t3}
C {devices/lab_pin.sym} 820 0 0 1 {name=p30 lab=t2}
C {sg13g2_pr/isolbox.sym} 1000 0 0 0 {name=D2 model=isolbox l=8u w=8u spiceprefix=X}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=p31 lab=t2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=p32 lab=vdda}
C {devices/lab_pin.sym} 1000 60 0 0 {name=p33 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP2 l=0.5u w=35u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=p34 lab=t2}
C {devices/lab_pin.sym} 780 300 0 0 {name=p35 lab=c2b}
C {devices/lab_pin.sym} 820 330 0 1 {name=p36 lab=t3}
C {devices/lab_pin.sym} 820 300 0 1 {name=p37 lab=t2}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=p38 lab=t2}
C {devices/lab_pin.sym} 1000 330 0 0 {name=p39 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p40 lab=t3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p41 lab=c3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p42 lab=t4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p43 lab=t3}
C {sg13g2_pr/isolbox.sym} 1400 0 0 0 {name=D3 model=isolbox l=6u w=6u spiceprefix=X}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=p44 lab=t3}
C {devices/lab_pin.sym} 1400 0 0 0 {name=p45 lab=vdda}
C {devices/lab_pin.sym} 1400 60 0 0 {name=p46 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP3 l=0.5u w=17.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p47 lab=t3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p48 lab=c3b}
C {devices/lab_pin.sym} 1220 330 0 1 {name=p49 lab=t4}
C {devices/lab_pin.sym} 1220 300 0 1 {name=p50 lab=t3}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=p51 lab=t3}
C {devices/lab_pin.sym} 1400 330 0 0 {name=p52 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p53 lab=t4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p54 lab=c4}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p55 lab=t5}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p56 lab=t4}
C {sg13g2_pr/isolbox.sym} 1800 0 0 0 {name=D4 model=isolbox l=6u w=6u spiceprefix=X}
C {devices/lab_pin.sym} 1800 -60 0 0 {name=p57 lab=t4}
C {devices/lab_pin.sym} 1800 0 0 0 {name=p58 lab=vdda}
C {devices/lab_pin.sym} 1800 60 0 0 {name=p59 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP4 l=0.5u w=8.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p60 lab=t4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p61 lab=c4b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=p62 lab=t5}
C {devices/lab_pin.sym} 1620 300 0 1 {name=p63 lab=t4}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=p64 lab=t4}
C {devices/lab_pin.sym} 1800 330 0 0 {name=p65 lab=vssa}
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
C {devices/iopin.sym} -400 700 0 0 {name=p82 lab=vdda}
C {devices/iopin.sym} -400 750 0 0 {name=p83 lab=vssa}
