* Tramp bias distribution

.subckt tramp_bias VDD VSS IBIAS IB1 IB2 IBT

* input diode
* Both cores' currents pass through this diode and xsink_ref, so their mismatch moves both stages'
* crossovers alike. At 4/2 um it set about half of the I/Q phase difference.
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA from the bench

* sink for the trim DAC
xsink_trim IBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1, pulls 10 uA

* PMOS reference for the core sources
xsink_ref PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16 $ W/L 8 leaves xsink_ref 0.3 V at ss_cold

* sources to the cores
xsource_core1 IB1 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=8 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74 $ 1:2, pushes 20 uA
xsource_core2 IB2 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=8 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74 $ 1:2, pushes 20 uA

* wire-load estimates
cwire_ib1 IB1 VSS 20f
cwire_ib2 IB2 VSS 20f
cwire_ibt IBT VSS 20f
cwire_pref PREF VSS 5f
.ends tramp_bias
