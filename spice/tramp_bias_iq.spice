* Tramp bias splitter for the I/Q pair

.subckt tramp_bias_iq VDD VSS IBIAS IBIAS_I IBIAS_Q

* input diode and its copy to the PMOS side
* Long devices keep each copy near 0.2% sigma. The common NMOS step moves both channels alike,
* so only the PMOS outputs separate I from Q. The PMOS are W/L 8, since at W/L 1 the reference
* took 1.58 V of gate drive at tt and left the NMOS copy in triode.
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 10 uA in
xsink PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1:1
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16

* one source a channel
xsource_i IBIAS_I PREF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16 $ 1:1, pushes 10 uA
xsource_q IBIAS_Q PREF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16 $ 1:1, pushes 10 uA

* wire-load estimates
* Each channel's line runs the length of its channel to tramp_bias.
cwire_pref PREF VSS 10f
cwire_i IBIAS_I VSS 50f
cwire_q IBIAS_Q VSS 50f
.ends tramp_bias_iq
