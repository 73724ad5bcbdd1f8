* supplies ramp from zero over 1 us; vcl and vcal are the array's shared reference rails,
* and the comparator's reference leaves the clamp rail's source on a line of its own
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
iref vdda iref 20u
vdrv_src vdrv_s 0 pwl(0 0 1u {vdrv})
rdrv vdrv_s vdrv 10
cdrv vdrv 0 1n
vcl_src vcl_s 0 pwl(0 0 1u 1.4)
rcl vcl_s vcl 10
ccl vcl 0 1n
rref vcl_s vref 10
cref vref 0 1n
vcal_src vcal_s 0 pwl(0 0 1u 1.1)
rcal vcal_s vcal 10
ccal vcal 0 1n

* pixel clock and reset of the logic, released 50 ns after the end of the ramp, away from both clock edges,
* since the code's flops take the falling one; the follower's bias filter is bypassed until then, and pixel 1
* starts at the first edge after release, at 1.2 us
vclk clk 0 pulse(0 {vddd} 0 0.5n 0.5n 99.5n 200n)
vrst rst_n 0 pwl(0 0 1.05u 0 1.0505u {vddd})

.include $ROOT/benches/include/clocks.sp

* bench pixel: a 0.6 V step from 82 to 180 ns in every pixel the logic marks as a test pixel,
* and in pixel 21 after the search for the trimmed gain
vwin win 0 pulse(0 1 82n 0.5n 0.5n 97.5n 200n)
vbench bsig 0 pwl(0 0 5282n 0 5282.5n 1 5380n 1 5380.5n 0)
bpix pix_s 0 v = 2.4 - 0.6*(v(test)/{vddd})*v(win) - 0.6*v(bsig)
rpix pix_s pix 5k
cpix pix 0 0.5p

* the search logic; one threshold keeps the bridge out of the unknown state
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic
asar [clk_d rst_n_d cmp_d] [code4_d code3_d code2_d code1_d code0_d test_d cmp_test_d en_d done_d] cal_sar
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=100p
aout [code4_d code3_d code2_d code1_d code0_d test_d cmp_test_d en_d done_d]
+ [code4_l code3_l code2_l code1_l code0_l test_l cmp_test_l en_l done] to_analog
rcode4 code4_l code4 200
rcode3 code3_l code3 200
rcode2 code2_l code2 200
rcode1 code1_l code1 200
rcode0 code0_l code0 200
rtest test_l test 200
rcmptest cmp_test_l cmp_test 200
ren en_l en 200

* the array takes test, and the channel's comparator its own window
xdut pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 cmp_test en cmp rst_n vdda vdrv vddd 0 urbcds
cadc out 0 2p
cdone done 0 10f
