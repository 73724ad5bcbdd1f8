v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string of equal rppd units, 2 um by 3.8 um, 527 Ohm each with its 35 Ohm of contacts; groups of 1, 2, 4, 8 and 16 units are the trim bits, placed at the follower end where the bypass switches are driven hard} 0 -1400 0 0 0.2 0.2 {}
T {fixed part of 28 units; with the follower and the closed switches counted, the extracted core runs from lambda 0.96 at code 0 to 1.80 at code 31 at typical} 0 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=RU0_0 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=pu1a lab=in}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=pu1b lab=t1}
C {sg13g2_pr/rppd.sym} 100 -1200 0 0 {name=RU1_0 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -1230 0 0 {name=pu2a lab=t1}
C {devices/lab_pin.sym} 100 -1170 0 0 {name=pu2b lab=g1_1}
C {sg13g2_pr/rppd.sym} 200 -1200 0 0 {name=RU1_1 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1230 0 0 {name=pu3a lab=g1_1}
C {devices/lab_pin.sym} 200 -1170 0 0 {name=pu3b lab=t2}
C {sg13g2_pr/rppd.sym} 300 -1200 0 0 {name=RU2_0 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -1230 0 0 {name=pu4a lab=t2}
C {devices/lab_pin.sym} 300 -1170 0 0 {name=pu4b lab=g2_1}
C {sg13g2_pr/rppd.sym} 400 -1200 0 0 {name=RU2_1 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -1230 0 0 {name=pu5a lab=g2_1}
C {devices/lab_pin.sym} 400 -1170 0 0 {name=pu5b lab=g2_2}
C {sg13g2_pr/rppd.sym} 500 -1200 0 0 {name=RU2_2 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -1230 0 0 {name=pu6a lab=g2_2}
C {devices/lab_pin.sym} 500 -1170 0 0 {name=pu6b lab=g2_3}
C {sg13g2_pr/rppd.sym} 600 -1200 0 0 {name=RU2_3 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=pu7a lab=g2_3}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=pu7b lab=t3}
C {sg13g2_pr/rppd.sym} 700 -1200 0 0 {name=RU3_0 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -1230 0 0 {name=pu8a lab=t3}
C {devices/lab_pin.sym} 700 -1170 0 0 {name=pu8b lab=g3_1}
C {sg13g2_pr/rppd.sym} 800 -1200 0 0 {name=RU3_1 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -1230 0 0 {name=pu9a lab=g3_1}
C {devices/lab_pin.sym} 800 -1170 0 0 {name=pu9b lab=g3_2}
C {sg13g2_pr/rppd.sym} 900 -1200 0 0 {name=RU3_2 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -1230 0 0 {name=pu10a lab=g3_2}
C {devices/lab_pin.sym} 900 -1170 0 0 {name=pu10b lab=g3_3}
C {sg13g2_pr/rppd.sym} 1000 -1200 0 0 {name=RU3_3 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -1230 0 0 {name=pu11a lab=g3_3}
C {devices/lab_pin.sym} 1000 -1170 0 0 {name=pu11b lab=g3_4}
C {sg13g2_pr/rppd.sym} 1100 -1200 0 0 {name=RU3_4 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -1230 0 0 {name=pu12a lab=g3_4}
C {devices/lab_pin.sym} 1100 -1170 0 0 {name=pu12b lab=g3_5}
C {sg13g2_pr/rppd.sym} 1200 -1200 0 0 {name=RU3_5 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -1230 0 0 {name=pu13a lab=g3_5}
C {devices/lab_pin.sym} 1200 -1170 0 0 {name=pu13b lab=g3_6}
C {sg13g2_pr/rppd.sym} 1300 -1200 0 0 {name=RU3_6 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -1230 0 0 {name=pu14a lab=g3_6}
C {devices/lab_pin.sym} 1300 -1170 0 0 {name=pu14b lab=g3_7}
C {sg13g2_pr/rppd.sym} 1400 -1200 0 0 {name=RU3_7 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -1230 0 0 {name=pu15a lab=g3_7}
C {devices/lab_pin.sym} 1400 -1170 0 0 {name=pu15b lab=t4}
C {sg13g2_pr/rppd.sym} 1500 -1200 0 0 {name=RU4_0 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -1230 0 0 {name=pu16a lab=t4}
C {devices/lab_pin.sym} 1500 -1170 0 0 {name=pu16b lab=g4_1}
C {sg13g2_pr/rppd.sym} 1600 -1200 0 0 {name=RU4_1 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -1230 0 0 {name=pu17a lab=g4_1}
C {devices/lab_pin.sym} 1600 -1170 0 0 {name=pu17b lab=g4_2}
C {sg13g2_pr/rppd.sym} 1700 -1200 0 0 {name=RU4_2 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -1230 0 0 {name=pu18a lab=g4_2}
C {devices/lab_pin.sym} 1700 -1170 0 0 {name=pu18b lab=g4_3}
C {sg13g2_pr/rppd.sym} 1800 -1200 0 0 {name=RU4_3 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -1230 0 0 {name=pu19a lab=g4_3}
C {devices/lab_pin.sym} 1800 -1170 0 0 {name=pu19b lab=g4_4}
C {sg13g2_pr/rppd.sym} 1900 -1200 0 0 {name=RU4_4 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -1230 0 0 {name=pu20a lab=g4_4}
C {devices/lab_pin.sym} 1900 -1170 0 0 {name=pu20b lab=g4_5}
C {sg13g2_pr/rppd.sym} 2000 -1200 0 0 {name=RU4_5 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -1230 0 0 {name=pu21a lab=g4_5}
C {devices/lab_pin.sym} 2000 -1170 0 0 {name=pu21b lab=g4_6}
C {sg13g2_pr/rppd.sym} 2100 -1200 0 0 {name=RU4_6 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -1230 0 0 {name=pu22a lab=g4_6}
C {devices/lab_pin.sym} 2100 -1170 0 0 {name=pu22b lab=g4_7}
C {sg13g2_pr/rppd.sym} 2200 -1200 0 0 {name=RU4_7 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -1230 0 0 {name=pu23a lab=g4_7}
C {devices/lab_pin.sym} 2200 -1170 0 0 {name=pu23b lab=g4_8}
C {sg13g2_pr/rppd.sym} 2300 -1200 0 0 {name=RU4_8 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -1230 0 0 {name=pu24a lab=g4_8}
C {devices/lab_pin.sym} 2300 -1170 0 0 {name=pu24b lab=g4_9}
C {sg13g2_pr/rppd.sym} 2400 -1200 0 0 {name=RU4_9 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -1230 0 0 {name=pu25a lab=g4_9}
C {devices/lab_pin.sym} 2400 -1170 0 0 {name=pu25b lab=g4_10}
C {sg13g2_pr/rppd.sym} 2500 -1200 0 0 {name=RU4_10 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -1230 0 0 {name=pu26a lab=g4_10}
C {devices/lab_pin.sym} 2500 -1170 0 0 {name=pu26b lab=g4_11}
C {sg13g2_pr/rppd.sym} 2600 -1200 0 0 {name=RU4_11 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -1230 0 0 {name=pu27a lab=g4_11}
C {devices/lab_pin.sym} 2600 -1170 0 0 {name=pu27b lab=g4_12}
C {sg13g2_pr/rppd.sym} 2700 -1200 0 0 {name=RU4_12 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 -1230 0 0 {name=pu28a lab=g4_12}
C {devices/lab_pin.sym} 2700 -1170 0 0 {name=pu28b lab=g4_13}
C {sg13g2_pr/rppd.sym} 2800 -1200 0 0 {name=RU4_13 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -1230 0 0 {name=pu29a lab=g4_13}
C {devices/lab_pin.sym} 2800 -1170 0 0 {name=pu29b lab=g4_14}
C {sg13g2_pr/rppd.sym} 2900 -1200 0 0 {name=RU4_14 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2900 -1230 0 0 {name=pu30a lab=g4_14}
C {devices/lab_pin.sym} 2900 -1170 0 0 {name=pu30b lab=g4_15}
C {sg13g2_pr/rppd.sym} 3000 -1200 0 0 {name=RU4_15 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -1230 0 0 {name=pu31a lab=g4_15}
C {devices/lab_pin.sym} 3000 -1170 0 0 {name=pu31b lab=t5}
C {sg13g2_pr/rppd.sym} 3100 -1200 0 0 {name=RF0 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3100 -1230 0 0 {name=pu32a lab=t5}
C {devices/lab_pin.sym} 3100 -1170 0 0 {name=pu32b lab=f_1}
C {sg13g2_pr/rppd.sym} 3200 -1200 0 0 {name=RF1 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -1230 0 0 {name=pu33a lab=f_1}
C {devices/lab_pin.sym} 3200 -1170 0 0 {name=pu33b lab=f_2}
C {sg13g2_pr/rppd.sym} 3300 -1200 0 0 {name=RF2 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -1230 0 0 {name=pu34a lab=f_2}
C {devices/lab_pin.sym} 3300 -1170 0 0 {name=pu34b lab=f_3}
C {sg13g2_pr/rppd.sym} 3400 -1200 0 0 {name=RF3 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3400 -1230 0 0 {name=pu35a lab=f_3}
C {devices/lab_pin.sym} 3400 -1170 0 0 {name=pu35b lab=f_4}
C {sg13g2_pr/rppd.sym} 3500 -1200 0 0 {name=RF4 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 -1230 0 0 {name=pu36a lab=f_4}
C {devices/lab_pin.sym} 3500 -1170 0 0 {name=pu36b lab=f_5}
C {sg13g2_pr/rppd.sym} 3600 -1200 0 0 {name=RF5 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -1230 0 0 {name=pu37a lab=f_5}
C {devices/lab_pin.sym} 3600 -1170 0 0 {name=pu37b lab=f_6}
C {sg13g2_pr/rppd.sym} 3700 -1200 0 0 {name=RF6 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3700 -1230 0 0 {name=pu38a lab=f_6}
C {devices/lab_pin.sym} 3700 -1170 0 0 {name=pu38b lab=f_7}
C {sg13g2_pr/rppd.sym} 3800 -1200 0 0 {name=RF7 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3800 -1230 0 0 {name=pu39a lab=f_7}
C {devices/lab_pin.sym} 3800 -1170 0 0 {name=pu39b lab=f_8}
C {sg13g2_pr/rppd.sym} 3900 -1200 0 0 {name=RF8 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3900 -1230 0 0 {name=pu40a lab=f_8}
C {devices/lab_pin.sym} 3900 -1170 0 0 {name=pu40b lab=f_9}
C {sg13g2_pr/rppd.sym} 4000 -1200 0 0 {name=RF9 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 -1230 0 0 {name=pu41a lab=f_9}
C {devices/lab_pin.sym} 4000 -1170 0 0 {name=pu41b lab=f_10}
C {sg13g2_pr/rppd.sym} 4100 -1200 0 0 {name=RF10 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4100 -1230 0 0 {name=pu42a lab=f_10}
C {devices/lab_pin.sym} 4100 -1170 0 0 {name=pu42b lab=f_11}
C {sg13g2_pr/rppd.sym} 4200 -1200 0 0 {name=RF11 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 -1230 0 0 {name=pu43a lab=f_11}
C {devices/lab_pin.sym} 4200 -1170 0 0 {name=pu43b lab=f_12}
C {sg13g2_pr/rppd.sym} 4300 -1200 0 0 {name=RF12 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4300 -1230 0 0 {name=pu44a lab=f_12}
C {devices/lab_pin.sym} 4300 -1170 0 0 {name=pu44b lab=f_13}
C {sg13g2_pr/rppd.sym} 4400 -1200 0 0 {name=RF13 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4400 -1230 0 0 {name=pu45a lab=f_13}
C {devices/lab_pin.sym} 4400 -1170 0 0 {name=pu45b lab=f_14}
C {sg13g2_pr/rppd.sym} 4500 -1200 0 0 {name=RF14 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 -1230 0 0 {name=pu46a lab=f_14}
C {devices/lab_pin.sym} 4500 -1170 0 0 {name=pu46b lab=f_15}
C {sg13g2_pr/rppd.sym} 4600 -1200 0 0 {name=RF15 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4600 -1230 0 0 {name=pu47a lab=f_15}
C {devices/lab_pin.sym} 4600 -1170 0 0 {name=pu47b lab=f_16}
C {sg13g2_pr/rppd.sym} 4700 -1200 0 0 {name=RF16 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4700 -1230 0 0 {name=pu48a lab=f_16}
C {devices/lab_pin.sym} 4700 -1170 0 0 {name=pu48b lab=f_17}
C {sg13g2_pr/rppd.sym} 4800 -1200 0 0 {name=RF17 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4800 -1230 0 0 {name=pu49a lab=f_17}
C {devices/lab_pin.sym} 4800 -1170 0 0 {name=pu49b lab=f_18}
C {sg13g2_pr/rppd.sym} 4900 -1200 0 0 {name=RF18 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4900 -1230 0 0 {name=pu50a lab=f_18}
C {devices/lab_pin.sym} 4900 -1170 0 0 {name=pu50b lab=f_19}
C {sg13g2_pr/rppd.sym} 5000 -1200 0 0 {name=RF19 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5000 -1230 0 0 {name=pu51a lab=f_19}
C {devices/lab_pin.sym} 5000 -1170 0 0 {name=pu51b lab=f_20}
C {sg13g2_pr/rppd.sym} 5100 -1200 0 0 {name=RF20 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5100 -1230 0 0 {name=pu52a lab=f_20}
C {devices/lab_pin.sym} 5100 -1170 0 0 {name=pu52b lab=f_21}
C {sg13g2_pr/rppd.sym} 5200 -1200 0 0 {name=RF21 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5200 -1230 0 0 {name=pu53a lab=f_21}
C {devices/lab_pin.sym} 5200 -1170 0 0 {name=pu53b lab=f_22}
C {sg13g2_pr/rppd.sym} 5300 -1200 0 0 {name=RF22 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5300 -1230 0 0 {name=pu54a lab=f_22}
C {devices/lab_pin.sym} 5300 -1170 0 0 {name=pu54b lab=f_23}
C {sg13g2_pr/rppd.sym} 5400 -1200 0 0 {name=RF23 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5400 -1230 0 0 {name=pu55a lab=f_23}
C {devices/lab_pin.sym} 5400 -1170 0 0 {name=pu55b lab=f_24}
C {sg13g2_pr/rppd.sym} 5500 -1200 0 0 {name=RF24 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5500 -1230 0 0 {name=pu56a lab=f_24}
C {devices/lab_pin.sym} 5500 -1170 0 0 {name=pu56b lab=f_25}
C {sg13g2_pr/rppd.sym} 5600 -1200 0 0 {name=RF25 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5600 -1230 0 0 {name=pu57a lab=f_25}
C {devices/lab_pin.sym} 5600 -1170 0 0 {name=pu57b lab=f_26}
C {sg13g2_pr/rppd.sym} 5700 -1200 0 0 {name=RF26 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5700 -1230 0 0 {name=pu58a lab=f_26}
C {devices/lab_pin.sym} 5700 -1170 0 0 {name=pu58b lab=f_27}
C {sg13g2_pr/rppd.sym} 5800 -1200 0 0 {name=RF27 w=2e-6 l=3.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5800 -1230 0 0 {name=pu59a lab=f_27}
C {devices/lab_pin.sym} 5800 -1170 0 0 {name=pu59b lab=rf}
T {window switch, 90 Ohm so its level-dependent share of the string stays under 0.5%} 1200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MW l=0.6u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=p13 lab=rf}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=p14 lab=fid}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=p15 lab=out}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=p16 lab=vssa}
T {filter reset, Ron Cf near 0.1 ns so the 8 ns pulse leaves under 10 ppm of the last phase} 1400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MR l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=p17 lab=out}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=p18 lab=frd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=p19 lab=vssa}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=p20 lab=vssa}
T {Cf, 2.0 pF in two plates} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=p21 lab=out}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=p22 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=p23 lab=out}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=p24 lab=vssa}
T {drivers of the window switch} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=p25 lab=vdrv}
C {devices/lab_pin.sym} -20 100 0 0 {name=p26 lab=fi}
C {devices/lab_pin.sym} 20 130 0 1 {name=p27 lab=fib}
C {devices/lab_pin.sym} 20 100 0 1 {name=p28 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p29 lab=fib}
C {devices/lab_pin.sym} -20 300 0 0 {name=p30 lab=fi}
C {devices/lab_pin.sym} 20 330 0 1 {name=p31 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 1 {name=p32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p33 lab=vdrv}
C {devices/lab_pin.sym} 180 100 0 0 {name=p34 lab=fib}
C {devices/lab_pin.sym} 220 130 0 1 {name=p35 lab=fid}
C {devices/lab_pin.sym} 220 100 0 1 {name=p36 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=p37 lab=fid}
C {devices/lab_pin.sym} 180 300 0 0 {name=p38 lab=fib}
C {devices/lab_pin.sym} 220 330 0 1 {name=p39 lab=vssa}
C {devices/lab_pin.sym} 220 300 0 1 {name=p40 lab=vssa}
T {drivers of the reset switch} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=p41 lab=vdrv}
C {devices/lab_pin.sym} 380 100 0 0 {name=p42 lab=fr}
C {devices/lab_pin.sym} 420 130 0 1 {name=p43 lab=frb}
C {devices/lab_pin.sym} 420 100 0 1 {name=p44 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p45 lab=frb}
C {devices/lab_pin.sym} 380 300 0 0 {name=p46 lab=fr}
C {devices/lab_pin.sym} 420 330 0 1 {name=p47 lab=vssa}
C {devices/lab_pin.sym} 420 300 0 1 {name=p48 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MP4 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=p49 lab=vdrv}
C {devices/lab_pin.sym} 580 100 0 0 {name=p50 lab=frb}
C {devices/lab_pin.sym} 620 130 0 1 {name=p51 lab=frd}
C {devices/lab_pin.sym} 620 100 0 1 {name=p52 lab=vdrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN4 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=p53 lab=frd}
C {devices/lab_pin.sym} 580 300 0 0 {name=p54 lab=frb}
C {devices/lab_pin.sym} 620 330 0 1 {name=p55 lab=vssa}
C {devices/lab_pin.sym} 620 300 0 1 {name=p56 lab=vssa}
C {devices/ipin.sym} -300 -200 0 0 {name=p63 lab=in}
C {devices/opin.sym} -300 -150 0 0 {name=p64 lab=out}
C {devices/ipin.sym} -300 -100 0 0 {name=p65 lab=fr}
C {devices/ipin.sym} -300 -50 0 0 {name=p66 lab=fi}
C {devices/iopin.sym} -300 50 0 0 {name=p68 lab=t1}
C {devices/iopin.sym} -300 100 0 0 {name=p69 lab=t2}
C {devices/iopin.sym} -300 150 0 0 {name=p70 lab=t3}
C {devices/iopin.sym} -300 200 0 0 {name=p71 lab=t4}
C {devices/iopin.sym} -300 250 0 0 {name=p72 lab=t5}
C {devices/iopin.sym} -300 300 0 0 {name=p73 lab=vdrv}
C {devices/iopin.sym} -300 350 0 0 {name=p74 lab=vssa}
