Tramp iq_system: the I/Q pair with the controller, from power-up through both calibrations
.include spice/tramp_iq.spice
.include benches/tramp_ctrl_cosim.spice

* as in the single-channel system benches
.options klu bypass=1
.control
set tran_step = 10n
.endc

.param t_reset=1u t_step=12u step_vdiff=0.5m

* supply ramp and bench bias
Vdd VDD 0 pwl(0 0 0.5u {vdd})
Ibias VDD IBIAS 10u

* one source EMF per channel behind 500 ohm a side, with the late DC step that gives each gain
Vspi emfp_i 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsni emfn_i 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
Rspi emfp_i INP_I 500
Rsni emfn_i INN_I 500
Vspq emfp_q 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsnq emfn_q 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
Rspq emfp_q INP_Q 500
Rsnq emfn_q INN_Q 500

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

xctrl VDD 0 CLK RST_N GAIN0 GAIN1 GAIN2 GAIN3 COMP_I COMP_Q
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM_I0 TRIM_I1 TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5
+ HALF SHORT CMP_EN CAL_DONE DCOC_FAST tramp_ctrl_cosim

xiq VDD 0 IBIAS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM_I0 TRIM_I1 TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5
+ HALF SHORT CLK CMP_EN COMP_I COMP_Q DCOC_EN DCOC_FAST tramp_iq

Cloadpi OUTP_I 0 1p
Cloadni OUTN_I 0 1p
Cloadpq OUTP_Q 0 1p
Cloadnq OUTN_Q 0 1p

.control
save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(cal_done) v(vdd) i(vdd)
save v(trim_i0) v(trim_i1) v(trim_i2) v(trim_i3) v(trim_i4) v(trim_i5)
save v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5)
tran 1n 13.4u 0 $tran_step

* calibration end, from CAL_DONE crossing half the supply
meas tran vdd_final find v(vdd) at=13u
let half_supply = vdd_final / 2
meas tran t_done when v(cal_done)=$&half_supply rise=1
let t_done_us = t_done * 1e6
echo "cal_done_us = $&t_done_us"

let after_from = t_done + 0.3u
let after_to = t_done + 1.1u
let step_from = 12u + 0.4u
let step_to = step_from + 0.8u
meas tran idd_avg avg i(vdd) from=$&after_from to=$&after_to
let idd_ma = -idd_avg * 1e3

* each channel's trim word, gain from the DC step and residual referred to the input
let residual_max = 0
foreach channel i q
  let vout = v(outp_$channel) - v(outn_$channel)
  meas tran out_after avg vout from=$&after_from to=$&after_to
  meas tran out_step avg vout from=$&step_from to=$&step_to
  let trim_code = 0
  let bit = 0
  while bit lt 6
    meas tran trim_bit find v(trim_{$channel}{$&bit}) at=13.3u
    let trim_code = trim_code + 2^bit * (trim_bit gt half_supply)
    let bit = bit + 1
  end
  let gain_dc = (out_step - out_after) / 0.5m
  let residual_signed = out_after / gain_dc * 1e3
  let residual = abs(residual_signed)
  let residual_max = max(residual_max, residual)
  echo "trim_{$channel}_code = $&trim_code"
  echo "gain_dc_$channel = $&gain_dc"
  echo "residual_signed_{$channel}_mv = $&residual_signed"
  echo "residual_{$channel}_mv = $&residual"
end
if after_to < 12u
  echo "residual_max_mv = $&residual_max"
  echo "idd_ma = $&idd_ma"
else
  echo "error: calibration ended too late for the measurement windows before the input step"
end
.endc
.end
