cal_sar through d_cosim on Icarus, plumbing check

.param target=21

* bench logic levels
vclk clk 0 pulse(0 1.2 0 0.5n 0.5n 99.5n 200n)
vrst rst_n 0 pwl(0 0 99.75n 0 100.25n 1.2)
vstrobe strobe 0 pulse(0 1.2 56n 0.5n 0.5n 3.5n 200n)

* a single threshold keeps edges out of the unknown state, which Icarus takes as an extra clock edge
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.5n t_fall=0.5n

aclk [clk rst_n cmp] [clk_logic rst_n_logic cmp_logic] to_logic

* the search logic
acal [clk_logic rst_n_logic cmp_logic]
+ [code4_logic code3_logic code2_logic code1_logic code0_logic test_logic cmp_test_logic en_logic done_logic] cal
.model cal d_cosim simulation="ivlng" sim_args=["build/rtl/cal_sar.vvp"] delay=100p

aout [code4_logic code3_logic code2_logic code1_logic code0_logic test_logic cmp_test_logic en_logic done_logic]
+ [code4 code3 code2 code1 code0 test cmp_test en done] to_analog

* comparator stand-in
* the decision is latched at the strobe, so the logic sees the code of the pixel before its edge
bjudge judge 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / 1.2 < {target} + 0.5 ? 1.2 : 0
ajudge [judge strobe] [judge_logic strobe_logic] to_logic
alatch judge_logic strobe_logic null null cmp_latched null latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p ic=0
acmp [cmp_latched] [cmp] to_analog

.tran 1n 4.6u 0 5n

.control
set num_threads=1
if $?target
  alterparam target = $target
  reset
end
run

meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran bit4 find v(code4) at=4.5u
meas tran bit3 find v(code3) at=4.5u
meas tran bit2 find v(code2) at=4.5u
meas tran bit1 find v(code1) at=4.5u
meas tran bit0 find v(code0) at=4.5u

let code = floor((16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0) / 1.2 + 0.5)
let done_pixels = ceil((t_done - t_release) / 200n)
echo "code = $&code"
echo "done_pixels = $&done_pixels"
.endc

.end
