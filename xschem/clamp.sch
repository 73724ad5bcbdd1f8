v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ccl, 5.5 pF in four plates; top plates on the clamp node, bottom plates driven by the follower} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=30.2e-6 l=30.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p1 lab=out}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p2 lab=in}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=30.2e-6 l=30.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p3 lab=out}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p4 lab=in}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C3 model=cap_cmim w=30.2e-6 l=30.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p5 lab=out}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p6 lab=in}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C4 model=cap_cmim w=30.2e-6 l=30.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p7 lab=out}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p8 lab=in}
T {clamp switch, about 150 Ohm at vcl; the reference path must settle within the 20 ns after the hold, at slow too} 800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MS l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p9 lab=vcl}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p10 lab=cld}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p11 lab=out}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p12 lab=vssa}
T {drivers of the clamp switch} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p13 lab=vdrv}
C {devices/lab_pin.sym} -20 100 0 0 {name=p14 lab=cl}
C {devices/lab_pin.sym} 20 130 0 1 {name=p15 lab=clb}
C {devices/lab_pin.sym} 20 100 0 1 {name=p16 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p17 lab=clb}
C {devices/lab_pin.sym} -20 300 0 0 {name=p18 lab=cl}
C {devices/lab_pin.sym} 20 330 0 1 {name=p19 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 1 {name=p20 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p21 lab=vdrv}
C {devices/lab_pin.sym} 180 100 0 0 {name=p22 lab=clb}
C {devices/lab_pin.sym} 220 130 0 1 {name=p23 lab=cld}
C {devices/lab_pin.sym} 220 100 0 1 {name=p24 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN2 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=p25 lab=cld}
C {devices/lab_pin.sym} 180 300 0 0 {name=p26 lab=clb}
C {devices/lab_pin.sym} 220 330 0 1 {name=p27 lab=vssa}
C {devices/lab_pin.sym} 220 300 0 1 {name=p28 lab=vssa}
C {devices/ipin.sym} -300 -200 0 0 {name=p33 lab=in}
C {devices/opin.sym} -300 -150 0 0 {name=p34 lab=out}
C {devices/ipin.sym} -300 -100 0 0 {name=p35 lab=cl}
C {devices/ipin.sym} -300 -50 0 0 {name=p36 lab=vcl}
C {devices/iopin.sym} -300 0 0 0 {name=p37 lab=vdrv}
C {devices/iopin.sym} -300 50 0 0 {name=p38 lab=vssa}
