* Calibration sequencer in Icarus Verilog through d_cosim, with bridges and logic output resistance

.subckt cal_seq_ctl CLK RST_N CAL_EN CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3
+ CODE_IN4 COMP CAL_ON AZ STEP ER LR EF LF SELA SELB JOIN LATCH T0 T1 T2 T3 T4
+ T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24
+ T25 T26 T27 T28 T29 T30 CODE0 CODE1 CODE2 CODE3 CODE4 CAL_DONE

* Input thresholds at half the logic supply
ain [ CLK RST_N CAL_EN CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 COMP ]
+ [ d_clk d_rst_n d_cal_en d_code_in0 d_code_in1 d_code_in2 d_code_in3
+ d_code_in4 d_comp ] in_bridge
.model in_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}

* Sequencer
* The vvp file is looked up in the working folder because ngspice lowers the case of this path.
adut [ d_clk d_rst_n d_cal_en d_code_in0 d_code_in1 d_code_in2 d_code_in3
+ d_code_in4 d_comp ]
+ [ q_cal_on q_az q_step q_er q_lr q_ef q_lf q_sela q_selb q_join q_latch q_t0
+ q_t1 q_t2 q_t3 q_t4 q_t5 q_t6 q_t7 q_t8 q_t9 q_t10 q_t11 q_t12 q_t13 q_t14
+ q_t15 q_t16 q_t17 q_t18 q_t19 q_t20 q_t21 q_t22 q_t23 q_t24 q_t25 q_t26
+ q_t27 q_t28 q_t29 q_t30 q_code0 q_code1 q_code2 q_code3 q_code4 q_cal_done ] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./cal_seq.vvp"]

* Output drivers
aout [ q_cal_on q_az q_step q_er q_lr q_ef q_lf q_sela q_selb q_join q_latch
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_t5 q_t6 q_t7 q_t8 q_t9 q_t10 q_t11 q_t12 q_t13
+ q_t14 q_t15 q_t16 q_t17 q_t18 q_t19 q_t20 q_t21 q_t22 q_t23 q_t24 q_t25
+ q_t26 q_t27 q_t28 q_t29 q_t30 q_code0 q_code1 q_code2 q_code3 q_code4
+ q_cal_done ]
+ [ v_cal_on v_az v_step v_er v_lr v_ef v_lf v_sela v_selb v_join v_latch v_t0
+ v_t1 v_t2 v_t3 v_t4 v_t5 v_t6 v_t7 v_t8 v_t9 v_t10 v_t11 v_t12 v_t13 v_t14
+ v_t15 v_t16 v_t17 v_t18 v_t19 v_t20 v_t21 v_t22 v_t23 v_t24 v_t25 v_t26
+ v_t27 v_t28 v_t29 v_t30 v_code0 v_code1 v_code2 v_code3 v_code4 v_cal_done ] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p

* Output resistance of a logic cell
rout_cal_on v_cal_on CAL_ON 300
rout_az v_az AZ 300
rout_step v_step STEP 300
rout_er v_er ER 300
rout_lr v_lr LR 300
rout_ef v_ef EF 300
rout_lf v_lf LF 300
rout_sela v_sela SELA 300
rout_selb v_selb SELB 300
rout_join v_join JOIN 300
rout_latch v_latch LATCH 300
rout_t0 v_t0 T0 300
rout_t1 v_t1 T1 300
rout_t2 v_t2 T2 300
rout_t3 v_t3 T3 300
rout_t4 v_t4 T4 300
rout_t5 v_t5 T5 300
rout_t6 v_t6 T6 300
rout_t7 v_t7 T7 300
rout_t8 v_t8 T8 300
rout_t9 v_t9 T9 300
rout_t10 v_t10 T10 300
rout_t11 v_t11 T11 300
rout_t12 v_t12 T12 300
rout_t13 v_t13 T13 300
rout_t14 v_t14 T14 300
rout_t15 v_t15 T15 300
rout_t16 v_t16 T16 300
rout_t17 v_t17 T17 300
rout_t18 v_t18 T18 300
rout_t19 v_t19 T19 300
rout_t20 v_t20 T20 300
rout_t21 v_t21 T21 300
rout_t22 v_t22 T22 300
rout_t23 v_t23 T23 300
rout_t24 v_t24 T24 300
rout_t25 v_t25 T25 300
rout_t26 v_t26 T26 300
rout_t27 v_t27 T27 300
rout_t28 v_t28 T28 300
rout_t29 v_t29 T29 300
rout_t30 v_t30 T30 300
rout_code0 v_code0 CODE0 300
rout_code1 v_code1 CODE1 300
rout_code2 v_code2 CODE2 300
rout_code3 v_code3 CODE3 300
rout_code4 v_code4 CODE4 300
rout_cal_done v_cal_done CAL_DONE 300

.ends cal_seq_ctl
