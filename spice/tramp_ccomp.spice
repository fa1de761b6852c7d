* Tramp compensation bank

* The code-k stage needs Cc(k) near 13.0 pF x beta(k), trimmed by up to 4% per code for equal
* crossover with the real loads. Branch j is on for codes below 7 - j, and every branch keeps
* Rz x C near 5 ns, so the bank acts as one capacitor with one nulling resistor.
* Each MIM side is sqrt(C / 2 fF/um2) less 0.15 um, and each switch is about 28 um per pF.

* A nulling resistor lies under its own MIM. One longer than 21 um goes in as three equal
* pieces, each shortened for its extra contact head, and the odd count keeps X and Z at
* opposite ends of the MIM.

* Switch fingers are whole multiples of 10 nm, because Magic centres each finger on the 5 nm
* grid and LVS compares the total that is drawn.

* Logic NMOS are 0.18 um long. At 0.15 um, ff and -40 C, Newton locks into a two-cycle
* on a gate pulled low and the operating point falls back to gmin stepping.
* gate drive of one branch
.subckt tramp_ccomp_drive CC CCB CCT VDD VSS
xinv_b_n CCB CC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b_p CCB CC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t_n CCT CCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t_p CCT CCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tramp_ccomp_drive

* fixed branch, one side
.subckt tramp_ccomp_fixed X OUT VSS
xnull X Z VSS sky130_fd_pr__res_high_po w=1.41 l=17.58 $ 4.33 kohm
xcap Z OUT sky130_fd_pr__cap_mim_m3_1 w=23.28 l=23.28 $ 1.10 pF, code 7
.ends tramp_ccomp_fixed

* branch 0, one side
.subckt tramp_ccomp_branch0 X OUT CCT CCB VDD VSS
xnull_a X Z_1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.53 $ 12.27 kohm by sheet and head resistance (about 2% above the tt model), in 3 pieces
xnull_b Z_1 Z_2 VSS sky130_fd_pr__res_high_po w=1.41 l=16.53
xnull_c Z_2 Z VSS sky130_fd_pr__res_high_po w=1.41 l=16.53
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=14.00 l=14.00 $ 0.40 pF, Cc(6) - Cc(7)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=11.00 l=0.35 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ with the PMOS about 1.2 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=11.00 l=0.35 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
.ends tramp_ccomp_branch0

* branch 1, one side
.subckt tramp_ccomp_branch1 X OUT CCT CCB VDD VSS
xnull_a X Z_1 VSS sky130_fd_pr__res_high_po w=1.41 l=12.65 $ 9.59 kohm by sheet and head resistance (about 2% above the tt model), in 3 pieces
xnull_b Z_1 Z_2 VSS sky130_fd_pr__res_high_po w=1.41 l=12.65
xnull_c Z_2 Z VSS sky130_fd_pr__res_high_po w=1.41 l=12.65
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82 $ 0.51 pF, Cc(5) - Cc(6)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=14.49 l=0.35 nf=3 ad=2.80 as=2.80 pd=20.48 ps=20.48 $ with the PMOS about 0.9 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=14.49 l=0.35 nf=3 ad=2.80 as=2.80 pd=20.48 ps=20.48
.ends tramp_ccomp_branch1

* branch 2, one side
.subckt tramp_ccomp_branch2 X OUT CCT CCB VDD VSS
xnull_a X Z_1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.97 $ 7.73 kohm by sheet and head resistance (about 2% above the tt model), in 3 pieces
xnull_b Z_1 Z_2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.97
xnull_c Z_2 Z VSS sky130_fd_pr__res_high_po w=1.41 l=9.97
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58 $ 0.63 pF, Cc(4) - Cc(5)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=17.52 l=0.35 nf=4 ad=3.81 as=3.81 pd=28.02 ps=28.02 $ with the PMOS about 0.7 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=17.52 l=0.35 nf=4 ad=3.81 as=3.81 pd=28.02 ps=28.02
.ends tramp_ccomp_branch2

* branch 3, one side
.subckt tramp_ccomp_branch3 X OUT CCT CCB VDD VSS
xnull_a X Z_1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.04 $ 6.40 kohm by sheet and head resistance (about 2% above the tt model), in 3 pieces
xnull_b Z_1 Z_2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.04
xnull_c Z_2 Z VSS sky130_fd_pr__res_high_po w=1.41 l=8.04
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=19.29 l=19.29 $ 0.76 pF, Cc(3) - Cc(4)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=21.00 l=0.35 nf=4 ad=4.57 as=4.57 pd=33.24 ps=33.24 $ with the PMOS about 0.6 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=21.00 l=0.35 nf=4 ad=4.57 as=4.57 pd=33.24 ps=33.24
.ends tramp_ccomp_branch3

* branch 4, one side
.subckt tramp_ccomp_branch4 X OUT CCT CCB VDD VSS
xnull_a X Z_1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.81 $ 5.55 kohm by sheet and head resistance (about 2% above the tt model), in 3 pieces
xnull_b Z_1 Z_2 VSS sky130_fd_pr__res_high_po w=1.41 l=6.81
xnull_c Z_2 Z VSS sky130_fd_pr__res_high_po w=1.41 l=6.81
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=20.67 l=20.67 $ 0.87 pF, Cc(2) - Cc(3)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=24.50 l=0.35 nf=5 ad=4.26 as=4.26 pd=31.14 ps=31.14 $ with the PMOS about 0.5 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=24.50 l=0.35 nf=5 ad=4.26 as=4.26 pd=31.14 ps=31.14
.ends tramp_ccomp_branch4

* branch 5, one side
.subckt tramp_ccomp_branch5 X OUT CCT CCB VDD VSS
xnull X Z VSS sky130_fd_pr__res_high_po w=1.41 l=20.22 $ 4.94 kohm
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=21.85 l=21.85 $ 0.97 pF, Cc(1) - Cc(2)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=27.00 l=0.35 nf=5 ad=4.70 as=4.70 pd=34.14 ps=34.14 $ with the PMOS about 0.5 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=27.00 l=0.35 nf=5 ad=4.70 as=4.70 pd=34.14 ps=34.14
.ends tramp_ccomp_branch5

* branch 6, one side
.subckt tramp_ccomp_branch6 X OUT CCT CCB VDD VSS
xnull X Z VSS sky130_fd_pr__res_high_po w=1.41 l=18.72 $ 4.60 kohm
xcap Z B sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63 $ 1.04 pF, Cc(0) - Cc(1)
xswn B CCT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=28.98 l=0.35 nf=6 ad=5.60 as=5.60 pd=40.96 ps=40.96 $ with the PMOS about 0.5 kohm at ss_cold
xswp B CCB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=28.98 l=0.35 nf=6 ad=5.60 as=5.60 pd=40.96 ps=40.96
.ends tramp_ccomp_branch6

.subckt tramp_ccomp VDD VSS XP XN OUTP OUTN CC0 CC1 CC2 CC3 CC4 CC5 CC6

* fixed branch
xfixed_p XP OUTP VSS tramp_ccomp_fixed
xfixed_n XN OUTN VSS tramp_ccomp_fixed

* branch 0
xdrive0 CC0 CCB0 CCT0 VDD VSS tramp_ccomp_drive
xbranch0_p XP OUTP CCT0 CCB0 VDD VSS tramp_ccomp_branch0
xbranch0_n XN OUTN CCT0 CCB0 VDD VSS tramp_ccomp_branch0

* branch 1
xdrive1 CC1 CCB1 CCT1 VDD VSS tramp_ccomp_drive
xbranch1_p XP OUTP CCT1 CCB1 VDD VSS tramp_ccomp_branch1
xbranch1_n XN OUTN CCT1 CCB1 VDD VSS tramp_ccomp_branch1

* branch 2
xdrive2 CC2 CCB2 CCT2 VDD VSS tramp_ccomp_drive
xbranch2_p XP OUTP CCT2 CCB2 VDD VSS tramp_ccomp_branch2
xbranch2_n XN OUTN CCT2 CCB2 VDD VSS tramp_ccomp_branch2

* branch 3
xdrive3 CC3 CCB3 CCT3 VDD VSS tramp_ccomp_drive
xbranch3_p XP OUTP CCT3 CCB3 VDD VSS tramp_ccomp_branch3
xbranch3_n XN OUTN CCT3 CCB3 VDD VSS tramp_ccomp_branch3

* branch 4
xdrive4 CC4 CCB4 CCT4 VDD VSS tramp_ccomp_drive
xbranch4_p XP OUTP CCT4 CCB4 VDD VSS tramp_ccomp_branch4
xbranch4_n XN OUTN CCT4 CCB4 VDD VSS tramp_ccomp_branch4

* branch 5
xdrive5 CC5 CCB5 CCT5 VDD VSS tramp_ccomp_drive
xbranch5_p XP OUTP CCT5 CCB5 VDD VSS tramp_ccomp_branch5
xbranch5_n XN OUTN CCT5 CCB5 VDD VSS tramp_ccomp_branch5

* branch 6
xdrive6 CC6 CCB6 CCT6 VDD VSS tramp_ccomp_drive
xbranch6_p XP OUTP CCT6 CCB6 VDD VSS tramp_ccomp_branch6
xbranch6_n XN OUTN CCT6 CCB6 VDD VSS tramp_ccomp_branch6
.ends tramp_ccomp
