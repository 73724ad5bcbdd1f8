v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower in its own n-well, body on the source; wide for gm near 3 mS at 300 uA, so the clamp settles within 20 ns at slow} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p1 lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=p2 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=p3 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=p4 lab=out}
T {source, 15 times the bias diode for 300 uA; long for output resistance; 240 um wide, twice the undegenerated width, so its saturation voltage drops by 70 mV and the degeneration's drop does not bend the follower at the top of its range} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M2 l=1u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p5 lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p6 lab=vbpf}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p7 lab=out}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p8 lab=vdda}
T {estimate of the own n-well's junction to the substrate} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 100 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=p9 lab=out}
C {devices/lab_pin.sym} 300 130 0 0 {name=p10 lab=vssa}
T {wire-load estimate of the output to the clamp capacitor} 500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 100 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=p11 lab=out}
C {devices/lab_pin.sym} 500 130 0 0 {name=p12 lab=vssa}
T {bias filter, 70 kOhm and 6 pF put the bias line noise below 0.4 MHz, where the double sampling removes it; the large capacitor keeps the output swing coupled through the source device small} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -100 0 0 {name=R1 w=0.5e-6 l=26e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=p18 lab=vbp}
C {devices/lab_pin.sym} 700 -70 0 0 {name=p19 lab=vbpf}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C3 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=p20 lab=vdda}
C {devices/lab_pin.sym} 900 -70 0 0 {name=p21 lab=vbpf}
T {source degeneration, 1.2 kOhm cuts the source's drain noise current by 1 + gm R, about 3.5, and its 0.4 V drop leaves the source 0.38 V above saturation at a 1.0 V input, the filter node's highest, at slow and slow_cold} 1100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R2 w=4u l=18.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=p22 lab=vdda}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=p23 lab=tail}
C {devices/ipin.sym} -300 -100 0 0 {name=p13 lab=in}
C {devices/opin.sym} -300 -50 0 0 {name=p14 lab=out}
C {devices/ipin.sym} -300 0 0 0 {name=p15 lab=vbp}
C {devices/ipin.sym} -300 25 0 0 {name=p28 lab=byp}
C {devices/iopin.sym} -300 50 0 0 {name=p16 lab=vdda}
C {devices/iopin.sym} -300 100 0 0 {name=p17 lab=vssa}
T {filter bypass while the logic's reset is held, so the 6 pF follows the bias line and its start-up copies rather than settling through 70 kOhm in 4 to 8 us; 10 um is enough at slow_cold, where its gate drive is only vbp, about 1.4 V, and a wider switch puts more charge on vbpf at release; its own well on vbp, since its gate swings to vdrv} 1300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=p24 lab=vbp}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=p25 lab=byp}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=p26 lab=vbpf}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=p27 lab=vbp}
