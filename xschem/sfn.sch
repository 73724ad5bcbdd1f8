v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower in its own p-well, body on the source, so no body effect; gm 1.2 mS at 150 uA} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p1 lab=vdda}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p3 lab=out}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p4 lab=out}
T {isolation of the follower's p-well} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 200 -100 0 0 {name=D1 model=isolbox l=24u w=24u spiceprefix=X}
C {devices/lab_pin.sym} 200 -160 0 0 {name=p5 lab=out}
C {devices/lab_pin.sym} 200 -100 0 0 {name=p6 lab=vdda}
C {devices/lab_pin.sym} 200 -40 0 0 {name=p7 lab=vssa}
T {cascode, holds the sink's drain} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.6u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p8 lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=p9 lab=vbnc}
C {devices/lab_pin.sym} 20 130 0 1 {name=p10 lab=tail}
C {devices/lab_pin.sym} 20 100 0 1 {name=p11 lab=vssa}
T {sink, 7.5 times the reference diode for 150 uA} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3 l=1u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p12 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=p13 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=p14 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 1 {name=p15 lab=vssa}
T {wire-load estimate of the output into the filter string} 400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=p16 lab=out}
C {devices/lab_pin.sym} 400 -70 0 0 {name=p17 lab=vssa}
C {devices/ipin.sym} -300 -100 0 0 {name=p18 lab=in}
C {devices/opin.sym} -300 -50 0 0 {name=p19 lab=out}
C {devices/ipin.sym} -300 0 0 0 {name=p20 lab=vbn}
C {devices/ipin.sym} -300 50 0 0 {name=p21 lab=vbnc}
C {devices/iopin.sym} -300 100 0 0 {name=p22 lab=vdda}
C {devices/iopin.sym} -300 150 0 0 {name=p23 lab=vssa}
