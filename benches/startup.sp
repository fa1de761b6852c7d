Tramp start-up: power-up in the reset state, then each stage's gain and the supply current
.include spice/tramp_pga.spice

* code 14, mid-scale trim with the half step and the input short on, as after reset
.param k1=7 k2=7 trim=32 half=1 short=1 dcoc_en=0 dcoc_fast=0

* Timeline (s). The supply and the control lines rise from 0 over t_ramp. The bench bias rises
* as long from bias_start: 0 for a bias that comes up with the supply, 13 us for a reference
* that starts 10 us after the supply is up.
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

* supply, bench bias and source EMF; the dc values serve the operating point of the same state
Vdd VDD 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Ibias VDD IBIAS dc 10u pwl(0 0 {max(bias_start, 1n)} 0 {t_ready} 10u)
Vsp emfp 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsn emfn 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
Rsp emfp INP 500
Rsn emfn INN 500

xpga VDD 0 IBIAS INP INN OUTP OUTN
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP DCOC_EN DCOC_FAST tramp_pga

* next block's input
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

* Starting point of the operating point only. The transient starts from every node at 0 V (uic).
.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(xpga.midp)={vdd/2} v(xpga.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.include benches/startup_controls.spice
.include benches/code14_start.spice

.options klu
.control
let tolerance = 5m
let idd_op = 0
let loop_run = @vdcoc_en[dc] > 0

* operating point of the reset state with the supply and the bias at their final values
op
let idd_op = -i(vdd)

save v(vdd) v(xpga.midp) v(xpga.midn) v(outp) v(outn) i(vdd) @ibias[current]
save v(xpga.xdcoc1.intp) v(xpga.xdcoc1.intn) v(xpga.xdcoc2.intp) v(xpga.xdcoc2.intn)
tran 10n $&t_end uic

* supply and bias in range, within 1% of their final values
let vdd_final = v(vdd)[length(time) - 1]
let vdd_level = 0.99 * vdd_final
let bias_level = 0.99 * 10u
meas tran t_supply when v(vdd)=$&vdd_level rise=1
meas tran t_bias when @ibias[current]=$&bias_level rise=1
let t_ready = max(t_supply, t_bias)

* reset state settled, the last microsecond before the short is released
let reset_from = t_release - 1u
meas tran midp_reset avg v(xpga.midp) from=$&reset_from to=$&t_release
meas tran midn_reset avg v(xpga.midn) from=$&reset_from to=$&t_release
meas tran outp_reset avg v(outp) from=$&reset_from to=$&t_release
meas tran outn_reset avg v(outn) from=$&reset_from to=$&t_release
meas tran idd_reset avg i(vdd) from=$&reset_from to=$&t_release

* Settled is the last time after t_ready at which an output stood more than the tolerance
* from its value in the reset window. It must fall before that window opens.
let dev_midp = abs(v(xpga.midp) - midp_reset)
let dev_midn = abs(v(xpga.midn) - midn_reset)
let dev_outp = abs(v(outp) - outp_reset)
let dev_outn = abs(v(outn) - outn_reset)
let outside = (dev_midp gt tolerance) | (dev_midn gt tolerance) | (dev_outp gt tolerance) | (dev_outn gt tolerance)
let counted = outside & (time ge t_ready) & (time lt reset_from)
let point = vector(length(time))
let last_outside = vecmax(counted * point)
let settle = max(time[last_outside] - t_ready, 0)
let settled = settle lt (reset_from - t_ready)

* common modes and supply current in the reset state
let mid = vdd_final / 2
let cm1 = (midp_reset + midn_reset) / 2
let cm2 = (outp_reset + outn_reset) / 2
let dm1_mv = (midp_reset - midn_reset) * 1e3
let dm2_mv = (outp_reset - outn_reset) * 1e3
let cm_ok = (abs(cm1 - mid) lt 0.1) & (abs(cm2 - mid) lt 0.1)
let idd_tran = -idd_reset
let idd_err_pct = (idd_tran - idd_op) / idd_op * 100
let idd_ok = abs(idd_err_pct) le 10

* each stage's gain from the source step with the short released
let before_from = t_step - 1u
let after_from = t_end - 1u
let vmid = v(xpga.midp) - v(xpga.midn)
let vout = v(outp) - v(outn)
meas tran mid_before avg vmid from=$&before_from to=$&t_step
meas tran out_before avg vout from=$&before_from to=$&t_step
meas tran mid_after avg vmid from=$&after_from to=$&t_end
meas tran out_after avg vout from=$&after_from to=$&t_end
* a stage that does not move reads -120 dB rather than stopping the deck
let move1 = max(abs(mid_after - mid_before), 1e-9)
let move2 = max(abs(out_after - out_before), 1e-9)

* With the offset loop running the step decays at each servo's corner, 40 kHz or so. That case
* reads the step in two windows, 100 to 150 and 250 to 300 ns after it, and takes each stage's
* move back to the step's edge along its exponential.
if loop_run
  let early_from = t_step + 100n
  let early_to = t_step + 150n
  let late_from = t_step + 250n
  let late_to = t_step + 300n
  meas tran mid_early avg vmid from=$&early_from to=$&early_to
  meas tran mid_late avg vmid from=$&late_from to=$&late_to
  meas tran out_early avg vout from=$&early_from to=$&early_to
  meas tran out_late avg vout from=$&late_from to=$&late_to
  let early1 = max(abs(mid_early - mid_before), 1e-9)
  let late1 = max(abs(mid_late - mid_before), 1e-9)
  let early2 = max(abs(out_early - out_before), 1e-9) / early1
  let late2 = max(abs(out_late - out_before), 1e-9) / late1
  let move1 = early1 * (early1 / late1) ^ (125 / 150)
  let move2 = move1 * early2 * (early2 / late2) ^ (125 / 150)
  let decay1_pct = (1 - late1 / early1) * 100
  echo "dcoc_decay1_pct = $&decay1_pct"
end
let gain1_db = db(move1 / step_vdiff)
let gain2_db = db(move2 / move1)
let gain1_err_db = gain1_db - nominal1_db
let gain2_err_db = gain2_db - nominal2_db
let gains_ok = (abs(gain1_err_db) le 1) & (abs(gain2_err_db) le 1)

* Both servos' integrators must stay at zero from the supply's arrival until the short is
* released. 10 mV at an integrator's output is about 0.5 mV at its core's input.
let held_ok = 1
if loop_run
  let int1 = v(xpga.xdcoc1.intp) - v(xpga.xdcoc1.intn)
  let int2 = v(xpga.xdcoc2.intp) - v(xpga.xdcoc2.intn)
  let inside = (time ge t_ready) & (time lt t_release)
  let held_mv = max(vecmax(abs(int1) * inside), vecmax(abs(int2) * inside)) * 1e3
  let held_ok = held_mv le 10
  echo "dcoc_held_mv = $&held_mv"
end

let passed = settled & cm_ok & idd_ok & gains_ok & held_ok
let t_ready_us = t_ready * 1e6
let settle_us = settle * 1e6
let idd_op_ma = idd_op * 1e3
let idd_reset_ma = idd_tran * 1e3
echo "vdd_half_v = $&mid"
echo "ready_us = $&t_ready_us"
echo "settle_us = $&settle_us"
echo "cm1_v = $&cm1"
echo "dm1_mv = $&dm1_mv"
echo "cm2_v = $&cm2"
echo "dm2_mv = $&dm2_mv"
echo "idd_op_ma = $&idd_op_ma"
echo "idd_reset_ma = $&idd_reset_ma"
echo "idd_err_pct = $&idd_err_pct"
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"
echo "gain1_err_db = $&gain1_err_db"
echo "gain2_err_db = $&gain2_err_db"
echo "startup_pass = $&passed"
.endc
.end
