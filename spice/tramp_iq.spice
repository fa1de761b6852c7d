* Tramp I/Q pair, top level
.include spice/tramp_pga.spice

.subckt tramp_iq VDD VSS IBIAS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM_I0 TRIM_I1 TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5
+ HALF SHORT CLK CMP_EN COMP_I COMP_Q DCOC_EN DCOC_FAST

xbias VDD VSS IBIAS IBIAS_I IBIAS_Q tramp_bias_iq

xpga_i VDD VSS IBIAS_I INP_I INN_I OUTP_I OUTN_I
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM_I0 TRIM_I1 TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5 HALF SHORT CLK CMP_EN COMP_I DCOC_EN DCOC_FAST tramp_pga

xpga_q VDD VSS IBIAS_Q INP_Q INN_Q OUTP_Q OUTN_Q
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5 HALF SHORT CLK CMP_EN COMP_Q DCOC_EN DCOC_FAST tramp_pga

* shared control lines run the length of both channels
cwire_half HALF VSS 40f
cwire_short SHORT VSS 40f
cwire_clk CLK VSS 40f
cwire_cmp_en CMP_EN VSS 40f
cwire_dcoc_en DCOC_EN VSS 40f
cwire_dcoc_fast DCOC_FAST VSS 40f
.ends tramp_iq
