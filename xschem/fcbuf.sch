v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top mirror, 75 uA, carries 150 uA when slewing} 60 -50 0 0 0.2 0.2 {}
T {top mirror, 75 uA} 480 -50 0 0 0.2 0.2 {}
T {4.2 k, cuts the noise of M8 to under half} 900 -50 0 0 0.2 0.2 {}
T {4.2 k, matches R3} 1320 -50 0 0 0.2 0.2 {}
T {wide so M8 keeps its headroom at 150 uA} 60 210 0 0 0.2 0.2 {}
T {pmos cascode on the output} 480 210 0 0 0.2 0.2 {}
T {tail 150 uA, fifteen times M14} 900 210 0 0 0.2 0.2 {}
T {input pair near weak inversion, gm/Id about 18, well on the tail} 900 470 0 0 0.2 0.2 {}
T {input pair} 1320 470 0 0 0.2 0.2 {}
T {nmos cascode, mirror side} 60 470 0 0 0.2 0.2 {}
T {nmos cascode, output side} 480 470 0 0 0.2 0.2 {}
T {sink 150 uA, equal to the tail for full slew rate} 60 730 0 0 0.2 0.2 {}
T {sink 150 uA} 480 730 0 0 0.2 0.2 {}
T {2.7 k, 0.4 V drop, cuts the sink noise to under a third} 900 730 0 0 0.2 0.2 {}
T {2.7 k, matches R1} 1320 730 0 0 0.2 0.2 {}
T {takes ibias, one finger of M4} 60 1250 0 0 0.2 0.2 {}
T {40 k, fifteen times R1} 60 1510 0 0 0.2 0.2 {}
T {10 uA for vbp and vbpc} 480 1250 0 0 0.2 0.2 {}
T {40 k, as R5} 480 1510 0 0 0.2 0.2 {}
T {vbp diode for the tail} 900 990 0 0 0.2 0.2 {}
T {vbpc one vsg below vbp, own well} 900 1250 0 0 0.2 0.2 {}
T {5 uA into M17} 1320 990 0 0 0.2 0.2 {}
T {weak diode, holds the folding nodes 0.3 to 0.45 V above the sink sources} 1320 1250 0 0 0.2 0.2 {}
T {3 pF own load, so the output carries 5 pF with the ADC's 2 pF; every device and resistor of the amplifier is scaled by 5/3 of the 1 pF design with it, which keeps the bandwidth and lowers the kT/C noise at out} 1740 210 0 0 0.2 0.2 {}
T {C2 to C4 keep slewing kicks off the bias lines, which otherwise add a slow settling tail at the slow corner} 1740 990 0 0 0.2 0.2 {}
T {bias bypass} 1740 1250 0 0 0.2 0.2 {}
T {bias bypass, to vdda as vbpc follows it} 1740 1510 0 0 0.2 0.2 {}
T {wire-load estimate} 2160 -50 0 0 0.2 0.2 {}
T {wire-load estimate} 2160 210 0 0 0.2 0.2 {}
T {wire-load estimate} 2160 470 0 0 0.2 0.2 {}
T {wire-load estimate} 2160 730 0 0 0.2 0.2 {}
T {wire-load estimate} 2160 990 0 0 0.2 0.2 {}
T {2.0 k, 0.3 V, keeps tail noise off the held input, which the pair's Cgs couples it to} 2580 -50 0 0 0.2 0.2 {}
T {30 k, fifteen times R7} 2580 210 0 0 0.2 0.2 {}
T {52 k, holds vbnc at its old level} 2580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M8 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=mir}
C {devices/lab_pin.sym} 20 0 0 1 {name=p2 lab=vdda}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p3 lab=s8}
C {devices/lab_pin.sym} 20 30 0 1 {name=p4 lab=topl}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M9 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 0 0 0 {name=p5 lab=mir}
C {devices/lab_pin.sym} 440 0 0 1 {name=p6 lab=vdda}
C {devices/lab_pin.sym} 440 -30 0 1 {name=p7 lab=s9}
C {devices/lab_pin.sym} 440 30 0 1 {name=p8 lab=topr}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3 w=1u l=16u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=p9 lab=vdda}
C {devices/lab_pin.sym} 840 30 0 1 {name=p10 lab=s8}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R4 w=1u l=16u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=p11 lab=vdda}
C {devices/lab_pin.sym} 1260 30 0 1 {name=p12 lab=s9}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M10 l=0.5u w=66u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=p13 lab=vbpc}
C {devices/lab_pin.sym} 20 260 0 1 {name=p14 lab=vdda}
C {devices/lab_pin.sym} 20 230 0 1 {name=p15 lab=topl}
C {devices/lab_pin.sym} 20 290 0 1 {name=p16 lab=mir}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M11 l=0.5u w=66u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 260 0 0 {name=p17 lab=vbpc}
C {devices/lab_pin.sym} 440 260 0 1 {name=p18 lab=vdda}
C {devices/lab_pin.sym} 440 230 0 1 {name=p19 lab=topr}
C {devices/lab_pin.sym} 440 290 0 1 {name=p20 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M3 l=1u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 260 0 0 {name=p21 lab=vbp}
C {devices/lab_pin.sym} 860 260 0 1 {name=p22 lab=vdda}
C {devices/lab_pin.sym} 860 230 0 1 {name=p23 lab=s3}
C {devices/lab_pin.sym} 860 290 0 1 {name=p24 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=M1 l=0.5u w=520u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 0 {name=p25 lab=inp}
C {devices/lab_pin.sym} 860 520 0 1 {name=p26 lab=tail}
C {devices/lab_pin.sym} 860 490 0 1 {name=p27 lab=tail}
C {devices/lab_pin.sym} 860 550 0 1 {name=p28 lab=fold1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=M2 l=0.5u w=520u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 520 0 0 {name=p29 lab=inn}
C {devices/lab_pin.sym} 1280 520 0 1 {name=p30 lab=tail}
C {devices/lab_pin.sym} 1280 490 0 1 {name=p31 lab=tail}
C {devices/lab_pin.sym} 1280 550 0 1 {name=p32 lab=fold2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M6 l=0.6u w=33u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=p33 lab=vbnc}
C {devices/lab_pin.sym} 20 520 0 1 {name=p34 lab=vssa}
C {devices/lab_pin.sym} 20 490 0 1 {name=p35 lab=mir}
C {devices/lab_pin.sym} 20 550 0 1 {name=p36 lab=fold1}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M7 l=0.6u w=33u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 520 0 0 {name=p37 lab=vbnc}
C {devices/lab_pin.sym} 440 520 0 1 {name=p38 lab=vssa}
C {devices/lab_pin.sym} 440 490 0 1 {name=p39 lab=out}
C {devices/lab_pin.sym} 440 550 0 1 {name=p40 lab=fold2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M4 l=1u w=37.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 780 0 0 {name=p41 lab=ibias}
C {devices/lab_pin.sym} 20 780 0 1 {name=p42 lab=vssa}
C {devices/lab_pin.sym} 20 750 0 1 {name=p43 lab=fold1}
C {devices/lab_pin.sym} 20 810 0 1 {name=p44 lab=s4}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=M5 l=1u w=37.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 780 0 0 {name=p45 lab=ibias}
C {devices/lab_pin.sym} 440 780 0 1 {name=p46 lab=vssa}
C {devices/lab_pin.sym} 440 750 0 1 {name=p47 lab=fold2}
C {devices/lab_pin.sym} 440 810 0 1 {name=p48 lab=s5}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=R1 w=1u l=10.14u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 750 0 1 {name=p49 lab=s4}
C {devices/lab_pin.sym} 840 810 0 1 {name=p50 lab=vssa}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=R2 w=1u l=10.14u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 750 0 1 {name=p51 lab=s5}
C {devices/lab_pin.sym} 1260 810 0 1 {name=p52 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M12 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=p53 lab=ibias}
C {devices/lab_pin.sym} 20 1300 0 1 {name=p54 lab=vssa}
C {devices/lab_pin.sym} 20 1270 0 1 {name=p55 lab=ibias}
C {devices/lab_pin.sym} 20 1330 0 1 {name=p56 lab=s12}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R5 w=1u l=154.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=p57 lab=s12}
C {devices/lab_pin.sym} 0 1590 0 1 {name=p58 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=M13 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1300 0 0 {name=p59 lab=ibias}
C {devices/lab_pin.sym} 440 1300 0 1 {name=p60 lab=vssa}
C {devices/lab_pin.sym} 440 1270 0 1 {name=p61 lab=vbpc}
C {devices/lab_pin.sym} 440 1330 0 1 {name=p62 lab=s13}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=R6 w=1u l=154.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1530 0 1 {name=p63 lab=s13}
C {devices/lab_pin.sym} 420 1590 0 1 {name=p64 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=M14 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1040 0 0 {name=p65 lab=vbp}
C {devices/lab_pin.sym} 860 1040 0 1 {name=p66 lab=vdda}
C {devices/lab_pin.sym} 860 1010 0 1 {name=p67 lab=s14}
C {devices/lab_pin.sym} 860 1070 0 1 {name=p68 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=M15 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1300 0 0 {name=p69 lab=vbpc}
C {devices/lab_pin.sym} 860 1300 0 1 {name=p70 lab=vbp}
C {devices/lab_pin.sym} 860 1270 0 1 {name=p71 lab=vbp}
C {devices/lab_pin.sym} 860 1330 0 1 {name=p72 lab=vbpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=M16 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=p73 lab=vbp}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=p74 lab=vdda}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=p75 lab=s16}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=p76 lab=vbnc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=M17 l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=p77 lab=vbnc}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=p78 lab=vssa}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=p79 lab=vbnc}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=p80 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C1 model=cap_cmim w=44.63u l=44.63u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 1 {name=p81 lab=out}
C {devices/lab_pin.sym} 1680 290 0 1 {name=p82 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=C2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1010 0 1 {name=p83 lab=ibias}
C {devices/lab_pin.sym} 1680 1070 0 1 {name=p84 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=C3 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=p85 lab=vbnc}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=p86 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1680 1560 0 0 {name=C4 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=p87 lab=vdda}
C {devices/lab_pin.sym} 1680 1590 0 1 {name=p88 lab=vbpc}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=p89 lab=out}
C {devices/lab_pin.sym} 2100 30 0 1 {name=p90 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=p91 lab=tail}
C {devices/lab_pin.sym} 2100 290 0 1 {name=p92 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 520 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2100 490 0 1 {name=p93 lab=fold1}
C {devices/lab_pin.sym} 2100 550 0 1 {name=p94 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 1 {name=p95 lab=fold2}
C {devices/lab_pin.sym} 2100 810 0 1 {name=p96 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=p97 lab=mir}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=p98 lab=vssa}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R7 w=1u l=7.56u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=p99 lab=vdda}
C {devices/lab_pin.sym} 2520 30 0 1 {name=p100 lab=s3}
C {sg13g2_pr/rppd.sym} 2520 260 0 0 {name=R8 w=1u l=115u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 230 0 1 {name=p101 lab=vdda}
C {devices/lab_pin.sym} 2520 290 0 1 {name=p102 lab=s14}
C {sg13g2_pr/rppd.sym} 2520 520 0 0 {name=R9 w=1u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 490 0 1 {name=p103 lab=vdda}
C {devices/lab_pin.sym} 2520 550 0 1 {name=p104 lab=s16}
C {devices/ipin.sym} -300 0 0 0 {lab=inp}
C {devices/ipin.sym} -300 50 0 0 {lab=inn}
C {devices/opin.sym} -300 100 0 0 {lab=out}
C {devices/ipin.sym} -300 150 0 0 {lab=ibias}
C {devices/iopin.sym} -300 200 0 0 {lab=vdda}
C {devices/iopin.sym} -300 250 0 0 {lab=vssa}
