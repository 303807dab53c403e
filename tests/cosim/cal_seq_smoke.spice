Calibration sequencer smoke test through d_cosim

.param vddd=1.2
.param comp_level=1
.include ../../spice/cal_seq_ctl.spice

* Clock, 20 MHz with the first rising edge at 25 ns
vclk clk_source 0 pulse(0 {vddd} 25n 200p 200p 24.8n 50n)
rclk clk_source clk 100

* Reset released at 200 ns, calibration enabled
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vddd})
rrst rst_source rst_n 1k
vcal cal_source 0 {vddd}
rcal cal_source cal_en 1k
rcode0 code_in0 0 1k
rcode1 code_in1 0 1k
rcode2 code_in2 0 1k
rcode3 code_in3 0 1k
rcode4 code_in4 0 1k

* Comparator held at one level for the whole run
vcomp comp_source 0 {comp_level*vddd}
rcomp comp_source comp 1k

xseq clk rst_n cal_en code_in0 code_in1 code_in2 code_in3 code_in4 comp cal_on
+ az step er lr ef lf sela selb join latch t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 code0 code1 code2 code3 code4 cal_done cal_seq_ctl

* Inverter gates of the blocks
cload_cal_on cal_on 0 5f
cload_az az 0 5f
cload_step step 0 5f
cload_er er 0 5f
cload_lr lr 0 5f
cload_ef ef 0 5f
cload_lf lf 0 5f
cload_sela sela 0 5f
cload_selb selb 0 5f
cload_join join 0 5f
cload_latch latch 0 5f
cload_t0 t0 0 5f
cload_t1 t1 0 5f
cload_t2 t2 0 5f
cload_t3 t3 0 5f
cload_t4 t4 0 5f
cload_t5 t5 0 5f
cload_t6 t6 0 5f
cload_t7 t7 0 5f
cload_t8 t8 0 5f
cload_t9 t9 0 5f
cload_t10 t10 0 5f
cload_t11 t11 0 5f
cload_t12 t12 0 5f
cload_t13 t13 0 5f
cload_t14 t14 0 5f
cload_t15 t15 0 5f
cload_t16 t16 0 5f
cload_t17 t17 0 5f
cload_t18 t18 0 5f
cload_t19 t19 0 5f
cload_t20 t20 0 5f
cload_t21 t21 0 5f
cload_t22 t22 0 5f
cload_t23 t23 0 5f
cload_t24 t24 0 5f
cload_t25 t25 0 5f
cload_t26 t26 0 5f
cload_t27 t27 0 5f
cload_t28 t28 0 5f
cload_t29 t29 0 5f
cload_t30 t30 0 5f
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_code3 code3 0 5f
cload_code4 code4 0 5f
cload_cal_done cal_done 0 5f

.control
set num_threads=1
if $?comp_level
  alterparam comp_level = $comp_level
  reset
end
tran 1n 5.6u

meas tran supply find v(cal_en) at=1u
let vmid = supply / 2
meas tran comp_v find v(comp) at=1u
meas tran done_low find v(cal_done) at=5.2u
meas tran done_high find v(cal_done) at=5.5u
meas tran done_time when v(cal_done)=0.6 rise=1
meas tran reset_code0 find v(code0) at=100n
meas tran reset_code1 find v(code1) at=100n
meas tran reset_code2 find v(code2) at=100n
meas tran reset_code3 find v(code3) at=100n
meas tran reset_code4 find v(code4) at=100n
meas tran reset_therm0 find v(t0) at=100n
meas tran reset_therm1 find v(t1) at=100n
meas tran reset_therm2 find v(t2) at=100n
meas tran reset_therm3 find v(t3) at=100n
meas tran reset_therm4 find v(t4) at=100n
meas tran reset_therm5 find v(t5) at=100n
meas tran reset_therm6 find v(t6) at=100n
meas tran reset_therm7 find v(t7) at=100n
meas tran reset_therm8 find v(t8) at=100n
meas tran reset_therm9 find v(t9) at=100n
meas tran reset_therm10 find v(t10) at=100n
meas tran reset_therm11 find v(t11) at=100n
meas tran reset_therm12 find v(t12) at=100n
meas tran reset_therm13 find v(t13) at=100n
meas tran reset_therm14 find v(t14) at=100n
meas tran reset_therm15 find v(t15) at=100n
meas tran reset_therm16 find v(t16) at=100n
meas tran reset_therm17 find v(t17) at=100n
meas tran reset_therm18 find v(t18) at=100n
meas tran reset_therm19 find v(t19) at=100n
meas tran reset_therm20 find v(t20) at=100n
meas tran reset_therm21 find v(t21) at=100n
meas tran reset_therm22 find v(t22) at=100n
meas tran reset_therm23 find v(t23) at=100n
meas tran reset_therm24 find v(t24) at=100n
meas tran reset_therm25 find v(t25) at=100n
meas tran reset_therm26 find v(t26) at=100n
meas tran reset_therm27 find v(t27) at=100n
meas tran reset_therm28 find v(t28) at=100n
meas tran reset_therm29 find v(t29) at=100n
meas tran reset_therm30 find v(t30) at=100n
meas tran code0 find v(code0) at=5.5u
meas tran code1 find v(code1) at=5.5u
meas tran code2 find v(code2) at=5.5u
meas tran code3 find v(code3) at=5.5u
meas tran code4 find v(code4) at=5.5u
meas tran therm0 find v(t0) at=5.5u
meas tran therm1 find v(t1) at=5.5u
meas tran therm2 find v(t2) at=5.5u
meas tran therm3 find v(t3) at=5.5u
meas tran therm4 find v(t4) at=5.5u
meas tran therm5 find v(t5) at=5.5u
meas tran therm6 find v(t6) at=5.5u
meas tran therm7 find v(t7) at=5.5u
meas tran therm8 find v(t8) at=5.5u
meas tran therm9 find v(t9) at=5.5u
meas tran therm10 find v(t10) at=5.5u
meas tran therm11 find v(t11) at=5.5u
meas tran therm12 find v(t12) at=5.5u
meas tran therm13 find v(t13) at=5.5u
meas tran therm14 find v(t14) at=5.5u
meas tran therm15 find v(t15) at=5.5u
meas tran therm16 find v(t16) at=5.5u
meas tran therm17 find v(t17) at=5.5u
meas tran therm18 find v(t18) at=5.5u
meas tran therm19 find v(t19) at=5.5u
meas tran therm20 find v(t20) at=5.5u
meas tran therm21 find v(t21) at=5.5u
meas tran therm22 find v(t22) at=5.5u
meas tran therm23 find v(t23) at=5.5u
meas tran therm24 find v(t24) at=5.5u
meas tran therm25 find v(t25) at=5.5u
meas tran therm26 find v(t26) at=5.5u
meas tran therm27 find v(t27) at=5.5u
meas tran therm28 find v(t28) at=5.5u
meas tran therm29 find v(t29) at=5.5u
meas tran therm30 find v(t30) at=5.5u

let code_final = (code0 gt vmid) + 2*(code1 gt vmid) + 4*(code2 gt vmid) + 8*(code3 gt vmid) + 16*(code4 gt vmid)
let therm_count = (therm0 gt vmid) + (therm1 gt vmid) + (therm2 gt vmid) + (therm3 gt vmid) + (therm4 gt vmid) + (therm5 gt vmid) + (therm6 gt vmid) + (therm7 gt vmid) + (therm8 gt vmid) + (therm9 gt vmid) + (therm10 gt vmid) + (therm11 gt vmid) + (therm12 gt vmid) + (therm13 gt vmid) + (therm14 gt vmid) + (therm15 gt vmid) + (therm16 gt vmid) + (therm17 gt vmid) + (therm18 gt vmid) + (therm19 gt vmid) + (therm20 gt vmid) + (therm21 gt vmid) + (therm22 gt vmid) + (therm23 gt vmid) + (therm24 gt vmid) + (therm25 gt vmid) + (therm26 gt vmid) + (therm27 gt vmid) + (therm28 gt vmid) + (therm29 gt vmid) + (therm30 gt vmid)
let reset_code = (reset_code0 gt vmid) + 2*(reset_code1 gt vmid) + 4*(reset_code2 gt vmid) + 8*(reset_code3 gt vmid) + 16*(reset_code4 gt vmid)
let reset_therm_count = (reset_therm0 gt vmid) + (reset_therm1 gt vmid) + (reset_therm2 gt vmid) + (reset_therm3 gt vmid) + (reset_therm4 gt vmid) + (reset_therm5 gt vmid) + (reset_therm6 gt vmid) + (reset_therm7 gt vmid) + (reset_therm8 gt vmid) + (reset_therm9 gt vmid) + (reset_therm10 gt vmid) + (reset_therm11 gt vmid) + (reset_therm12 gt vmid) + (reset_therm13 gt vmid) + (reset_therm14 gt vmid) + (reset_therm15 gt vmid) + (reset_therm16 gt vmid) + (reset_therm17 gt vmid) + (reset_therm18 gt vmid) + (reset_therm19 gt vmid) + (reset_therm20 gt vmid) + (reset_therm21 gt vmid) + (reset_therm22 gt vmid) + (reset_therm23 gt vmid) + (reset_therm24 gt vmid) + (reset_therm25 gt vmid) + (reset_therm26 gt vmid) + (reset_therm27 gt vmid) + (reset_therm28 gt vmid) + (reset_therm29 gt vmid) + (reset_therm30 gt vmid)
let cal_time_us = (done_time - 200n) * 1e6
echo "supply_v = $&supply"
echo "comp_v = $&comp_v"
echo "done_low_v = $&done_low"
echo "done_high_v = $&done_high"
echo "cal_time_us = $&cal_time_us"
echo "reset_code = $&reset_code"
echo "reset_therm_count = $&reset_therm_count"
echo "code_final = $&code_final"
echo "therm_count = $&therm_count"
.endc

.end
