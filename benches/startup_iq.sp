Tramp startup_iq: power-up of the I/Q pair in the reset state from one shared bias, then each channel's stage gains and the pair's supply current
.include spice/tramp_iq.spice

* code 14, mid-scale trims with the half step and the input short on, as after reset
.param k1=7 k2=7 trim=32 trim_q=32 half=1 short=1 dcoc_en=0 dcoc_fast=0

* Timeline (s), as in the single-channel start-up bench. The bench bias into the splitter rises
* over t_ramp from bias_start: 0 with the supply, 13 us for a reference 10 us late.
.param t_ramp=3u
.param bias_start=0
.param t_ready={bias_start + t_ramp}
.param t_release={t_ready + 8u}
.param t_step={t_release + 3u}
.param t_end={t_step + 3u}
.param step_vdiff=1m
.csparam t_release={t_release}
.csparam t_step={t_step}
.csparam t_end={t_end}
.csparam step_vdiff={step_vdiff}
.csparam nominal1_db={3 * k1}
.csparam nominal2_db={3 * k2}

* supply and the one bench bias; the dc values serve the operating point of the same state
Vdd VDD 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Ibias VDD IBIAS dc 10u pwl(0 0 {max(bias_start, 1n)} 0 {t_ready} 10u)

* one source EMF per channel behind 500 ohm a side, both stepping at t_step
Vspi emfp_i 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsni emfn_i 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
Rspi emfp_i INP_I 500
Rsni emfn_i INN_I 500
Vspq emfp_q 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsnq emfn_q 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
Rspq emfp_q INP_Q 500
Rsnq emfn_q INN_Q 500

xiq VDD 0 IBIAS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM_I0 TRIM_I1 TRIM_I2 TRIM_I3 TRIM_I4 TRIM_I5
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 TRIM_Q3 TRIM_Q4 TRIM_Q5
+ HALF SHORT CLK CMP_EN COMP_I COMP_Q DCOC_EN DCOC_FAST tramp_iq

* next blocks' inputs
Cloadpi OUTP_I 0 1p
Cloadni OUTN_I 0 1p
Cloadpq OUTP_Q 0 1p
Cloadnq OUTN_Q 0 1p

* Starting point of the operating point only. The transient starts from every node at 0 V (uic).
.nodeset v(xiq.xpga_i.xp1)={vdd-0.6} v(xiq.xpga_i.xn1)={vdd-0.6} v(xiq.xpga_i.xp2)={vdd-0.6} v(xiq.xpga_i.xn2)={vdd-0.6}
.nodeset v(xiq.xpga_q.xp1)={vdd-0.6} v(xiq.xpga_q.xn1)={vdd-0.6} v(xiq.xpga_q.xp2)={vdd-0.6} v(xiq.xpga_q.xn2)={vdd-0.6}
.nodeset v(xiq.xpga_i.midp)={vdd/2} v(xiq.xpga_i.midn)={vdd/2} v(outp_i)={vdd/2} v(outn_i)={vdd/2}
.nodeset v(xiq.xpga_q.midp)={vdd/2} v(xiq.xpga_q.midn)={vdd/2} v(outp_q)={vdd/2} v(outn_q)={vdd/2}

.include benches/startup_iq_controls.spice
.include benches/iq_code14_start.spice

.options klu
.control
let tolerance = 5m
let idd_op = 0

* operating point of the reset state with the supply and the bias at their final values
op
let idd_op = -i(vdd)

save v(vdd) i(vdd) @ibias[current]
save v(xiq.xpga_i.midp) v(xiq.xpga_i.midn) v(outp_i) v(outn_i)
save v(xiq.xpga_q.midp) v(xiq.xpga_q.midn) v(outp_q) v(outn_q)
tran 10n $&t_end uic

* supply and bias in range, within 1% of their final values
let vdd_final = v(vdd)[length(time) - 1]
let vdd_level = 0.99 * vdd_final
let bias_level = 0.99 * 10u
meas tran t_supply when v(vdd)=$&vdd_level rise=1
meas tran t_bias when @ibias[current]=$&bias_level rise=1
let t_ready = max(t_supply, t_bias)
let reset_from = t_release - 1u
let before_from = t_step - 1u
let after_from = t_end - 1u
let mid = vdd_final / 2

* pair's supply current in the reset state
meas tran idd_reset avg i(vdd) from=$&reset_from to=$&t_release
let idd_tran = -idd_reset
let idd_err_pct = (idd_tran - idd_op) / idd_op * 100
let idd_ok = abs(idd_err_pct) le 10
let pair_passed = idd_ok

foreach channel i q
  * reset state settled, the last microsecond before the short is released
  meas tran midp_reset avg v(xiq.xpga_{$channel}.midp) from=$&reset_from to=$&t_release
  meas tran midn_reset avg v(xiq.xpga_{$channel}.midn) from=$&reset_from to=$&t_release
  meas tran outp_reset avg v(outp_{$channel}) from=$&reset_from to=$&t_release
  meas tran outn_reset avg v(outn_{$channel}) from=$&reset_from to=$&t_release

  * Settled is the last time after t_ready at which an output stood more than the tolerance
  * from its value in the reset window. It must fall before that window opens.
  let dev_midp = abs(v(xiq.xpga_{$channel}.midp) - midp_reset)
  let dev_midn = abs(v(xiq.xpga_{$channel}.midn) - midn_reset)
  let dev_outp = abs(v(outp_{$channel}) - outp_reset)
  let dev_outn = abs(v(outn_{$channel}) - outn_reset)
  let outside = (dev_midp gt tolerance) | (dev_midn gt tolerance) | (dev_outp gt tolerance) | (dev_outn gt tolerance)
  let counted = outside & (time ge t_ready) & (time lt reset_from)
  let point = vector(length(time))
  let last_outside = vecmax(counted * point)
  let settle = max(time[last_outside] - t_ready, 0)
  let settled = settle lt (reset_from - t_ready)

  * common modes in the reset state
  let cm1 = (midp_reset + midn_reset) / 2
  let cm2 = (outp_reset + outn_reset) / 2
  let dm1_mv = (midp_reset - midn_reset) * 1e3
  let dm2_mv = (outp_reset - outn_reset) * 1e3
  let cm_ok = (abs(cm1 - mid) lt 0.1) & (abs(cm2 - mid) lt 0.1)

  * each stage's gain from the source step with the short released
  let vmid = v(xiq.xpga_{$channel}.midp) - v(xiq.xpga_{$channel}.midn)
  let vout = v(outp_{$channel}) - v(outn_{$channel})
  meas tran mid_before avg vmid from=$&before_from to=$&t_step
  meas tran mid_after avg vmid from=$&after_from to=$&t_end
  meas tran out_before avg vout from=$&before_from to=$&t_step
  meas tran out_after avg vout from=$&after_from to=$&t_end
  * a stage that does not move reads -120 dB rather than stopping the deck
  let move1 = max(abs(mid_after - mid_before), 1e-9)
  let move2 = max(abs(out_after - out_before), 1e-9)
  let gain1_db = db(move1 / step_vdiff)
  let gain2_db = db(move2 / move1)
  let gain1_err_db = gain1_db - nominal1_db
  let gain2_err_db = gain2_db - nominal2_db
  let gains_ok = (abs(gain1_err_db) le 1) & (abs(gain2_err_db) le 1)

  let passed = settled & cm_ok & gains_ok
  let pair_passed = pair_passed & passed
  let settle_us = settle * 1e6
  echo "settle_{$channel}_us = $&settle_us"
  echo "cm1_{$channel}_v = $&cm1"
  echo "dm1_{$channel}_mv = $&dm1_mv"
  echo "cm2_{$channel}_v = $&cm2"
  echo "dm2_{$channel}_mv = $&dm2_mv"
  echo "gain1_{$channel}_db = $&gain1_db"
  echo "gain2_{$channel}_db = $&gain2_db"
  echo "gain1_err_{$channel}_db = $&gain1_err_db"
  echo "gain2_err_{$channel}_db = $&gain2_err_db"
  echo "pass_{$channel} = $&passed"
end

let t_ready_us = t_ready * 1e6
let idd_op_ma = idd_op * 1e3
let idd_reset_ma = idd_tran * 1e3
echo "vdd_half_v = $&mid"
echo "ready_us = $&t_ready_us"
echo "idd_op_ma = $&idd_op_ma"
echo "idd_reset_ma = $&idd_reset_ma"
echo "idd_err_pct = $&idd_err_pct"
echo "startup_iq_pass = $&pair_passed"
.endc
.end
