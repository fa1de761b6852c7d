* Gain ladder, stage 1

* One side's string, input pin to output pin. The taps count the 500 ohm source in the lower
* part (Tramp datasheet, Gain network). Each segment is a run of equal pieces near 1.1 kohm, so
* every piece carries the same share of contact head and the ratios follow the body over corners.
.subckt tramp_ladder_in_string IN OUT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS
xr0_0 IN mid0_1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.660 $ input to tap 7, 2 x 1121 ohm
xr0_1 mid0_1 TAP7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.660
xr1_0 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.155 $ tap 7 to tap 6, 1005 ohm
xr2_0 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.490 $ tap 6 to tap 5, 1312 ohm
xr3_0 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=1.41 l=6.035 $ tap 5 to tap 4, 1668 ohm
xr4_0 TAP4 mid4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.240 $ tap 4 to tap 3, 2 x 1024 ohm
xr4_1 mid4_1 TAP3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.240
xr5_0 TAP3 mid5_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.030 $ tap 3 to tap 2, 2 x 1206 ohm
xr5_1 mid5_1 TAP2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.030
xr6_0 TAP2 mid6_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.660 $ tap 2 to tap 1, 2 x 1351 ohm
xr6_1 mid6_1 TAP1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.660
xr7_0 TAP1 mid7_1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.940 $ tap 1 to tap 0, 3 x 955 ohm
xr7_1 mid7_1 mid7_2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.940
xr7_2 mid7_2 TAP0 VSS sky130_fd_pr__res_high_po w=1.41 l=2.940
xr8_0 TAP0 mid8_1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640 $ tap 0 to output, 15 x 1116 ohm
xr8_1 mid8_1 mid8_2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_2 mid8_2 mid8_3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_3 mid8_3 mid8_4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_4 mid8_4 mid8_5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_5 mid8_5 mid8_6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_6 mid8_6 mid8_7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_7 mid8_7 mid8_8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_8 mid8_8 mid8_9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_9 mid8_9 mid8_10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_10 mid8_10 mid8_11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_11 mid8_11 mid8_12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_12 mid8_12 mid8_13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_13 mid8_13 mid8_14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
xr8_14 mid8_14 OUT VSS sky130_fd_pr__res_high_po w=1.41 l=3.640
.ends tramp_ladder_in_string

* tap switch, one side
* At ss_cold and 1.62 V neither half conducts well between about 0.85 and 0.9 V, so the
* on-resistance peaks there. This pair is close to the least summing-node load (seven off
* switches and one on) that holds that peak under 900 ohm.
.subckt tramp_ladder_in_switch TAP SUM ON ON_B VDD VSS
xn SUM ON TAP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lvt, lower common mode, below 1 kohm at ss_cold with the PMOS
xp SUM ON_B TAP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt, upper common mode, sized against the summing-node load
.ends tramp_ladder_in_switch

* Logic NMOS are 0.18 um long. At 0.15 um, ff and -40 C, Newton locks into a two-cycle
* on a gate pulled low and the operating point falls back to gmin stepping.
* one tap of both strings with its gate inverters
.subckt tramp_ladder_in_tap SEL TAPP TAPN SUMP SUMN VDD VSS
xinva_n select_b SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the PMOS gates
xinva_p select_b SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvb_n select select_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xinvb_p select select_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitchp TAPP SUMP select select_b VDD VSS tramp_ladder_in_switch
xswitchn TAPN SUMN select select_b VDD VSS tramp_ladder_in_switch
.ends tramp_ladder_in_tap

.subckt tramp_ladder_in VDD VSS INP INN OUTP OUTN SUMP SUMN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SHORT

* strings
xstringp INP OUTP tapp0 tapp1 tapp2 tapp3 tapp4 tapp5 tapp6 tapp7 VSS tramp_ladder_in_string
xstringn INN OUTN tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 VSS tramp_ladder_in_string

* tap select
xtap0 SEL0 tapp0 tapn0 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap1 SEL1 tapp1 tapn1 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap2 SEL2 tapp2 tapn2 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap3 SEL3 tapp3 tapn3 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap4 SEL4 tapp4 tapn4 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap5 SEL5 tapp5 tapn5 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap6 SEL6 tapp6 tapn6 SUMP SUMN VDD VSS tramp_ladder_in_tap
xtap7 SEL7 tapp7 tapn7 SUMP SUMN VDD VSS tramp_ladder_in_tap

* calibration short
xshorta_n short_b SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the short's PMOS gate
xshorta_p short_b SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
xshortb_n short_on short_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the short's NMOS gate
xshortb_p short_on short_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xshort_n INP short_on INN VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.35 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ lvt, under 30 ohm at ss_cold with the PMOS
xshort_p INP short_b INN VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ lvt, carries the short above VDD/2

* wire-load estimates
cw_sump SUMP VSS 10f $ runs along the taps
cw_inp INP VSS 5f
cw_outp OUTP VSS 5f
cw_tapp0 tapp0 VSS 2f
cw_tapp1 tapp1 VSS 2f
cw_tapp2 tapp2 VSS 2f
cw_tapp3 tapp3 VSS 2f
cw_tapp4 tapp4 VSS 2f
cw_tapp5 tapp5 VSS 2f
cw_tapp6 tapp6 VSS 2f
cw_tapp7 tapp7 VSS 2f
cw_sumn SUMN VSS 10f $ runs along the taps
cw_inn INN VSS 5f
cw_outn OUTN VSS 5f
cw_tapn0 tapn0 VSS 2f
cw_tapn1 tapn1 VSS 2f
cw_tapn2 tapn2 VSS 2f
cw_tapn3 tapn3 VSS 2f
cw_tapn4 tapn4 VSS 2f
cw_tapn5 tapn5 VSS 2f
cw_tapn6 tapn6 VSS 2f
cw_tapn7 tapn7 VSS 2f

.ends tramp_ladder_in
