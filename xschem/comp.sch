v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=l0 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=l1 lab=ref_hi}
C {devices/ipin.sym} -400 80 0 0 {name=l2 lab=ref_lo}
C {devices/ipin.sym} -400 120 0 0 {name=l3 lab=strobe}
C {devices/ipin.sym} -400 160 0 0 {name=l4 lab=az}
C {devices/ipin.sym} -400 200 0 0 {name=l5 lab=test}
C {devices/ipin.sym} -400 240 0 0 {name=l6 lab=en}
C {devices/opin.sym} -400 280 0 0 {name=l7 lab=out}
C {devices/ipin.sym} -400 320 0 0 {name=l8 lab=ibias}
C {devices/iopin.sym} -400 360 0 0 {name=l9 lab=vdrv}
C {devices/iopin.sym} -400 400 0 0 {name=l10 lab=vddd}
C {devices/iopin.sym} -400 440 0 0 {name=l11 lab=vssa}
T {bias and enable} 0 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MEN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=p2 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=p3 lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=vssa}
T {enable switch between the diode and the sink} -30 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MHI l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=p5 lab=ibias}
C {devices/lab_pin.sym} 280 30 0 1 {name=p6 lab=vssa}
C {devices/lab_pin.sym} 240 0 0 0 {name=p7 lab=enb}
C {devices/lab_pin.sym} 280 0 0 1 {name=p8 lab=vssa}
T {holds ibias low when disabled, so the sink draws nothing from vdrv} 230 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MHT l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=p9 lab=tail}
C {devices/lab_pin.sym} 540 30 0 1 {name=p10 lab=vssa}
C {devices/lab_pin.sym} 500 0 0 0 {name=p11 lab=enb}
C {devices/lab_pin.sym} 540 0 0 1 {name=p12 lab=vssa}
T {holds the idle tail at ground, where the input pair is off, against the kick of the input dips} 490 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MHT2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=p13 lab=tail2}
C {devices/lab_pin.sym} 800 30 0 1 {name=p14 lab=vssa}
C {devices/lab_pin.sym} 760 0 0 0 {name=p15 lab=enb}
C {devices/lab_pin.sym} 800 0 0 1 {name=p16 lab=vssa}
T {same for the second stage} 750 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP0 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p21 lab=vdrv}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p22 lab=pbias}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p23 lab=pbias}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p24 lab=vdrv}
T {takes the 10 uA sink, 0.3 V overdrive} 1270 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MPT l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=p25 lab=vdrv}
C {devices/lab_pin.sym} 1580 30 0 1 {name=p26 lab=tail}
C {devices/lab_pin.sym} 1540 0 0 0 {name=p27 lab=pbias}
C {devices/lab_pin.sym} 1580 0 0 1 {name=p28 lab=vdrv}
T {tail, 4 fingers of MP0 for 40 uA} 1530 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MPP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=p29 lab=vdrv}
C {devices/lab_pin.sym} 1840 30 0 1 {name=p30 lab=pbias}
C {devices/lab_pin.sym} 1800 0 0 0 {name=p31 lab=en}
C {devices/lab_pin.sym} 1840 0 0 1 {name=p32 lab=vdrv}
T {tail off when disabled} 1790 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MENIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=p33 lab=vdrv}
C {devices/lab_pin.sym} 2100 30 0 1 {name=p34 lab=enb}
C {devices/lab_pin.sym} 2060 0 0 0 {name=p35 lab=en}
C {devices/lab_pin.sym} 2100 0 0 1 {name=p36 lab=vdrv}
T {en inverter, rated lengths} 2050 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 0 0 0 {name=MENIN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=p37 lab=enb}
C {devices/lab_pin.sym} 2360 30 0 1 {name=p38 lab=vssa}
C {devices/lab_pin.sym} 2320 0 0 0 {name=p39 lab=en}
C {devices/lab_pin.sym} 2360 0 0 1 {name=p40 lab=vssa}
T {rated length} 2310 50 0 0 0.15 0.15 {}
T {auto-zero gating} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MAZPA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=p41 lab=vdrv}
C {devices/lab_pin.sym} 20 290 0 1 {name=p42 lab=azn}
C {devices/lab_pin.sym} -20 260 0 0 {name=p43 lab=az}
C {devices/lab_pin.sym} 20 260 0 1 {name=p44 lab=vdrv}
T {az AND test AND en} -30 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=MAZPB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=p45 lab=vdrv}
C {devices/lab_pin.sym} 280 290 0 1 {name=p46 lab=azn}
C {devices/lab_pin.sym} 240 260 0 0 {name=p47 lab=test}
C {devices/lab_pin.sym} 280 260 0 1 {name=p48 lab=vdrv}
T {rated length} 230 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MAZPC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=p49 lab=vdrv}
C {devices/lab_pin.sym} 540 290 0 1 {name=p50 lab=azn}
C {devices/lab_pin.sym} 500 260 0 0 {name=p51 lab=en}
C {devices/lab_pin.sym} 540 260 0 1 {name=p52 lab=vdrv}
T {rated length} 490 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=MAZNA l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=p53 lab=azn}
C {devices/lab_pin.sym} 800 290 0 1 {name=p54 lab=azm}
C {devices/lab_pin.sym} 760 260 0 0 {name=p55 lab=az}
C {devices/lab_pin.sym} 800 260 0 1 {name=p56 lab=vssa}
T {3 in series} 750 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 260 0 0 {name=MAZNB l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=p57 lab=azm}
C {devices/lab_pin.sym} 1060 290 0 1 {name=p58 lab=azm2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=p59 lab=test}
C {devices/lab_pin.sym} 1060 260 0 1 {name=p60 lab=vssa}
T {3 in series} 1010 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=MAZNC l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=p61 lab=azm2}
C {devices/lab_pin.sym} 1320 290 0 1 {name=p62 lab=vssa}
C {devices/lab_pin.sym} 1280 260 0 0 {name=p63 lab=en}
C {devices/lab_pin.sym} 1320 260 0 1 {name=p64 lab=vssa}
T {3 in series} 1270 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 260 0 0 {name=MAZIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=p65 lab=vdrv}
C {devices/lab_pin.sym} 1580 290 0 1 {name=p66 lab=azt}
C {devices/lab_pin.sym} 1540 260 0 0 {name=p67 lab=azn}
C {devices/lab_pin.sym} 1580 260 0 1 {name=p68 lab=vdrv}
T {NAND of azn and en drives the input resets, high while disabled so that they hold xp and xn} 1530 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 260 0 0 {name=MAZIN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 1 {name=p69 lab=azt}
C {devices/lab_pin.sym} 1840 290 0 1 {name=p70 lab=azi}
C {devices/lab_pin.sym} 1800 260 0 0 {name=p71 lab=azn}
C {devices/lab_pin.sym} 1840 260 0 1 {name=p72 lab=vssa}
T {2 in series, twice as wide} 1790 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2000 0 0 {name=MAZIP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=p437 lab=vdrv}
C {devices/lab_pin.sym} 1580 2030 0 1 {name=p438 lab=azt}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=p439 lab=en}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=p440 lab=vdrv}
T {second input of the NAND} 1530 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2000 0 0 {name=MAZIN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1970 0 1 {name=p441 lab=azi}
C {devices/lab_pin.sym} 1840 2030 0 1 {name=p442 lab=vssa}
C {devices/lab_pin.sym} 1800 2000 0 0 {name=p443 lab=en}
C {devices/lab_pin.sym} 1840 2000 0 1 {name=p444 lab=vssa}
T {2 in series} 1790 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 260 0 0 {name=MD1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=p73 lab=vdrv}
C {devices/lab_pin.sym} 2100 290 0 1 {name=p74 lab=azd1}
C {devices/lab_pin.sym} 2060 260 0 0 {name=p75 lab=azt}
C {devices/lab_pin.sym} 2100 260 0 1 {name=p76 lab=vdrv}
T {delay so rnode moves after the resets open} 2050 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 260 0 0 {name=MD1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 230 0 1 {name=p77 lab=azd1}
C {devices/lab_pin.sym} 2360 290 0 1 {name=p78 lab=vssa}
C {devices/lab_pin.sym} 2320 260 0 0 {name=p79 lab=azt}
C {devices/lab_pin.sym} 2360 260 0 1 {name=p80 lab=vssa}
T {rated length} 2310 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 260 0 0 {name=MD2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 1 {name=p81 lab=vdrv}
C {devices/lab_pin.sym} 2620 290 0 1 {name=p82 lab=azd}
C {devices/lab_pin.sym} 2580 260 0 0 {name=p83 lab=azd1}
C {devices/lab_pin.sym} 2620 260 0 1 {name=p84 lab=vdrv}
T {drives MSH} 2570 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 260 0 0 {name=MD2N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 230 0 1 {name=p85 lab=azd}
C {devices/lab_pin.sym} 2880 290 0 1 {name=p86 lab=vssa}
C {devices/lab_pin.sym} 2840 260 0 0 {name=p87 lab=azd1}
C {devices/lab_pin.sym} 2880 260 0 1 {name=p88 lab=vssa}
T {rated length} 2830 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 260 0 0 {name=MD3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3140 230 0 1 {name=p89 lab=vdrv}
C {devices/lab_pin.sym} 3140 290 0 1 {name=p90 lab=azdn}
C {devices/lab_pin.sym} 3100 260 0 0 {name=p91 lab=azd}
C {devices/lab_pin.sym} 3140 260 0 1 {name=p92 lab=vdrv}
T {drives MSL} 3090 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 260 0 0 {name=MD3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3400 230 0 1 {name=p93 lab=azdn}
C {devices/lab_pin.sym} 3400 290 0 1 {name=p94 lab=vssa}
C {devices/lab_pin.sym} 3360 260 0 0 {name=p95 lab=azd}
C {devices/lab_pin.sym} 3400 260 0 1 {name=p96 lab=vssa}
T {rated length} 3350 310 0 0 0.15 0.15 {}
T {front end} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CIN model=cap_cmim w=49e-6 l=49e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=p97 lab=xp}
C {devices/lab_pin.sym} 0 550 0 0 {name=p98 lab=inp}
T {3.6 pF: sized against the input pair capacitance} -30 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 520 0 0 {name=CREF model=cap_cmim w=49e-6 l=49.195e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 0 {name=p99 lab=xn}
C {devices/lab_pin.sym} 260 550 0 0 {name=p100 lab=rnode}
T {1.004 x CIN with the perimeter term} 230 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=CTRIM model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=p101 lab=xp}
C {devices/lab_pin.sym} 520 550 0 0 {name=p102 lab=vssa}
T {15 fF sets the 0.4 % centring, because the pair bootstraps its gate capacitance} 490 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=CRB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 490 0 0 {name=p103 lab=rnode}
C {devices/lab_pin.sym} 780 550 0 0 {name=p104 lab=vssa}
T {2 pF like the load on inp, keeps kickback common mode} 750 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 520 0 0 {name=MRP l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=p105 lab=xp}
C {devices/lab_pin.sym} 1060 550 0 1 {name=p106 lab=ref_hi}
C {devices/lab_pin.sym} 1020 520 0 0 {name=p107 lab=azr}
C {devices/lab_pin.sym} 1060 520 0 1 {name=p108 lab=vssa}
T {input reset, settles within az at slow} 1010 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 520 0 0 {name=MRN l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=p109 lab=xn}
C {devices/lab_pin.sym} 1320 550 0 1 {name=p110 lab=ref_hi}
C {devices/lab_pin.sym} 1280 520 0 0 {name=p111 lab=azr}
C {devices/lab_pin.sym} 1320 520 0 1 {name=p112 lab=vssa}
T {matches MRP} 1270 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 520 0 0 {name=MSH l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=p113 lab=rnode}
C {devices/lab_pin.sym} 1580 550 0 1 {name=p114 lab=ref_hi}
C {devices/lab_pin.sym} 1540 520 0 0 {name=p115 lab=azd}
C {devices/lab_pin.sym} 1580 520 0 1 {name=p116 lab=vssa}
T {reference select, carries the CREF charge} 1530 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 520 0 0 {name=MSL l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 490 0 1 {name=p117 lab=rnode}
C {devices/lab_pin.sym} 1840 550 0 1 {name=p118 lab=ref_lo}
C {devices/lab_pin.sym} 1800 520 0 0 {name=p119 lab=azdn}
C {devices/lab_pin.sym} 1840 520 0 1 {name=p120 lab=vssa}
T {matches MSH} 1790 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2080 520 0 0 {name=CWXP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2080 490 0 0 {name=p121 lab=xp}
C {devices/lab_pin.sym} 2080 550 0 0 {name=p122 lab=vssa}
T {wire-load estimate} 2050 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2340 520 0 0 {name=CWXN model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2340 490 0 0 {name=p123 lab=xn}
C {devices/lab_pin.sym} 2340 550 0 0 {name=p124 lab=vssa}
T {wire-load estimate} 2310 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 520 0 0 {name=CWR model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2600 490 0 0 {name=p125 lab=rnode}
C {devices/lab_pin.sym} 2600 550 0 0 {name=p126 lab=vssa}
T {wire-load estimate} 2570 570 0 0 0.15 0.15 {}
T {preamplifier} 0 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MIP0 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=p127 lab=tail}
C {devices/lab_pin.sym} 20 810 0 1 {name=p128 lab=dp}
C {devices/lab_pin.sym} -20 780 0 0 {name=p129 lab=xp}
C {devices/lab_pin.sym} 20 780 0 1 {name=p130 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} -30 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 780 0 0 {name=MIP1 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=p131 lab=tail}
C {devices/lab_pin.sym} 280 810 0 1 {name=p132 lab=dp}
C {devices/lab_pin.sym} 240 780 0 0 {name=p133 lab=xp}
C {devices/lab_pin.sym} 280 780 0 1 {name=p134 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 230 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 780 0 0 {name=MIP2 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=p135 lab=tail}
C {devices/lab_pin.sym} 540 810 0 1 {name=p136 lab=dp}
C {devices/lab_pin.sym} 500 780 0 0 {name=p137 lab=xp}
C {devices/lab_pin.sym} 540 780 0 1 {name=p138 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 490 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 780 0 0 {name=MIP3 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=p139 lab=tail}
C {devices/lab_pin.sym} 800 810 0 1 {name=p140 lab=dp}
C {devices/lab_pin.sym} 760 780 0 0 {name=p141 lab=xp}
C {devices/lab_pin.sym} 800 780 0 1 {name=p142 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 750 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 780 0 0 {name=MIN0 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=p143 lab=tail}
C {devices/lab_pin.sym} 1060 810 0 1 {name=p144 lab=dn}
C {devices/lab_pin.sym} 1020 780 0 0 {name=p145 lab=xn}
C {devices/lab_pin.sym} 1060 780 0 1 {name=p146 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 1010 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 780 0 0 {name=MIN1 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=p147 lab=tail}
C {devices/lab_pin.sym} 1320 810 0 1 {name=p148 lab=dn}
C {devices/lab_pin.sym} 1280 780 0 0 {name=p149 lab=xn}
C {devices/lab_pin.sym} 1320 780 0 1 {name=p150 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 1270 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 780 0 0 {name=MIN2 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 1 {name=p151 lab=tail}
C {devices/lab_pin.sym} 1580 810 0 1 {name=p152 lab=dn}
C {devices/lab_pin.sym} 1540 780 0 0 {name=p153 lab=xn}
C {devices/lab_pin.sym} 1580 780 0 1 {name=p154 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 1530 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 780 0 0 {name=MIN3 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 750 0 1 {name=p155 lab=tail}
C {devices/lab_pin.sym} 1840 810 0 1 {name=p156 lab=dn}
C {devices/lab_pin.sym} 1800 780 0 0 {name=p157 lab=xn}
C {devices/lab_pin.sym} 1840 780 0 1 {name=p158 lab=vdrv}
T {one of 4 units a side, 480 um2 a side} 1790 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 780 0 0 {name=MLP l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 1 {name=p159 lab=dp}
C {devices/lab_pin.sym} 2100 810 0 1 {name=p160 lab=vssa}
C {devices/lab_pin.sym} 2060 780 0 0 {name=p161 lab=dp}
C {devices/lab_pin.sym} 2100 780 0 1 {name=p162 lab=vssa}
T {diode load, gain about 9, small so that dp settles within az} 2050 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 780 0 0 {name=MLN l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 750 0 1 {name=p163 lab=dn}
C {devices/lab_pin.sym} 2360 810 0 1 {name=p164 lab=vssa}
C {devices/lab_pin.sym} 2320 780 0 0 {name=p165 lab=dn}
C {devices/lab_pin.sym} 2360 780 0 1 {name=p166 lab=vssa}
T {matches MLP} 2310 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2860 780 0 0 {name=CWDP model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2860 750 0 0 {name=p171 lab=dp}
C {devices/lab_pin.sym} 2860 810 0 0 {name=p172 lab=vssa}
T {wire-load estimate} 2830 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3120 780 0 0 {name=CWDN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3120 750 0 0 {name=p173 lab=dn}
C {devices/lab_pin.sym} 3120 810 0 0 {name=p174 lab=vssa}
T {wire-load estimate} 3090 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3380 780 0 0 {name=CWT model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3380 750 0 0 {name=p175 lab=tail}
C {devices/lab_pin.sym} 3380 810 0 0 {name=p176 lab=vssa}
T {wire-load estimate} 3350 830 0 0 0.15 0.15 {}
T {second stage} 0 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPT2 l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=p177 lab=vdrv}
C {devices/lab_pin.sym} 20 1070 0 1 {name=p178 lab=tail2}
C {devices/lab_pin.sym} -20 1040 0 0 {name=p179 lab=pbias}
C {devices/lab_pin.sym} 20 1040 0 1 {name=p180 lab=vdrv}
T {tail, 4 fingers of MP0 for 40 uA} -30 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1040 0 0 {name=MJA0 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 1 {name=p181 lab=tail2}
C {devices/lab_pin.sym} 280 1070 0 1 {name=p182 lab=ea}
C {devices/lab_pin.sym} 240 1040 0 0 {name=p183 lab=dn}
C {devices/lab_pin.sym} 280 1040 0 1 {name=p184 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 230 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1040 0 0 {name=MJA1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=p185 lab=tail2}
C {devices/lab_pin.sym} 540 1070 0 1 {name=p186 lab=ea}
C {devices/lab_pin.sym} 500 1040 0 0 {name=p187 lab=dn}
C {devices/lab_pin.sym} 540 1040 0 1 {name=p188 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 490 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1040 0 0 {name=MJA2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=p189 lab=tail2}
C {devices/lab_pin.sym} 800 1070 0 1 {name=p190 lab=ea}
C {devices/lab_pin.sym} 760 1040 0 0 {name=p191 lab=dn}
C {devices/lab_pin.sym} 800 1040 0 1 {name=p192 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 750 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1040 0 0 {name=MJA3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=p193 lab=tail2}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=p194 lab=ea}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=p195 lab=dn}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=p196 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 1010 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1040 0 0 {name=MJB0 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=p197 lab=tail2}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=p198 lab=eb}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=p199 lab=dp}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=p200 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 1270 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1040 0 0 {name=MJB1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=p201 lab=tail2}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=p202 lab=eb}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=p203 lab=dp}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=p204 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 1530 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1040 0 0 {name=MJB2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=p205 lab=tail2}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=p206 lab=eb}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=p207 lab=dp}
C {devices/lab_pin.sym} 1840 1040 0 1 {name=p208 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 1790 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1040 0 0 {name=MJB3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=p209 lab=tail2}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=p210 lab=eb}
C {devices/lab_pin.sym} 2060 1040 0 0 {name=p211 lab=dp}
C {devices/lab_pin.sym} 2100 1040 0 1 {name=p212 lab=vdrv}
T {one of 4 units a side, small since its offset is stored} 2050 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1040 0 0 {name=MLA l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1010 0 1 {name=p213 lab=ea}
C {devices/lab_pin.sym} 2360 1070 0 1 {name=p214 lab=vssa}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=p215 lab=ea}
C {devices/lab_pin.sym} 2360 1040 0 1 {name=p216 lab=vssa}
T {diode load, gain about 4 at 20 uA} 2310 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1040 0 0 {name=MLB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1010 0 1 {name=p217 lab=eb}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=p218 lab=vssa}
C {devices/lab_pin.sym} 2580 1040 0 0 {name=p219 lab=eb}
C {devices/lab_pin.sym} 2620 1040 0 1 {name=p220 lab=vssa}
T {matches MLA} 2570 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2860 1040 0 0 {name=CWEA model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2860 1010 0 0 {name=p221 lab=ea}
C {devices/lab_pin.sym} 2860 1070 0 0 {name=p222 lab=vssa}
T {wire-load estimate} 2830 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3120 1040 0 0 {name=CWEB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3120 1010 0 0 {name=p223 lab=eb}
C {devices/lab_pin.sym} 3120 1070 0 0 {name=p224 lab=vssa}
T {wire-load estimate} 3090 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3380 1040 0 0 {name=CWT2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3380 1010 0 0 {name=p225 lab=tail2}
C {devices/lab_pin.sym} 3380 1070 0 0 {name=p226 lab=vssa}
T {wire-load estimate} 3350 1090 0 0 0.15 0.15 {}
T {strobe gating and latch} 0 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MSTPA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=p227 lab=vdrv}
C {devices/lab_pin.sym} 20 1330 0 1 {name=p228 lab=stbn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=p229 lab=strobe}
C {devices/lab_pin.sym} 20 1300 0 1 {name=p230 lab=vdrv}
T {strobe AND en AND NOT test: no decision fires in a test pixel, whose kickback would stay on the floating inputs; pull-ups 1 um so that the latch reset does not kick sb below ground} -30 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1300 0 0 {name=MSTPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1270 0 1 {name=p231 lab=vdrv}
C {devices/lab_pin.sym} 280 1330 0 1 {name=p232 lab=stbn}
C {devices/lab_pin.sym} 240 1300 0 0 {name=p233 lab=en}
C {devices/lab_pin.sym} 280 1300 0 1 {name=p234 lab=vdrv}
T {rated length} 230 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1300 0 0 {name=MSTNA l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=p235 lab=stbn}
C {devices/lab_pin.sym} 540 1330 0 1 {name=p236 lab=stm}
C {devices/lab_pin.sym} 500 1300 0 0 {name=p237 lab=strobe}
C {devices/lab_pin.sym} 540 1300 0 1 {name=p238 lab=vssa}
T {2 in series} 490 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1300 0 0 {name=MSTNB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=p239 lab=stm}
C {devices/lab_pin.sym} 800 1330 0 1 {name=p240 lab=stm2}
C {devices/lab_pin.sym} 760 1300 0 0 {name=p241 lab=testb}
C {devices/lab_pin.sym} 800 1300 0 1 {name=p242 lab=vssa}
T {2 in series} 750 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1300 0 0 {name=MT l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=p243 lab=vdrv}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=p244 lab=lt}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=p245 lab=stbn}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=p246 lab=vdrv}
T {sized for the decision time at slow, 85 C} 1010 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1300 0 0 {name=MI1a l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=p247 lab=lt}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=p248 lab=qa}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=p249 lab=ga}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=p250 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 1270 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1300 0 0 {name=MI1b l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=p251 lab=lt}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=p252 lab=qa}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=p253 lab=ga}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=p254 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 1530 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1300 0 0 {name=MI1c l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1270 0 1 {name=p255 lab=lt}
C {devices/lab_pin.sym} 1840 1330 0 1 {name=p256 lab=qa}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=p257 lab=ga}
C {devices/lab_pin.sym} 1840 1300 0 1 {name=p258 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 1790 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1300 0 0 {name=MI1d l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=p259 lab=lt}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=p260 lab=qa}
C {devices/lab_pin.sym} 2060 1300 0 0 {name=p261 lab=ga}
C {devices/lab_pin.sym} 2100 1300 0 1 {name=p262 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 2050 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1300 0 0 {name=MI2a l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1270 0 1 {name=p263 lab=lt}
C {devices/lab_pin.sym} 2360 1330 0 1 {name=p264 lab=qb}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=p265 lab=gb}
C {devices/lab_pin.sym} 2360 1300 0 1 {name=p266 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 2310 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1300 0 0 {name=MI2b l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=p267 lab=lt}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=p268 lab=qb}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=p269 lab=gb}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=p270 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 2570 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1300 0 0 {name=MI2c l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1270 0 1 {name=p271 lab=lt}
C {devices/lab_pin.sym} 2880 1330 0 1 {name=p272 lab=qb}
C {devices/lab_pin.sym} 2840 1300 0 0 {name=p273 lab=gb}
C {devices/lab_pin.sym} 2880 1300 0 1 {name=p274 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 2830 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1300 0 0 {name=MI2d l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3140 1270 0 1 {name=p275 lab=lt}
C {devices/lab_pin.sym} 3140 1330 0 1 {name=p276 lab=qb}
C {devices/lab_pin.sym} 3100 1300 0 0 {name=p277 lab=gb}
C {devices/lab_pin.sym} 3140 1300 0 1 {name=p278 lab=vdrv}
T {one of 4 units a side, L = 2 um against the length spread} 3090 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 1300 0 0 {name=MC1a l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3400 1270 0 1 {name=p279 lab=qa}
C {devices/lab_pin.sym} 3400 1330 0 1 {name=p280 lab=sa}
C {devices/lab_pin.sym} 3360 1300 0 0 {name=p281 lab=sb}
C {devices/lab_pin.sym} 3400 1300 0 1 {name=p282 lab=vdrv}
T {one of 2 units, cross-coupled} 3350 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1300 0 0 {name=MC1b l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 1270 0 1 {name=p283 lab=qa}
C {devices/lab_pin.sym} 3660 1330 0 1 {name=p284 lab=sa}
C {devices/lab_pin.sym} 3620 1300 0 0 {name=p285 lab=sb}
C {devices/lab_pin.sym} 3660 1300 0 1 {name=p286 lab=vdrv}
T {one of 2 units, cross-coupled} 3610 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1300 0 0 {name=MC2a l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 1270 0 1 {name=p287 lab=qb}
C {devices/lab_pin.sym} 3920 1330 0 1 {name=p288 lab=sb}
C {devices/lab_pin.sym} 3880 1300 0 0 {name=p289 lab=sa}
C {devices/lab_pin.sym} 3920 1300 0 1 {name=p290 lab=vdrv}
T {one of 2 units, cross-coupled} 3870 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 1300 0 0 {name=MC2b l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1270 0 1 {name=p291 lab=qb}
C {devices/lab_pin.sym} 4180 1330 0 1 {name=p292 lab=sb}
C {devices/lab_pin.sym} 4140 1300 0 0 {name=p293 lab=sa}
C {devices/lab_pin.sym} 4180 1300 0 1 {name=p294 lab=vdrv}
T {one of 2 units, cross-coupled} 4130 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 1300 0 0 {name=MN1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 1270 0 1 {name=p295 lab=sa}
C {devices/lab_pin.sym} 4440 1330 0 1 {name=p296 lab=vssa}
C {devices/lab_pin.sym} 4400 1300 0 0 {name=p297 lab=sb}
C {devices/lab_pin.sym} 4440 1300 0 1 {name=p298 lab=vssa}
T {cross-coupled, rated length} 4390 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 1300 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4700 1270 0 1 {name=p299 lab=sb}
C {devices/lab_pin.sym} 4700 1330 0 1 {name=p300 lab=vssa}
C {devices/lab_pin.sym} 4660 1300 0 0 {name=p301 lab=sa}
C {devices/lab_pin.sym} 4700 1300 0 1 {name=p302 lab=vssa}
T {cross-coupled, rated length} 4650 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4940 1300 0 0 {name=MR1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4960 1270 0 1 {name=p303 lab=qa}
C {devices/lab_pin.sym} 4960 1330 0 1 {name=p304 lab=vssa}
C {devices/lab_pin.sym} 4920 1300 0 0 {name=p305 lab=stbn}
C {devices/lab_pin.sym} 4960 1300 0 1 {name=p306 lab=vssa}
T {reset between strobes} 4910 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 1300 0 0 {name=MR2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5220 1270 0 1 {name=p307 lab=qb}
C {devices/lab_pin.sym} 5220 1330 0 1 {name=p308 lab=vssa}
C {devices/lab_pin.sym} 5180 1300 0 0 {name=p309 lab=stbn}
C {devices/lab_pin.sym} 5220 1300 0 1 {name=p310 lab=vssa}
T {reset between strobes} 5170 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 1300 0 0 {name=MR3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5480 1270 0 1 {name=p311 lab=sa}
C {devices/lab_pin.sym} 5480 1330 0 1 {name=p312 lab=vssa}
C {devices/lab_pin.sym} 5440 1300 0 0 {name=p313 lab=stbn}
C {devices/lab_pin.sym} 5480 1300 0 1 {name=p314 lab=vssa}
T {reset between strobes} 5430 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 1300 0 0 {name=MR4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5740 1270 0 1 {name=p315 lab=sb}
C {devices/lab_pin.sym} 5740 1330 0 1 {name=p316 lab=vssa}
C {devices/lab_pin.sym} 5700 1300 0 0 {name=p317 lab=stbn}
C {devices/lab_pin.sym} 5740 1300 0 1 {name=p318 lab=vssa}
T {reset between strobes} 5690 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5980 1300 0 0 {name=CWSA model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5980 1270 0 0 {name=p319 lab=sa}
C {devices/lab_pin.sym} 5980 1330 0 0 {name=p320 lab=vssa}
T {wire-load estimate} 5950 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 6240 1300 0 0 {name=CWSB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 6240 1270 0 0 {name=p321 lab=sb}
C {devices/lab_pin.sym} 6240 1330 0 0 {name=p322 lab=vssa}
T {wire-load estimate} 6210 1350 0 0 0.15 0.15 {}
T {output latch and level} 0 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MBAP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=p323 lab=vdrv}
C {devices/lab_pin.sym} 20 1590 0 1 {name=p324 lab=san}
C {devices/lab_pin.sym} -20 1560 0 0 {name=p325 lab=sa}
C {devices/lab_pin.sym} 20 1560 0 1 {name=p326 lab=vdrv}
T {buffer, the SR state must not load sa} -30 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1560 0 0 {name=MBAN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1530 0 1 {name=p327 lab=san}
C {devices/lab_pin.sym} 280 1590 0 1 {name=p328 lab=vssa}
C {devices/lab_pin.sym} 240 1560 0 0 {name=p329 lab=sa}
C {devices/lab_pin.sym} 280 1560 0 1 {name=p330 lab=vssa}
T {rated length} 230 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1560 0 0 {name=MBBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 1 {name=p331 lab=vdrv}
C {devices/lab_pin.sym} 540 1590 0 1 {name=p332 lab=sbn}
C {devices/lab_pin.sym} 500 1560 0 0 {name=p333 lab=sb}
C {devices/lab_pin.sym} 540 1560 0 1 {name=p334 lab=vdrv}
T {buffer, the SR state must not load sb} 490 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1560 0 0 {name=MBBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1530 0 1 {name=p335 lab=sbn}
C {devices/lab_pin.sym} 800 1590 0 1 {name=p336 lab=vssa}
C {devices/lab_pin.sym} 760 1560 0 0 {name=p337 lab=sb}
C {devices/lab_pin.sym} 800 1560 0 1 {name=p338 lab=vssa}
T {rated length} 750 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1560 0 0 {name=MCAP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=p339 lab=vdrv}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=p340 lab=sap}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=p341 lab=san}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=p342 lab=vdrv}
T {second buffer} 1010 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1560 0 0 {name=MCAN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=p343 lab=sap}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=p344 lab=vssa}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=p345 lab=san}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=p346 lab=vssa}
T {rated length} 1270 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1560 0 0 {name=MCBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=p347 lab=vdrv}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=p348 lab=sbp}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=p349 lab=sbn}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=p350 lab=vdrv}
T {second buffer} 1530 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1560 0 0 {name=MCBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1530 0 1 {name=p351 lab=sbp}
C {devices/lab_pin.sym} 1840 1590 0 1 {name=p352 lab=vssa}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=p353 lab=sbn}
C {devices/lab_pin.sym} 1840 1560 0 1 {name=p354 lab=vssa}
T {rated length} 1790 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1560 0 0 {name=MSQPA l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=p355 lab=vdrv}
C {devices/lab_pin.sym} 2100 1590 0 1 {name=p356 lab=sqm}
C {devices/lab_pin.sym} 2060 1560 0 0 {name=p357 lab=enb}
C {devices/lab_pin.sym} 2100 1560 0 1 {name=p358 lab=vdrv}
T {holds the decision, cleared by en low, enb at the top so that the enable edge lands on a node next to low gates} 2050 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1560 0 0 {name=MSQPB l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1530 0 1 {name=p359 lab=sqm}
C {devices/lab_pin.sym} 2360 1590 0 1 {name=p360 lab=sqm2}
C {devices/lab_pin.sym} 2320 1560 0 0 {name=p361 lab=sbp}
C {devices/lab_pin.sym} 2360 1560 0 1 {name=p362 lab=vdrv}
T {3 in series} 2310 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1560 0 0 {name=MSQPC l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1530 0 1 {name=p363 lab=sqm2}
C {devices/lab_pin.sym} 2620 1590 0 1 {name=p364 lab=q}
C {devices/lab_pin.sym} 2580 1560 0 0 {name=p365 lab=qn}
C {devices/lab_pin.sym} 2620 1560 0 1 {name=p366 lab=vdrv}
T {3 in series} 2570 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1560 0 0 {name=MSQNA l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1530 0 1 {name=p367 lab=q}
C {devices/lab_pin.sym} 2880 1590 0 1 {name=p368 lab=vssa}
C {devices/lab_pin.sym} 2840 1560 0 0 {name=p369 lab=sbp}
C {devices/lab_pin.sym} 2880 1560 0 1 {name=p370 lab=vssa}
T {rated length} 2830 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1560 0 0 {name=MSQNB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3140 1530 0 1 {name=p371 lab=q}
C {devices/lab_pin.sym} 3140 1590 0 1 {name=p372 lab=vssa}
C {devices/lab_pin.sym} 3100 1560 0 0 {name=p373 lab=enb}
C {devices/lab_pin.sym} 3140 1560 0 1 {name=p374 lab=vssa}
T {rated length} 3090 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 1560 0 0 {name=MSQNC l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3400 1530 0 1 {name=p375 lab=q}
C {devices/lab_pin.sym} 3400 1590 0 1 {name=p376 lab=vssa}
C {devices/lab_pin.sym} 3360 1560 0 0 {name=p377 lab=qn}
C {devices/lab_pin.sym} 3400 1560 0 1 {name=p378 lab=vssa}
T {rated length} 3350 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1560 0 0 {name=MSNPA l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 1530 0 1 {name=p379 lab=vdrv}
C {devices/lab_pin.sym} 3660 1590 0 1 {name=p380 lab=snm}
C {devices/lab_pin.sym} 3620 1560 0 0 {name=p381 lab=sap}
C {devices/lab_pin.sym} 3660 1560 0 1 {name=p382 lab=vdrv}
T {holds the decision, 6 um like MSQPA, whose load keeps sap from overshooting vdrv} 3610 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1560 0 0 {name=MSNPB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 1530 0 1 {name=p383 lab=snm}
C {devices/lab_pin.sym} 3920 1590 0 1 {name=p384 lab=qn}
C {devices/lab_pin.sym} 3880 1560 0 0 {name=p385 lab=q}
C {devices/lab_pin.sym} 3920 1560 0 1 {name=p386 lab=vdrv}
T {2 in series} 3870 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 1560 0 0 {name=MSNNA l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1530 0 1 {name=p387 lab=qn}
C {devices/lab_pin.sym} 4180 1590 0 1 {name=p388 lab=vssa}
C {devices/lab_pin.sym} 4140 1560 0 0 {name=p389 lab=sap}
C {devices/lab_pin.sym} 4180 1560 0 1 {name=p390 lab=vssa}
T {rated length} 4130 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 1560 0 0 {name=MSNNB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 1530 0 1 {name=p391 lab=qn}
C {devices/lab_pin.sym} 4440 1590 0 1 {name=p392 lab=vssa}
C {devices/lab_pin.sym} 4400 1560 0 0 {name=p393 lab=q}
C {devices/lab_pin.sym} 4440 1560 0 1 {name=p394 lab=vssa}
T {rated length} 4390 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 1560 0 0 {name=MOUTP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4700 1530 0 1 {name=p395 lab=vddd}
C {devices/lab_pin.sym} 4700 1590 0 1 {name=p396 lab=out}
C {devices/lab_pin.sym} 4660 1560 0 0 {name=p397 lab=qn}
C {devices/lab_pin.sym} 4700 1560 0 1 {name=p398 lab=vddd}
T {0 to vddd, 4 um for 1.08 V drive} 4650 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4940 1560 0 0 {name=MOUTN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4960 1530 0 1 {name=p399 lab=out}
C {devices/lab_pin.sym} 4960 1590 0 1 {name=p400 lab=vssa}
C {devices/lab_pin.sym} 4920 1560 0 0 {name=p401 lab=qn}
C {devices/lab_pin.sym} 4960 1560 0 1 {name=p402 lab=vssa}
T {rated length} 4910 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5200 1560 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5200 1530 0 0 {name=p403 lab=out}
C {devices/lab_pin.sym} 5200 1590 0 0 {name=p404 lab=vssa}
T {wire-load estimate} 5170 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MSTPC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=p405 lab=vdrv}
C {devices/lab_pin.sym} 20 2030 0 1 {name=p406 lab=stbn}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p407 lab=testb}
C {devices/lab_pin.sym} 20 2000 0 1 {name=p408 lab=vdrv}
T {third input of the strobe gate} -30 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2000 0 0 {name=MSTNC l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 1 {name=p409 lab=stm2}
C {devices/lab_pin.sym} 280 2030 0 1 {name=p410 lab=vssa}
C {devices/lab_pin.sym} 240 2000 0 0 {name=p411 lab=en}
C {devices/lab_pin.sym} 280 2000 0 1 {name=p412 lab=vssa}
T {3 in series, en at the bottom so that no enabled gate sits beside a node that the strobe and test edges kick below ground} 230 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2000 0 0 {name=MTBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 1 {name=p413 lab=vdrv}
C {devices/lab_pin.sym} 540 2030 0 1 {name=p414 lab=testb}
C {devices/lab_pin.sym} 500 2000 0 0 {name=p415 lab=test}
C {devices/lab_pin.sym} 540 2000 0 1 {name=p416 lab=vdrv}
T {test inverted} 490 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2000 0 0 {name=MTBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 1 {name=p417 lab=testb}
C {devices/lab_pin.sym} 800 2030 0 1 {name=p418 lab=vssa}
C {devices/lab_pin.sym} 760 2000 0 0 {name=p419 lab=test}
C {devices/lab_pin.sym} 800 2000 0 1 {name=p420 lab=vssa}
T {rated length} 750 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 6500 1300 0 0 {name=COA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6500 1270 0 0 {name=p421 lab=ga}
C {devices/lab_pin.sym} 6500 1330 0 0 {name=p422 lab=ea}
T {150 fF holds the offset of both preamplifier stages, small to settle within az} 6470 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 6760 1300 0 0 {name=COB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6760 1270 0 0 {name=p423 lab=gb}
C {devices/lab_pin.sym} 6760 1330 0 0 {name=p424 lab=eb}
T {matches COA} 6730 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7020 1300 0 0 {name=MOA l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7040 1270 0 1 {name=p425 lab=ga}
C {devices/lab_pin.sym} 7040 1330 0 1 {name=p426 lab=ref_lo}
C {devices/lab_pin.sym} 7000 1300 0 0 {name=p427 lab=azd}
C {devices/lab_pin.sym} 7040 1300 0 1 {name=p428 lab=vssa}
T {opens with MSH, after the input resets, so their injection is stored too} 6990 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 1300 0 0 {name=MOB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7300 1270 0 1 {name=p429 lab=gb}
C {devices/lab_pin.sym} 7300 1330 0 1 {name=p430 lab=ref_lo}
C {devices/lab_pin.sym} 7260 1300 0 0 {name=p431 lab=azd}
C {devices/lab_pin.sym} 7300 1300 0 1 {name=p432 lab=vssa}
T {matches MOA} 7250 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 7540 1300 0 0 {name=CWGA model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 7540 1270 0 0 {name=p433 lab=ga}
C {devices/lab_pin.sym} 7540 1330 0 0 {name=p434 lab=vssa}
T {wire-load estimate} 7510 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 7800 1300 0 0 {name=CWGB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 7800 1270 0 0 {name=p435 lab=gb}
C {devices/lab_pin.sym} 7800 1330 0 0 {name=p436 lab=vssa}
T {wire-load estimate} 7770 1350 0 0 0.15 0.15 {}
T {input reset gate, az AND test AND en; it stays low while disabled, so xp and xn keep only their capacitors: held to ref_hi through the reset switches they loaded out through CIN and raised the chain's crosstalk at slow from 0.05 to 1.8 mV} 2200 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2000 0 0 {name=MAZRP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1970 0 1 {name=p900 lab=vdrv}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=p901 lab=azn}
C {devices/lab_pin.sym} 2220 2030 0 1 {name=p902 lab=azr}
C {devices/lab_pin.sym} 2220 2000 0 1 {name=p903 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2000 0 0 {name=MAZRN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=p904 lab=azr}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=p905 lab=azn}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=p906 lab=vssa}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=p907 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=MBLP l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=p390 lab=ref_hi}
C {devices/lab_pin.sym} 1060 670 0 1 {name=p391 lab=xp}
C {devices/lab_pin.sym} 1020 640 0 0 {name=p392 lab=en}
C {devices/lab_pin.sym} 1060 640 0 1 {name=p393 lab=vdrv}
T {idle bleed to ref_hi, about 1 MOhm, so out never sees CIN} 1010 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 640 0 0 {name=MBLN l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 1 {name=p394 lab=ref_hi}
C {devices/lab_pin.sym} 1320 670 0 1 {name=p395 lab=xn}
C {devices/lab_pin.sym} 1280 640 0 0 {name=p396 lab=en}
C {devices/lab_pin.sym} 1320 640 0 1 {name=p397 lab=vdrv}
T {matches MBLP} 1270 690 0 0 0.15 0.15 {}
