* Signed 6-bit trim DAC

* current unit, long and wide for matching at low gm/ID
.subckt tramp_trim_unit D G S VDD
xp D G S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tramp_trim_unit

* Logic NMOS are 0.18 um long. At 0.15 um, ff and -40 C, Newton locks into a two-cycle
* on a gate pulled low and the operating point falls back to gmin stepping.
* gate drive of one steering pair, from VDD down to the low level
.subckt tramp_trim_drive IN OUT_B OUT VDD LOW VSS
xinva_n OUT_B IN LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xinva_p OUT_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvb_n OUT OUT_B LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xinvb_p OUT OUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tramp_trim_drive

.subckt tramp_trim VDD VSS IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF IOP ION

* bias diode, Iu = IB / 25
* Iu = gm1 x 0.5 mV / 2 gives a 0.5 mV input-referred step. To retune, use
* 2 x 10 uA / (gm1 x 0.5 mV) diode units (25 for gm1 = 1.6 mS).
xdiode0 IB IB VDD VDD tramp_trim_unit
xdiode1 IB IB VDD VDD tramp_trim_unit
xdiode2 IB IB VDD VDD tramp_trim_unit
xdiode3 IB IB VDD VDD tramp_trim_unit
xdiode4 IB IB VDD VDD tramp_trim_unit
xdiode5 IB IB VDD VDD tramp_trim_unit
xdiode6 IB IB VDD VDD tramp_trim_unit
xdiode7 IB IB VDD VDD tramp_trim_unit
xdiode8 IB IB VDD VDD tramp_trim_unit
xdiode9 IB IB VDD VDD tramp_trim_unit
xdiode10 IB IB VDD VDD tramp_trim_unit
xdiode11 IB IB VDD VDD tramp_trim_unit
xdiode12 IB IB VDD VDD tramp_trim_unit
xdiode13 IB IB VDD VDD tramp_trim_unit
xdiode14 IB IB VDD VDD tramp_trim_unit
xdiode15 IB IB VDD VDD tramp_trim_unit
xdiode16 IB IB VDD VDD tramp_trim_unit
xdiode17 IB IB VDD VDD tramp_trim_unit
xdiode18 IB IB VDD VDD tramp_trim_unit
xdiode19 IB IB VDD VDD tramp_trim_unit
xdiode20 IB IB VDD VDD tramp_trim_unit
xdiode21 IB IB VDD VDD tramp_trim_unit
xdiode22 IB IB VDD VDD tramp_trim_unit
xdiode23 IB IB VDD VDD tramp_trim_unit
xdiode24 IB IB VDD VDD tramp_trim_unit

* switch gate low level
* The steering gates swing from VDD down to one lvt follower drop below the
* bias line, not to VSS, so the on switch stays saturated and cascodes its
* group while the unit sources keep their drain headroom at every corner.
xfollowermirror0 follower_bias IB VDD VDD tramp_trim_unit
xfollowermirror1 follower_bias IB VDD VDD tramp_trim_unit
xfollowermirror2 follower_bias IB VDD VDD tramp_trim_unit
xfollowermirror3 follower_bias IB VDD VDD tramp_trim_unit
xfollowerdiode follower_bias follower_bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower bias
xfollowersink gate_low follower_bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower load
xfollower VDD IB gate_low VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate low level
* The follower only sources current, so a code change would kick the low level
* up by the inverters' discharge. The MIM holds it; its bottom plate sits on VSS.
xdecouple gate_low VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* The steering switches are built from equal 0.42 um fingers at 4 units a finger from bit 2 up,
* so bits 2 to 5 share one current density and one threshold, and their groups one drain voltage.
* bit 0, 1 unit
xdrive0 TRIM0 steer_p0 steer_n0 VDD gate_low VSS tramp_trim_drive
xunit0_0 group0 IB VDD VDD tramp_trim_unit
xsteerp0 IOP steer_p0 group0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to IOP
xsteern0 ION steer_n0 group0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to ION

* bit 1, 2 units
xdrive1 TRIM1 steer_p1 steer_n1 VDD gate_low VSS tramp_trim_drive
xunit1_0 group1 IB VDD VDD tramp_trim_unit
xunit1_1 group1 IB VDD VDD tramp_trim_unit
xsteerp1 IOP steer_p1 group1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to IOP
xsteern1 ION steer_n1 group1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to ION

* bit 2, 4 units
xdrive2 TRIM2 steer_p2 steer_n2 VDD gate_low VSS tramp_trim_drive
xunit2_0 group2 IB VDD VDD tramp_trim_unit
xunit2_1 group2 IB VDD VDD tramp_trim_unit
xunit2_2 group2 IB VDD VDD tramp_trim_unit
xunit2_3 group2 IB VDD VDD tramp_trim_unit
xsteerp2 IOP steer_p2 group2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to IOP
xsteern2 ION steer_n2 group2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to ION

* bit 3, 8 units
xdrive3 TRIM3 steer_p3 steer_n3 VDD gate_low VSS tramp_trim_drive
xunit3_0 group3 IB VDD VDD tramp_trim_unit
xunit3_1 group3 IB VDD VDD tramp_trim_unit
xunit3_2 group3 IB VDD VDD tramp_trim_unit
xunit3_3 group3 IB VDD VDD tramp_trim_unit
xunit3_4 group3 IB VDD VDD tramp_trim_unit
xunit3_5 group3 IB VDD VDD tramp_trim_unit
xunit3_6 group3 IB VDD VDD tramp_trim_unit
xunit3_7 group3 IB VDD VDD tramp_trim_unit
xsteerp3 IOP steer_p3 group3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ steers to IOP
xsteern3 ION steer_n3 group3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ steers to ION

* bit 4, 16 units
xdrive4 TRIM4 steer_p4 steer_n4 VDD gate_low VSS tramp_trim_drive
xunit4_0 group4 IB VDD VDD tramp_trim_unit
xunit4_1 group4 IB VDD VDD tramp_trim_unit
xunit4_2 group4 IB VDD VDD tramp_trim_unit
xunit4_3 group4 IB VDD VDD tramp_trim_unit
xunit4_4 group4 IB VDD VDD tramp_trim_unit
xunit4_5 group4 IB VDD VDD tramp_trim_unit
xunit4_6 group4 IB VDD VDD tramp_trim_unit
xunit4_7 group4 IB VDD VDD tramp_trim_unit
xunit4_8 group4 IB VDD VDD tramp_trim_unit
xunit4_9 group4 IB VDD VDD tramp_trim_unit
xunit4_10 group4 IB VDD VDD tramp_trim_unit
xunit4_11 group4 IB VDD VDD tramp_trim_unit
xunit4_12 group4 IB VDD VDD tramp_trim_unit
xunit4_13 group4 IB VDD VDD tramp_trim_unit
xunit4_14 group4 IB VDD VDD tramp_trim_unit
xunit4_15 group4 IB VDD VDD tramp_trim_unit
xsteerp4 IOP steer_p4 group4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ steers to IOP
xsteern4 ION steer_n4 group4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ steers to ION

* bit 5, 32 units
xdrive5 TRIM5 steer_p5 steer_n5 VDD gate_low VSS tramp_trim_drive
xunit5_0 group5 IB VDD VDD tramp_trim_unit
xunit5_1 group5 IB VDD VDD tramp_trim_unit
xunit5_2 group5 IB VDD VDD tramp_trim_unit
xunit5_3 group5 IB VDD VDD tramp_trim_unit
xunit5_4 group5 IB VDD VDD tramp_trim_unit
xunit5_5 group5 IB VDD VDD tramp_trim_unit
xunit5_6 group5 IB VDD VDD tramp_trim_unit
xunit5_7 group5 IB VDD VDD tramp_trim_unit
xunit5_8 group5 IB VDD VDD tramp_trim_unit
xunit5_9 group5 IB VDD VDD tramp_trim_unit
xunit5_10 group5 IB VDD VDD tramp_trim_unit
xunit5_11 group5 IB VDD VDD tramp_trim_unit
xunit5_12 group5 IB VDD VDD tramp_trim_unit
xunit5_13 group5 IB VDD VDD tramp_trim_unit
xunit5_14 group5 IB VDD VDD tramp_trim_unit
xunit5_15 group5 IB VDD VDD tramp_trim_unit
xunit5_16 group5 IB VDD VDD tramp_trim_unit
xunit5_17 group5 IB VDD VDD tramp_trim_unit
xunit5_18 group5 IB VDD VDD tramp_trim_unit
xunit5_19 group5 IB VDD VDD tramp_trim_unit
xunit5_20 group5 IB VDD VDD tramp_trim_unit
xunit5_21 group5 IB VDD VDD tramp_trim_unit
xunit5_22 group5 IB VDD VDD tramp_trim_unit
xunit5_23 group5 IB VDD VDD tramp_trim_unit
xunit5_24 group5 IB VDD VDD tramp_trim_unit
xunit5_25 group5 IB VDD VDD tramp_trim_unit
xunit5_26 group5 IB VDD VDD tramp_trim_unit
xunit5_27 group5 IB VDD VDD tramp_trim_unit
xunit5_28 group5 IB VDD VDD tramp_trim_unit
xunit5_29 group5 IB VDD VDD tramp_trim_unit
xunit5_30 group5 IB VDD VDD tramp_trim_unit
xunit5_31 group5 IB VDD VDD tramp_trim_unit
xsteerp5 IOP steer_p5 group5 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ steers to IOP
xsteern5 ION steer_n5 group5 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ steers to ION

* half-weight cell, two units in series
xdrivehalf HALF half_n half_p VDD gate_low VSS tramp_trim_drive
xhalfupper half_mid IB VDD VDD tramp_trim_unit
xhalflower group_half IB half_mid VDD tramp_trim_unit
xsteerhalfp IOP half_p group_half VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to IOP
xsteerhalfn ION half_n group_half VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to ION

* wire-load estimates
cw_ib IB VSS 20f $ gate line across the array
cw_iop IOP VSS 10f $ route to the core
cw_ion ION VSS 10f $ route to the core
cw_low gate_low VSS 5f
cw_group0 group0 VSS 2f
cw_group1 group1 VSS 3f
cw_group2 group2 VSS 4f
cw_group3 group3 VSS 5f
cw_group4 group4 VSS 6f
cw_group5 group5 VSS 7f
cw_grouphalf group_half VSS 2f

.ends tramp_trim
