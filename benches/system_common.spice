* Whole Tramp with the controller in d_cosim, shared by the system benches
.include spice/tramp_pga.spice
.include benches/tramp_ctrl_cosim.spice

* KLU solves the extracted cores' split fingers about 1.6 times faster than the default solver
* Device bypass skips the model evaluation of devices whose terminals moved less than the
* tolerances. Against full evaluation the residual moved by at most 0.001 mV (tt sample 1, ss_cold,
* ff_cold; 0.0016 mV with the tone at tt) and the supply current in the fifth digit, for a third less
* time. The sweep's sine amplitudes move by 0.01 dB with it, so only these benches use it.
.options klu bypass=1

* Timeline (s): supply ramp, reset release, then a DC input step after calibration that gives the gain
.param t_reset=1u t_step=12u step_vdiff=0.5m

* supply ramp and bench bias
Vdd VDD 0 pwl(0 0 0.5u {vdd})
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side: common mode, tone and the late DC step
Vsp emfp_dc 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsn emfn_dc 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
Vtp emfp emfp_dc sin(0 {tone_vppd/4} 2.5meg 0 0 0)
Vtn emfn emfn_dc sin(0 {tone_vppd/4} 2.5meg 0 0 180)
Rsp emfp INP 500
Rsn emfn INN 500

* 4 MHz clock with 1 ns edges through 100 ohm
Vclk clk_drive 0 pulse(0 {vdd} 0.1u 1n 1n 124n 250n)
Rclk clk_drive CLK 100

* reset and gain code 14 from logic levels
Vrst rst_drive 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Rrst rst_drive RST_N 1k
Vgain0 gain0_drive 0 0
Vgain1 gain1_drive 0 {vdd}
Vgain2 gain2_drive 0 {vdd}
Vgain3 gain3_drive 0 {vdd}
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
save v(outp) v(outn) v(xpga.midp) v(xpga.midn) v(cal_done) v(short) v(vdd) i(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 1n 13.4u 0 $tran_step

* calibration end, from CAL_DONE crossing half the supply
meas tran vdd_final find v(vdd) at=13u
let half_supply = vdd_final / 2
meas tran t_done when v(cal_done)=$&half_supply rise=1
let t_done_us = t_done * 1e6
echo "cal_done_us = $&t_done_us"

let vout = v(outp) - v(outn)

* Windows are two tone periods long, so a tone at the input averages out.
let before_from = t_done - 0.8u
let after_from = t_done + 0.3u
let after_to = t_done + 1.1u
let step_from = 12u + 0.4u
let step_to = step_from + 0.8u
meas tran out_before avg vout from=$&before_from to=$&t_done
meas tran out_after avg vout from=$&after_from to=$&after_to
meas tran out_step avg vout from=$&step_from to=$&step_to
meas tran idd_avg avg i(vdd) from=$&after_from to=$&after_to

* both stages' output common mode after calibration, from VDD/2
let cm1 = (v(xpga.midp) + v(xpga.midn)) / 2 - half_supply
let cm2 = (v(outp) + v(outn)) / 2 - half_supply
meas tran cm1_after avg cm1 from=$&after_from to=$&after_to
meas tran cm2_after avg cm2 from=$&after_from to=$&after_to

* final trim word from the controller's lines
meas tran trim_b0 find v(trim0) at=13.3u
meas tran trim_b1 find v(trim1) at=13.3u
meas tran trim_b2 find v(trim2) at=13.3u
meas tran trim_b3 find v(trim3) at=13.3u
meas tran trim_b4 find v(trim4) at=13.3u
meas tran trim_b5 find v(trim5) at=13.3u
let trim_code = (trim_b0 gt half_supply) + 2 * (trim_b1 gt half_supply) + 4 * (trim_b2 gt half_supply) + 8 * (trim_b3 gt half_supply) + 16 * (trim_b4 gt half_supply) + 32 * (trim_b5 gt half_supply)

* gain from the DC step, residual referred to the input
let gain_dc = (out_step - out_after) / 0.5m
let residual_mv = abs(out_after / gain_dc) * 1e3
let residual_signed_mv = out_after / gain_dc * 1e3
let out_before_mv = out_before * 1e3
let out_after_mv = out_after * 1e3
let idd_ma = -idd_avg * 1e3
let cm1_mv = cm1_after * 1e3
let cm2_mv = cm2_after * 1e3
echo "trim_code = $&trim_code"
echo "gain_dc = $&gain_dc"
echo "out_before_mv = $&out_before_mv"
echo "out_after_mv = $&out_after_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "cm1_from_mid_mv = $&cm1_mv"
echo "cm2_from_mid_mv = $&cm2_mv"
if after_to < 12u
  echo "residual_mv = $&residual_mv"
  echo "idd_ma = $&idd_ma"
else
  echo "error: calibration ended too late for the measurement windows before the input step"
end
.endc
