* Tramp programmable-gain amplifier, top level
.include spice/tramp_stage.spice

.subckt tramp_pga VDD VSS IBIAS INP INN OUTP OUTN
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP DCOC_EN DCOC_FAST

xbias VDD VSS IBIAS IB1 IB2 IBT tramp_bias

xstage1 VDD VSS IB1 INP INN MIDP MIDN XP1 XN1
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SHORT
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6 tramp_stage1

* IOP lands on XN1 so that a larger TRIM moves OUTP - OUTN down
xtrim VDD VSS IBT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF XN1 XP1 tramp_trim

xstage2 VDD VSS IB2 MIDP MIDN OUTP OUTN XP2 XN2
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6 tramp_stage2

xcomp VDD VSS CLK CMP_EN OUTP OUTN COMP tramp_comp

* offset servos, each from its stage's output to its core's X nodes
xdcoc1 VDD VSS IB1 MIDP MIDN XP1 XN1 DCOC_EN DCOC_FAST SHORT
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6 tramp_dcoc
xdcoc2 VDD VSS IB2 OUTP OUTN XP2 XN2 DCOC_EN DCOC_FAST SHORT
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6 tramp_dcoc
.ends tramp_pga
