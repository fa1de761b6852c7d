* Tramp closed-loop stages

* Stage 1: input ladder with the calibration short, core 1
.subckt tramp_stage1 VDD VSS IB INP INN OUTP OUTN XP XN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SHORT
+ CC0 CC1 CC2 CC3 CC4 CC5 CC6
xladder VDD VSS INP INN OUTP OUTN SUMP SUMN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SHORT tramp_ladder_in
* core inputs cross over so that each string closes negative feedback
xcore VDD VSS IB SUMN SUMP OUTP OUTN OUTP OUTN XP XN
+ CC0 CC1 CC2 CC3 CC4 CC5 CC6 tramp_core
.ends tramp_stage1

* Stage 2: plain ladder, core 2
.subckt tramp_stage2 VDD VSS IB INP INN OUTP OUTN XP XN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ CC0 CC1 CC2 CC3 CC4 CC5 CC6
xladder VDD VSS INP INN OUTP OUTN SUMP SUMN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 tramp_ladder
xcore VDD VSS IB SUMN SUMP OUTP OUTN OUTP OUTN XP XN
+ CC0 CC1 CC2 CC3 CC4 CC5 CC6 tramp_core
.ends tramp_stage2
