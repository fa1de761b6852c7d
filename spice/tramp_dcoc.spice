* Tramp offset servo, one per stage

* Logic NMOS are 0.18 um long, as in the other leaves.
.subckt tramp_dcoc_inv IN OUT VDD VSS
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tramp_dcoc_inv

* Weight switches sit near VDD/2, so lvt NMOS alone conduct with the gate at VDD, down to
* 0.8 V of gate drive at ss_cold. Their resistance only trims the servo's corner.
.subckt tramp_dcoc_switch A B ON VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few kohm at ss_cold, a few percent of the shortest string
.ends tramp_dcoc_switch

.subckt tramp_dcoc_fast_switch A B ON VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ the ladder's tap NMOS
.ends tramp_dcoc_fast_switch

.subckt tramp_dcoc_fast_enable A B ON VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ twice the tap switch, in series with one
.ends tramp_dcoc_fast_enable

* Input string of one side, virtual ground to sense end. The resistance from tap k to the
* virtual ground follows the stage's noise gain at code k, 1 / (tap fraction), times 37.5 kohm,
* so the servo's corner stays put over the codes.
.subckt tramp_dcoc_string VG TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 SENSE VSS
xr0 VG TAP0 VSS sky130_fd_pr__res_high_po w=0.35 l=74.41 $ 75.0 kohm, noise gain 2.00
xr1 TAP0 TAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=14.51 $ to 90.4 kohm, 2.41
xr2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.84 $ to 112.1 kohm, 2.99
xr3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=30.29 $ to 143.2 kohm, 3.82
xr4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=42.85 $ to 186.8 kohm, 4.98
xr5 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=60.74 $ to 248.2 kohm, 6.62
xr6 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=0.35 l=86.17 $ to 334.9 kohm, 8.93
xr7 TAP6 SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=122.25 $ to 457.5 kohm, 12.20
.ends tramp_dcoc_string

* The fast string is a thirteenth of the input string and sits in parallel with it. With the
* switches' resistance the weight rises about tenfold at every code.
.subckt tramp_dcoc_fast_string VG TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS
xr0 VG TAP0 VSS sky130_fd_pr__res_high_po w=1.41 l=23.87 $ 5.77 kohm
xr1 TAP0 TAP1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.93 $ to 6.95 kohm
xr2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=1.41 l=6.04 $ to 8.62 kohm
xr3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.18 $ to 11.02 kohm
xr4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=1.41 l=13.36 $ to 14.37 kohm
xr5 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=1.41 l=19.32 $ to 19.09 kohm
xr6 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=1.41 l=27.78 $ to 25.76 kohm
xr7 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=1.41 l=39.79 $ to 35.19 kohm
.ends tramp_dcoc_fast_string

.subckt tramp_dcoc VDD VSS IB SENSEP SENSEN XP XN EN FAST SHORT CC0 CC1 CC2 CC3 CC4 CC5 CC6

* mode logic
* The code lines and FAST drive NMOS switch gates directly, so only EN and SHORT need inverters.
xinv_en EN en_b VDD VSS tramp_dcoc_inv
xinv_short SHORT short_b VDD VSS tramp_dcoc_inv

* bias, cut with EN low
* Every tail mirrors the core's own bias diode (4/1 um fingers at 10 uA), so the injector's
* current follows gm1 and the correction range holds over the corners.
xbias_pass IB EN nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off nbias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* With EN low every node of the unbiased servo is tied to a rail, so that it does not float
* between off devices and slow Newton down in every bench that runs with the loop off.
xkeep_amp amp_tail EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_inj inj_tail EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_ret ret_ref EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_supply amp_supply en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrator amplifier
* With EN low the loads are cut from VDD, so no current reaches the stage outputs through the
* sense resistors and the held integrator.
xamp_supply amp_supply en_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xamp_tail amp_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 uA, gm to hold the virtual ground at 2.5 MHz
xamp_inp intn vgp amp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 32 um2, its offset sets the stage's output DC
xamp_inn intp vgn amp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xamp_loadp intp amp_cm amp_supply VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt, output common mode a little above X
xamp_loadn intn amp_cm amp_supply VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xamp_sensep intp amp_cm VSS sky130_fd_pr__res_high_po w=0.35 l=401.0 $ 400 kohm, sets the loads' gates to the output common mode
xamp_sensen intn amp_cm VSS sky130_fd_pr__res_high_po w=0.35 l=401.0

* integrating capacitors and their hold switches
* Through the capacitor the amplifier's own signal at 2.5 MHz reaches the injector in phase, a
* real loop gain of about the servo's corner over gm/C that moved the in-band gain by about
* 0.07 dB a stage at 10 pF. The capacitor is therefore 5 pF and carries a series resistor near
* 1/gm, which cancels that feedthrough as a Miller zero is nulled. The bottom plate is on the
* virtual-ground side.
xcap_p intp zero_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xcap_n intn zero_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xzero_p zero_p vgn VSS sky130_fd_pr__res_high_po w=0.35 l=2.7 $ 3.65 kohm, the gain change balanced between ss_hot and ff_hot
xzero_n zero_n vgp VSS sky130_fd_pr__res_high_po w=0.35 l=2.7

* The integrator runs only with EN high and SHORT low, and is held at zero otherwise. The
* integrator's nodes sit from 0.9 to 1.5 V over the corners, where an lvt PMOS with its gate
* at ground conducts well. Each condition has its own pair of switches.
xhold_p intp short_b vgn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on with SHORT high
xhold_n intn short_b vgp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_p intp EN vgn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on with EN low
xoff_n intn EN vgp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input isolation
* With EN low these open, so that the stage's signal does not drive the unbiased servo's strings
* and switches. Driven, they took a third more Newton iterations in every transient with a
* tone (hd3 bench at tt, 12009 against 8058). Their resistance is a few percent of the fast
* string's shortest path.
xiso_p SENSEP EN sense_inp VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xiso_n SENSEN EN sense_inn VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* input strings, weight by code
xstring_p vgn tapp0 tapp1 tapp2 tapp3 tapp4 tapp5 tapp6 sense_inp VSS tramp_dcoc_string
xstring_n vgp tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 sense_inn VSS tramp_dcoc_string
xweight_p0 sense_inp tapp6 CC0 VSS tramp_dcoc_switch
xweight_p1 sense_inp tapp5 CC1 VSS tramp_dcoc_switch
xweight_p2 sense_inp tapp4 CC2 VSS tramp_dcoc_switch
xweight_p3 sense_inp tapp3 CC3 VSS tramp_dcoc_switch
xweight_p4 sense_inp tapp2 CC4 VSS tramp_dcoc_switch
xweight_p5 sense_inp tapp1 CC5 VSS tramp_dcoc_switch
xweight_p6 sense_inp tapp0 CC6 VSS tramp_dcoc_switch
xweight_n0 sense_inn tapn6 CC0 VSS tramp_dcoc_switch
xweight_n1 sense_inn tapn5 CC1 VSS tramp_dcoc_switch
xweight_n2 sense_inn tapn4 CC2 VSS tramp_dcoc_switch
xweight_n3 sense_inn tapn3 CC3 VSS tramp_dcoc_switch
xweight_n4 sense_inn tapn2 CC4 VSS tramp_dcoc_switch
xweight_n5 sense_inn tapn1 CC5 VSS tramp_dcoc_switch
xweight_n6 sense_inn tapn0 CC6 VSS tramp_dcoc_switch

* fast strings
* A fast tap is reached through its code switch and the shared FAST switch in series.
xfast_string_p vgn fastp0 fastp1 fastp2 fastp3 fastp4 fastp5 fastp6 fast_inp VSS tramp_dcoc_fast_string
xfast_string_n vgp fastn0 fastn1 fastn2 fastn3 fastn4 fastn5 fastn6 fast_inn VSS tramp_dcoc_fast_string
xfast_p sense_inp fast_inp FAST VSS tramp_dcoc_fast_enable
xfast_p0 fast_inp fastp6 CC0 VSS tramp_dcoc_fast_switch
xfast_p1 fast_inp fastp5 CC1 VSS tramp_dcoc_fast_switch
xfast_p2 fast_inp fastp4 CC2 VSS tramp_dcoc_fast_switch
xfast_p3 fast_inp fastp3 CC3 VSS tramp_dcoc_fast_switch
xfast_p4 fast_inp fastp2 CC4 VSS tramp_dcoc_fast_switch
xfast_p5 fast_inp fastp1 CC5 VSS tramp_dcoc_fast_switch
xfast_p6 fast_inp fastp0 CC6 VSS tramp_dcoc_fast_switch
xfast_n sense_inn fast_inn FAST VSS tramp_dcoc_fast_enable
xfast_n0 fast_inn fastn6 CC0 VSS tramp_dcoc_fast_switch
xfast_n1 fast_inn fastn5 CC1 VSS tramp_dcoc_fast_switch
xfast_n2 fast_inn fastn4 CC2 VSS tramp_dcoc_fast_switch
xfast_n3 fast_inn fastn3 CC3 VSS tramp_dcoc_fast_switch
xfast_n4 fast_inn fastn2 CC4 VSS tramp_dcoc_fast_switch
xfast_n5 fast_inn fastn1 CC5 VSS tramp_dcoc_fast_switch
xfast_n6 fast_inn fastn0 CC6 VSS tramp_dcoc_fast_switch

* injector
* A fixed transconductance of about a twentieth of gm1, so the held correction means the same
* current at every code. The source resistors keep it linear over the 40 uA range.
xinj_tail inj_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 uA
xinj_degen_p inj_sp inj_tail VSS sky130_fd_pr__res_high_po w=0.35 l=8.88 $ 9.8 kohm
xinj_degen_n inj_sn inj_tail VSS sky130_fd_pr__res_high_po w=0.35 l=8.88
xinj_p XP intp inj_sp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinj_n XN intn inj_sn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* common-mode return
* The PMOS sources put back the injector's mean current. Without them the core's CMFB let the
* stage outputs rise by 75 mV when the loop was turned on (tt, code 0).
* Their gm/ID is low, so their noise at X stays a small part of the input pair's.
xret_sink ret_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xret_diode ret_ref ret_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt and overdrive near 0.3 V, saturated with X 0.4 V below VDD
xret_p XP ret_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA, 4 um long: at 2 um they moved the gain at 2.5 MHz by 0.03 dB a stage at ff_hot
xret_n XN ret_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* wire-load estimates
cw_vgp zero_n VSS 0.1p $ bottom plate
cw_vgp_string vgp VSS 0.05p
cw_vgn zero_p VSS 0.1p
cw_vgn_string vgn VSS 0.05p
cw_intp intp VSS 20f
cw_intn intn VSS 20f
cw_xp XP VSS 10f $ route to the core
cw_xn XN VSS 10f
cw_nbias nbias VSS 5f

.ends tramp_dcoc
