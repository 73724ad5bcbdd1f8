* code 25, near the slow corners' calibrated code, where the bypass switches carry the most of the string; comparator off
vc4 c4_s 0 {vddd}
rc4 c4_s code4 200
vc3 code3 0 {vddd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 {vddd}
vtest test 0 0
ven en 0 0
