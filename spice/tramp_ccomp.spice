* Tramp compensation bank

.subckt tramp_ccomp VDD VSS XP XN OUTP OUTN CC0 CC1 CC2 CC3 CC4 CC5 CC6

* The code-k stage needs Cc(k) near 17.6 pF x beta(k), trimmed by up to 4% per code for equal
* crossover with the real loads. Branch j is on for codes below 7 - j,
* and every branch keeps Rz x C = 5 ns, so the bank acts as one capacitor with one nulling resistor.

* fixed branch
xnull_fixed_p XP ZFIXEDP VSS sky130_fd_pr__res_high_po w=1.41 l=12.42 $ 3.36 kohm
xcap_fixed_p ZFIXEDP OUTP sky130_fd_pr__cap_mim_m3_1 w=27.11 l=27.11 $ 1.49 pF, code 7
xnull_fixed_n XN ZFIXEDN VSS sky130_fd_pr__res_high_po w=1.41 l=12.42 $ 3.36 kohm
xcap_fixed_n ZFIXEDN OUTN sky130_fd_pr__cap_mim_m3_1 w=27.11 l=27.11 $ 1.49 pF, code 7

* branch 0
xinv_b0_n CCB0 CC0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b0_p CCB0 CC0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t0_n CCT0 CCB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t0_p CCT0 CCB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_0_p XP Z0P VSS sky130_fd_pr__res_high_po w=1.41 l=37.84 $ 9.23 kohm
xcap_0_p Z0P B0P sky130_fd_pr__cap_mim_m3_1 w=16.31 l=16.31 $ 0.54 pF, Cc(6) - Cc(7)
xswn_0_p B0P CCT0 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=15.0 l=0.35 nf=3 ad=2.90 as=2.90 pd=21.16 ps=21.16 $ with the PMOS about 0.9 kohm at ss_cold
xswp_0_p B0P CCB0 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=15.0 l=0.35 nf=3 ad=2.90 as=2.90 pd=21.16 ps=21.16
xnull_0_n XN Z0N VSS sky130_fd_pr__res_high_po w=1.41 l=37.84 $ 9.23 kohm
xcap_0_n Z0N B0N sky130_fd_pr__cap_mim_m3_1 w=16.31 l=16.31 $ 0.54 pF, Cc(6) - Cc(7)
xswn_0_n B0N CCT0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=15.0 l=0.35 nf=3 ad=2.90 as=2.90 pd=21.16 ps=21.16 $ with the PMOS about 0.9 kohm at ss_cold
xswp_0_n B0N CCB0 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=15.0 l=0.35 nf=3 ad=2.90 as=2.90 pd=21.16 ps=21.16

* branch 1
xinv_b1_n CCB1 CC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b1_p CCB1 CC1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t1_n CCT1 CCB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t1_p CCT1 CCB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_1_p XP Z1P VSS sky130_fd_pr__res_high_po w=1.41 l=29.24 $ 7.24 kohm
xcap_1_p Z1P B1P sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43 $ 0.69 pF, Cc(5) - Cc(6)
xswn_1_p B1P CCT1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.35 nf=4 ad=4.24 as=4.24 pd=30.99 ps=30.99 $ with the PMOS about 0.7 kohm at ss_cold
xswp_1_p B1P CCB1 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.35 nf=4 ad=4.24 as=4.24 pd=30.99 ps=30.99
xnull_1_n XN Z1N VSS sky130_fd_pr__res_high_po w=1.41 l=29.24 $ 7.24 kohm
xcap_1_n Z1N B1N sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43 $ 0.69 pF, Cc(5) - Cc(6)
xswn_1_n B1N CCT1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.35 nf=4 ad=4.24 as=4.24 pd=30.99 ps=30.99 $ with the PMOS about 0.7 kohm at ss_cold
xswp_1_n B1N CCB1 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.35 nf=4 ad=4.24 as=4.24 pd=30.99 ps=30.99

* branch 2
xinv_b2_n CCB2 CC2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b2_p CCB2 CC2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t2_n CCT2 CCB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t2_p CCT2 CCB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_2_p XP Z2P VSS sky130_fd_pr__res_high_po w=1.41 l=23.32 $ 5.88 kohm
xcap_2_p Z2P B2P sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47 $ 0.85 pF, Cc(4) - Cc(5)
xswn_2_p B2P CCT2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=24.0 l=0.35 nf=5 ad=4.18 as=4.18 pd=30.54 ps=30.54 $ with the PMOS about 0.6 kohm at ss_cold
xswp_2_p B2P CCB2 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=24.0 l=0.35 nf=5 ad=4.18 as=4.18 pd=30.54 ps=30.54
xnull_2_n XN Z2N VSS sky130_fd_pr__res_high_po w=1.41 l=23.32 $ 5.88 kohm
xcap_2_n Z2N B2N sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47 $ 0.85 pF, Cc(4) - Cc(5)
xswn_2_n B2N CCT2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=24.0 l=0.35 nf=5 ad=4.18 as=4.18 pd=30.54 ps=30.54 $ with the PMOS about 0.6 kohm at ss_cold
xswp_2_n B2N CCB2 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=24.0 l=0.35 nf=5 ad=4.18 as=4.18 pd=30.54 ps=30.54

* branch 3
xinv_b3_n CCB3 CC3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b3_p CCB3 CC3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t3_n CCT3 CCB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t3_p CCT3 CCB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_3_p XP Z3P VSS sky130_fd_pr__res_high_po w=1.41 l=19.02 $ 4.89 kohm
xcap_3_p Z3P B3P sky130_fd_pr__cap_mim_m3_1 w=22.47 l=22.47 $ 1.02 pF, Cc(3) - Cc(4)
xswn_3_p B3P CCT3 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=28.5 l=0.35 nf=6 ad=5.51 as=5.51 pd=40.32 ps=40.32 $ with the PMOS about 0.5 kohm at ss_cold
xswp_3_p B3P CCB3 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=28.5 l=0.35 nf=6 ad=5.51 as=5.51 pd=40.32 ps=40.32
xnull_3_n XN Z3N VSS sky130_fd_pr__res_high_po w=1.41 l=19.02 $ 4.89 kohm
xcap_3_n Z3N B3N sky130_fd_pr__cap_mim_m3_1 w=22.47 l=22.47 $ 1.02 pF, Cc(3) - Cc(4)
xswn_3_n B3N CCT3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=28.5 l=0.35 nf=6 ad=5.51 as=5.51 pd=40.32 ps=40.32 $ with the PMOS about 0.5 kohm at ss_cold
xswp_3_n B3N CCB3 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=28.5 l=0.35 nf=6 ad=5.51 as=5.51 pd=40.32 ps=40.32

* branch 4
xinv_b4_n CCB4 CC4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b4_p CCB4 CC4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t4_n CCT4 CCB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t4_p CCT4 CCB4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_4_p XP Z4P VSS sky130_fd_pr__res_high_po w=1.41 l=16.30 $ 4.26 kohm
xcap_4_p Z4P B4P sky130_fd_pr__cap_mim_m3_1 w=24.08 l=24.08 $ 1.17 pF, Cc(2) - Cc(3)
xswn_4_p B4P CCT4 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=33.0 l=0.35 nf=7 ad=5.47 as=5.47 pd=40.03 ps=40.03 $ with the PMOS about 0.4 kohm at ss_cold
xswp_4_p B4P CCB4 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=33.0 l=0.35 nf=7 ad=5.47 as=5.47 pd=40.03 ps=40.03
xnull_4_n XN Z4N VSS sky130_fd_pr__res_high_po w=1.41 l=16.30 $ 4.26 kohm
xcap_4_n Z4N B4N sky130_fd_pr__cap_mim_m3_1 w=24.08 l=24.08 $ 1.17 pF, Cc(2) - Cc(3)
xswn_4_n B4N CCT4 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=33.0 l=0.35 nf=7 ad=5.47 as=5.47 pd=40.03 ps=40.03 $ with the PMOS about 0.4 kohm at ss_cold
xswp_4_n B4N CCB4 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=33.0 l=0.35 nf=7 ad=5.47 as=5.47 pd=40.03 ps=40.03

* branch 5
xinv_b5_n CCB5 CC5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b5_p CCB5 CC5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t5_n CCT5 CCB5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t5_p CCT5 CCB5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_5_p XP Z5P VSS sky130_fd_pr__res_high_po w=1.41 l=14.37 $ 3.81 kohm
xcap_5_p Z5P B5P sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45 $ 1.31 pF, Cc(1) - Cc(2)
xswn_5_p B5P CCT5 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.5 l=0.35 nf=7 ad=6.05 as=6.05 pd=44.03 ps=44.03 $ with the PMOS about 0.4 kohm at ss_cold
xswp_5_p B5P CCB5 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=36.5 l=0.35 nf=7 ad=6.05 as=6.05 pd=44.03 ps=44.03
xnull_5_n XN Z5N VSS sky130_fd_pr__res_high_po w=1.41 l=14.37 $ 3.81 kohm
xcap_5_n Z5N B5N sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45 $ 1.31 pF, Cc(1) - Cc(2)
xswn_5_n B5N CCT5 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.5 l=0.35 nf=7 ad=6.05 as=6.05 pd=44.03 ps=44.03 $ with the PMOS about 0.4 kohm at ss_cold
xswp_5_n B5N CCB5 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=36.5 l=0.35 nf=7 ad=6.05 as=6.05 pd=44.03 ps=44.03

* branch 6
xinv_b6_n CCB6 CC6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, gate of the PMOS switch
xinv_b6_p CCB6 CC6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t6_n CCT6 CCB6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, gate of the NMOS switch
xinv_t6_p CCT6 CCB6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnull_6_p XP Z6P VSS sky130_fd_pr__res_high_po w=1.41 l=13.26 $ 3.56 kohm
xcap_6_p Z6P B6P sky130_fd_pr__cap_mim_m3_1 w=26.36 l=26.36 $ 1.41 pF, Cc(0) - Cc(1)
xswn_6_p B6P CCT6 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=39.5 l=0.35 nf=8 ad=7.16 as=7.16 pd=52.27 ps=52.27 $ with the PMOS about 0.3 kohm at ss_cold
xswp_6_p B6P CCB6 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=39.5 l=0.35 nf=8 ad=7.16 as=7.16 pd=52.27 ps=52.27
xnull_6_n XN Z6N VSS sky130_fd_pr__res_high_po w=1.41 l=13.26 $ 3.56 kohm
xcap_6_n Z6N B6N sky130_fd_pr__cap_mim_m3_1 w=26.36 l=26.36 $ 1.41 pF, Cc(0) - Cc(1)
xswn_6_n B6N CCT6 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=39.5 l=0.35 nf=8 ad=7.16 as=7.16 pd=52.27 ps=52.27 $ with the PMOS about 0.3 kohm at ss_cold
xswp_6_n B6N CCB6 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=39.5 l=0.35 nf=8 ad=7.16 as=7.16 pd=52.27 ps=52.27

* bottom plates (2% of each MIM) and wire loads, estimates until the bank is drawn
cwire_fixed_p OUTP VSS 35f
cwire_0_p B0P VSS 14f
cwire_1_p B1P VSS 17f
cwire_2_p B2P VSS 20f
cwire_3_p B3P VSS 23f
cwire_4_p B4P VSS 26f
cwire_5_p B5P VSS 29f
cwire_6_p B6P VSS 31f
cwire_xp XP VSS 10f
cwire_fixed_n OUTN VSS 35f
cwire_0_n B0N VSS 14f
cwire_1_n B1N VSS 17f
cwire_2_n B2N VSS 20f
cwire_3_n B3N VSS 23f
cwire_4_n B4N VSS 26f
cwire_5_n B5N VSS 29f
cwire_6_n B6N VSS 31f
cwire_xn XN VSS 10f
.ends tramp_ccomp
