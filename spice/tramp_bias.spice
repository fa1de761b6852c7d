* Tramp bias distribution

.subckt tramp_bias VDD VSS IBIAS IB1 IB2 IBT

* input diode
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the bench

* sink for the trim DAC
xsink_trim IBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1, pulls 10 uA

* PMOS reference for the core sources
xsink_ref PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L for copy accuracy

* sources to the cores
xsource_core1 IB1 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, pushes 10 uA
xsource_core2 IB2 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, pushes 10 uA

* wire-load estimates
cwire_ib1 IB1 VSS 20f
cwire_ib2 IB2 VSS 20f
cwire_ibt IBT VSS 20f
cwire_pref PREF VSS 5f
.ends tramp_bias
