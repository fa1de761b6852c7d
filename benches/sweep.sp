Tramp sweep: whole circuit after calibration, a 2.5 MHz tone and GAIN stepped through codes 0 to 15
.include spice/tramp_pga.spice
.include benches/tramp_ctrl_cosim.spice

* KLU solves the extracted cores' split fingers about 1.6 times faster than the default solver
.options klu

* Each code is held for one segment from t_codes on; GAIN counts the segments up.
.param t_reset=1u t_codes=11.2u t_segment=3.2u tone_vppd=4m

* supply ramp and bench bias
Vdd VDD 0 pwl(0 0 0.5u {vdd})
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side, tone from shortly before the first code
Vsp emfp 0 sin({vdd/2} {tone_vppd/4} 2.5meg 11u 0 0)
Vsn emfn 0 sin({vdd/2} {tone_vppd/4} 2.5meg 11u 0 180)
Rsp emfp INP 500
Rsn emfn INN 500

* 4 MHz clock with 1 ns edges through 100 ohm
Vclk clk_drive 0 pulse(0 {vdd} 0.1u 1n 1n 124n 250n)
Rclk clk_drive CLK 100

* reset release, then GAIN bit b as a square wave of 2^(b+1) segments
Vrst rst_drive 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Rrst rst_drive RST_N 1k
Vgain0 gain0_drive 0 pulse(0 {vdd} {t_codes + t_segment} 1n 1n {t_segment - 1n} {2 * t_segment})
Vgain1 gain1_drive 0 pulse(0 {vdd} {t_codes + 2 * t_segment} 1n 1n {2 * t_segment - 1n} {4 * t_segment})
Vgain2 gain2_drive 0 pulse(0 {vdd} {t_codes + 4 * t_segment} 1n 1n {4 * t_segment - 1n} {8 * t_segment})
Vgain3 gain3_drive 0 pulse(0 {vdd} {t_codes + 8 * t_segment} 1n 1n {8 * t_segment - 1n} {16 * t_segment})
Rgain0 gain0_drive GAIN0 1k
Rgain1 gain1_drive GAIN1 1k
Rgain2 gain2_drive GAIN2 1k
Rgain3 gain3_drive GAIN3 1k

* offset loop off, as every locked row runs
Vdcoc_en dcoc_en_drive 0 0
Rdcoc_en dcoc_en_drive DCOC_EN 1k

* One channel: the Q search reads the same comparator, and its trim is left open.
xctrl VDD 0 CLK RST_N GAIN0 GAIN1 GAIN2 GAIN3 COMP COMP
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM_Q0_UNUSED TRIM_Q1_UNUSED TRIM_Q2_UNUSED TRIM_Q3_UNUSED TRIM_Q4_UNUSED TRIM_Q5_UNUSED
+ HALF SHORT CMP_EN CAL_DONE DCOC_FAST tramp_ctrl_cosim

xpga VDD 0 IBIAS INP INN OUTP OUTN
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP DCOC_EN DCOC_FAST tramp_pga

Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

.control
save v(outp) v(outn) v(emfp) v(emfn) v(gain0_drive) v(gain1_drive) v(gain2_drive) v(gain3_drive) v(cal_done) v(vdd)
* At tt a 10 ns maximum time step moved the steps by at most 1e-4 dB against 5 ns.
tran 1n 62.4u 0 10n
meas tran vdd_final find v(vdd) at=60u
let half_supply = vdd_final / 2
meas tran t_done when v(cal_done)=$&half_supply rise=1
let t_done_us = t_done * 1e6
echo "cal_done_us = $&t_done_us"
if t_done > 11.2u
  echo "error: calibration ended after the first code, so the sweep is not valid"
end

* record for the post script: output, EMF, code and CAL_DONE on one time axis
let vout = v(outp) - v(outn)
let vsource = v(emfp) - v(emfn)
let code_level = (v(gain0_drive) + 2 * v(gain1_drive) + 4 * v(gain2_drive) + 8 * v(gain3_drive)) / vdd_final
let calibrated = v(cal_done) / vdd_final
wrdata sweep_output.dat vout vsource code_level calibrated
.endc
.end
