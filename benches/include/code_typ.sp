* code 16, where the search ends at typical (signoff sim cal at typ on the extracted core); comparator off
vc4 c4_s 0 {vddd}
rc4 c4_s code4 200
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vtest test 0 0
ven en 0 0
