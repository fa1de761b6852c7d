* Calibration controller in d_cosim, for benches

.subckt tramp_ctrl_cosim VDD VSS CLK RST_N GAIN0 GAIN1 GAIN2 GAIN3 COMP COMP_Q
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5
+ HALF SHORT CMP_EN CAL_DONE DCOC_FAST

* signoff replaces $ROOT with the root of the project copy that it runs, whatever
* the depth of the run folder. A deck run outside signoff must substitute it first.
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/tramp_ctrl_cosim.so"
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* inputs
ACTRLIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(GAIN0 VSS) %vd(GAIN1 VSS)
+ %vd(GAIN2 VSS) %vd(GAIN3 VSS) %vd(COMP VSS) %vd(COMP_Q VSS)]
+ [clk_d rst_n_d gain0_d gain1_d gain2_d gain3_d comp_d comp_q_d] ctrl_in

* controller, outputs in the order of the wrapper's two vectors
ACTRL [clk_d rst_n_d gain0_d gain1_d gain2_d gain3_d comp_d comp_q_d]
+ [sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d
+ sel2_0_d sel2_1_d sel2_2_d sel2_3_d sel2_4_d sel2_5_d sel2_6_d sel2_7_d
+ cc1_0_d cc1_1_d cc1_2_d cc1_3_d cc1_4_d cc1_5_d cc1_6_d
+ cc2_0_d cc2_1_d cc2_2_d cc2_3_d cc2_4_d cc2_5_d cc2_6_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ trim_q0_d trim_q1_d trim_q2_d trim_q3_d trim_q4_d trim_q5_d
+ half_d short_d cmp_en_d cal_done_d dcoc_fast_d] ctrl_logic

* outputs
ACTRLOUT [sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d
+ sel2_0_d sel2_1_d sel2_2_d sel2_3_d sel2_4_d sel2_5_d sel2_6_d sel2_7_d
+ cc1_0_d cc1_1_d cc1_2_d cc1_3_d cc1_4_d cc1_5_d cc1_6_d
+ cc2_0_d cc2_1_d cc2_2_d cc2_3_d cc2_4_d cc2_5_d cc2_6_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ trim_q0_d trim_q1_d trim_q2_d trim_q3_d trim_q4_d trim_q5_d
+ half_d short_d cmp_en_d cal_done_d dcoc_fast_d]
+ [sel1_0_a sel1_1_a sel1_2_a sel1_3_a sel1_4_a sel1_5_a sel1_6_a sel1_7_a
+ sel2_0_a sel2_1_a sel2_2_a sel2_3_a sel2_4_a sel2_5_a sel2_6_a sel2_7_a
+ cc1_0_a cc1_1_a cc1_2_a cc1_3_a cc1_4_a cc1_5_a cc1_6_a
+ cc2_0_a cc2_1_a cc2_2_a cc2_3_a cc2_4_a cc2_5_a cc2_6_a
+ trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a
+ trim_q0_a trim_q1_a trim_q2_a trim_q3_a trim_q4_a trim_q5_a
+ half_a short_a cmp_en_a cal_done_a dcoc_fast_a] ctrl_out

* source impedance of the pads
RSEL1_0 sel1_0_a SEL1_0 500
RSEL1_1 sel1_1_a SEL1_1 500
RSEL1_2 sel1_2_a SEL1_2 500
RSEL1_3 sel1_3_a SEL1_3 500
RSEL1_4 sel1_4_a SEL1_4 500
RSEL1_5 sel1_5_a SEL1_5 500
RSEL1_6 sel1_6_a SEL1_6 500
RSEL1_7 sel1_7_a SEL1_7 500
RSEL2_0 sel2_0_a SEL2_0 500
RSEL2_1 sel2_1_a SEL2_1 500
RSEL2_2 sel2_2_a SEL2_2 500
RSEL2_3 sel2_3_a SEL2_3 500
RSEL2_4 sel2_4_a SEL2_4 500
RSEL2_5 sel2_5_a SEL2_5 500
RSEL2_6 sel2_6_a SEL2_6 500
RSEL2_7 sel2_7_a SEL2_7 500
RCC1_0 cc1_0_a CC1_0 500
RCC1_1 cc1_1_a CC1_1 500
RCC1_2 cc1_2_a CC1_2 500
RCC1_3 cc1_3_a CC1_3 500
RCC1_4 cc1_4_a CC1_4 500
RCC1_5 cc1_5_a CC1_5 500
RCC1_6 cc1_6_a CC1_6 500
RCC2_0 cc2_0_a CC2_0 500
RCC2_1 cc2_1_a CC2_1 500
RCC2_2 cc2_2_a CC2_2 500
RCC2_3 cc2_3_a CC2_3 500
RCC2_4 cc2_4_a CC2_4 500
RCC2_5 cc2_5_a CC2_5 500
RCC2_6 cc2_6_a CC2_6 500
RTRIM0 trim0_a TRIM0 500
RTRIM1 trim1_a TRIM1 500
RTRIM2 trim2_a TRIM2 500
RTRIM3 trim3_a TRIM3 500
RTRIM4 trim4_a TRIM4 500
RTRIM5 trim5_a TRIM5 500
RTRIM_Q0 trim_q0_a TRIM_Q0 500
RTRIM_Q1 trim_q1_a TRIM_Q1 500
RTRIM_Q2 trim_q2_a TRIM_Q2 500
RTRIM_Q3 trim_q3_a TRIM_Q3 500
RTRIM_Q4 trim_q4_a TRIM_Q4 500
RTRIM_Q5 trim_q5_a TRIM_Q5 500
RHALF half_a HALF 500
RSHORT short_a SHORT 500
RCMP_EN cmp_en_a CMP_EN 500
RCAL_DONE cal_done_a CAL_DONE 500
RDCOC_FAST dcoc_fast_a DCOC_FAST 500

.ends tramp_ctrl_cosim
