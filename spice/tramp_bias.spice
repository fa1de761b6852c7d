* Tramp bias distribution

.subckt tramp_bias VDD VSS IBIAS IB1 IB2 IBT

* input diode
* Both cores' currents pass through this diode and xsink_ref, so their mismatch moves both stages'
* crossovers alike. At 4/2 um it set about half of the I/Q phase difference; 8/8 um keeps each
* NMOS copy near 0.45% sigma.
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA from the bench

* sink for the trim DAC
xsink_trim IBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, pulls 10 uA

* PMOS reference for the core sources
xsink_ref PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.35% sigma a copy

* sources to the cores
xsource_core1 IB1 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 1:2, pushes 20 uA
xsource_core2 IB2 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 1:2, pushes 20 uA

* wire-load estimates
cwire_ib1 IB1 VSS 20f
cwire_ib2 IB2 VSS 20f
cwire_ibt IBT VSS 20f
cwire_pref PREF VSS 5f
.ends tramp_bias
