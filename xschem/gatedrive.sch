v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pre-driver at rated lengths; its current into the Miller capacitor sets the output's slew, 3.5 ns from 10 to 90% at fast, so bit 0's turn-off lifts lpf_in by 0.4 V where a nanosecond edge lifted it by 1.2 V} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p1 lab=vdrv}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p3 lab=g}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p4 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p5 lab=g}
C {devices/lab_pin.sym} -20 100 0 0 {name=p6 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=p7 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=p8 lab=vssa}
T {Miller capacitor from the output back to the output stage's gate} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p9 lab=out}
C {devices/lab_pin.sym} 300 30 0 0 {name=p10 lab=g}
T {output stage, strong enough to hold bit 0's bypass gate within 50 mV of its rail while the pixel steps the string under it; the gate sits at a rail once the edge is over, so the slow pre-driver costs no hold} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=p11 lab=vdrv}
C {devices/lab_pin.sym} 580 -100 0 0 {name=p12 lab=g}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p13 lab=out}
C {devices/lab_pin.sym} 620 -100 0 1 {name=p14 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=p15 lab=out}
C {devices/lab_pin.sym} 580 100 0 0 {name=p16 lab=g}
C {devices/lab_pin.sym} 620 130 0 1 {name=p17 lab=vssa}
C {devices/lab_pin.sym} 620 100 0 1 {name=p18 lab=vssa}
C {devices/ipin.sym} -300 -100 0 0 {name=p19 lab=in}
C {devices/opin.sym} -300 -50 0 0 {name=p20 lab=out}
C {devices/iopin.sym} -300 0 0 0 {name=p21 lab=vdrv}
C {devices/iopin.sym} -300 50 0 0 {name=p22 lab=vssa}
