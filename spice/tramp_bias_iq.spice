* Tramp bias splitter for the I/Q pair

.subckt tramp_bias_iq VDD VSS IBIAS IBIAS_I IBIAS_Q

* input diode and its copy to the PMOS side
* 16/16 um pairs keep each mirror near 0.2% sigma. The common NMOS step moves both channels alike,
* so only the PMOS outputs separate I from Q.
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA in
xsink PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* one source a channel
xsource_i IBIAS_I PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1, pushes 10 uA
xsource_q IBIAS_Q PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1, pushes 10 uA

* wire-load estimates
* Each channel's line runs the length of its channel to tramp_bias.
cwire_pref PREF VSS 10f
cwire_i IBIAS_I VSS 50f
cwire_q IBIAS_Q VSS 50f
.ends tramp_bias_iq
