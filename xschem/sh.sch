v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Csh, 2.5 pF in two plates, so the clamp divider brings the trimmed filter near lambda 1.3 with the core drawn} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=28.81e-6 l=28.81e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p1 lab=out}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p2 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=28.81e-6 l=28.81e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p3 lab=out}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p4 lab=vssa}
T {hold switch, complementary so its charge injection partly cancels; Ron Csh under 1 ns} 400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN1 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=p5 lab=in}
C {devices/lab_pin.sym} 380 -200 0 0 {name=p6 lab=shd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=p7 lab=out}
C {devices/lab_pin.sym} 420 -200 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=p9 lab=in}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p10 lab=shb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=p11 lab=out}
C {devices/lab_pin.sym} 620 -200 0 1 {name=p12 lab=in}
T {hold reset to vcl, 10 tau within the 10 ns pulse} 800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MN2 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p13 lab=vcl}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p14 lab=shrd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p15 lab=out}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p16 lab=vssa}
T {drivers of the hold switch on the drive rail; the pmos of the switch has its own well on its input, since a well on vdrv was forward-biased by the held node when vdda rises first (0.69 V at fast)} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p17 lab=vdrv}
C {devices/lab_pin.sym} -20 100 0 0 {name=p18 lab=sh}
C {devices/lab_pin.sym} 20 130 0 1 {name=p19 lab=shb}
C {devices/lab_pin.sym} 20 100 0 1 {name=p20 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p21 lab=shb}
C {devices/lab_pin.sym} -20 300 0 0 {name=p22 lab=sh}
C {devices/lab_pin.sym} 20 330 0 1 {name=p23 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 1 {name=p24 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p25 lab=vdrv}
C {devices/lab_pin.sym} 180 100 0 0 {name=p26 lab=shb}
C {devices/lab_pin.sym} 220 130 0 1 {name=p27 lab=shd}
C {devices/lab_pin.sym} 220 100 0 1 {name=p28 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=p29 lab=shd}
C {devices/lab_pin.sym} 180 300 0 0 {name=p30 lab=shb}
C {devices/lab_pin.sym} 220 330 0 1 {name=p31 lab=vssa}
C {devices/lab_pin.sym} 220 300 0 1 {name=p32 lab=vssa}
T {drivers of the hold reset} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=p33 lab=vdrv}
C {devices/lab_pin.sym} 380 100 0 0 {name=p34 lab=shr}
C {devices/lab_pin.sym} 420 130 0 1 {name=p35 lab=shrb}
C {devices/lab_pin.sym} 420 100 0 1 {name=p36 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p37 lab=shrb}
C {devices/lab_pin.sym} 380 300 0 0 {name=p38 lab=shr}
C {devices/lab_pin.sym} 420 330 0 1 {name=p39 lab=vssa}
C {devices/lab_pin.sym} 420 300 0 1 {name=p40 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=p41 lab=vdrv}
C {devices/lab_pin.sym} 580 100 0 0 {name=p42 lab=shrb}
C {devices/lab_pin.sym} 620 130 0 1 {name=p43 lab=shrd}
C {devices/lab_pin.sym} 620 100 0 1 {name=p44 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=p45 lab=shrd}
C {devices/lab_pin.sym} 580 300 0 0 {name=p46 lab=shrb}
C {devices/lab_pin.sym} 620 330 0 1 {name=p47 lab=vssa}
C {devices/lab_pin.sym} 620 300 0 1 {name=p48 lab=vssa}
T {wire-load estimates: the held node and the switch gates} 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=p49 lab=out}
C {devices/lab_pin.sym} 800 230 0 0 {name=p50 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=p51 lab=shd}
C {devices/lab_pin.sym} 1000 230 0 0 {name=p52 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=p53 lab=shb}
C {devices/lab_pin.sym} 1200 230 0 0 {name=p54 lab=vssa}
C {devices/ipin.sym} -300 -200 0 0 {name=p55 lab=in}
C {devices/opin.sym} -300 -150 0 0 {name=p56 lab=out}
C {devices/ipin.sym} -300 -100 0 0 {name=p57 lab=shr}
C {devices/ipin.sym} -300 -50 0 0 {name=p58 lab=sh}
C {devices/ipin.sym} -300 0 0 0 {name=p59 lab=vcl}
C {devices/iopin.sym} -300 50 0 0 {name=p60 lab=vdrv}
C {devices/iopin.sym} -300 100 0 0 {name=p61 lab=vssa}
