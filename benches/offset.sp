Tramp offset: untrimmed offset, trim range, LSB and sign, read on stage 1's output at code 14
.include spice/tramp_pga.spice

.param k1=7 k2=7 trim=32 half=1 short=1 vdiff=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side, with a planted differential DC term
Vsp emfp 0 {vdd/2 + vdiff/2}
Vsn emfn 0 {vdd/2 - vdiff/2}
Rsp emfp INP 500
Rsn emfn INN 500

xpga VDD 0 IBIAS INP INN OUTP OUTN
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP tramp_pga

Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

.include benches/static_controls.spice

.control
* Made before the first analysis so that they outlive every plot.
let reading = 0
let largest = 0
let mid_a = 0
let mid_b = 0
let cal_zero = 0
let cal_low = 0
let cal_high = 0
let run_zero = 0
let run_low = 0
let run_high = 0
let run_plus = 0
let run_minus = 0
let run_planted = 0
let out_low = 0
let out_high = 0
let gain1 = 0
let readback = 0
let readback_err = 0
let trim_sign = 0
let cal_range = 0
let raw_per_range = 0
let raw_mv = 0
let range_mv = 0
let lsb_mv = 0
let raw_cal_mv = 0

* Each state is one operating point. Stage 1's output stays within about 0.2 V
* where stage 2 at code 14 would clip, so every figure is read there.

* calibration state, input short on: midway between the two half-step states
alterparam short = 1
alterparam vdiff = 0
alterparam trim = 32
alterparam half = 1
reset
op
let mid_a = v(xpga.midp) - v(xpga.midn)
let largest = abs(mid_a)
alterparam trim = 31
alterparam half = 0
reset
op
let mid_b = v(xpga.midp) - v(xpga.midn)
let largest = max(largest, abs(mid_b))
let cal_zero = (mid_a + mid_b) / 2

* calibration state, trim at both ends
alterparam trim = 0
reset
op
let cal_low = v(xpga.midp) - v(xpga.midn)
let largest = max(largest, abs(cal_low))
alterparam trim = 63
reset
op
let cal_high = v(xpga.midp) - v(xpga.midn)
let largest = max(largest, abs(cal_high))

* normal state, short off: stage 1 gain from the EMF with +-0.5 mV
alterparam short = 0
alterparam trim = 32
alterparam half = 1
alterparam vdiff = 0.5m
reset
op
let run_plus = v(xpga.midp) - v(xpga.midn)
alterparam vdiff = -0.5m
reset
op
let run_minus = v(xpga.midp) - v(xpga.midn)
let gain1 = (run_plus - run_minus) / 1m

* normal state: untrimmed offset and trim ends
alterparam vdiff = 0
reset
op
let mid_a = v(xpga.midp) - v(xpga.midn)
alterparam trim = 31
alterparam half = 0
reset
op
let mid_b = v(xpga.midp) - v(xpga.midn)
let run_zero = (mid_a + mid_b) / 2
let largest = max(largest, max(abs(mid_a), abs(mid_b)))
alterparam trim = 0
reset
op
let run_low = v(xpga.midp) - v(xpga.midn)
alterparam trim = 63
reset
op
let run_high = v(xpga.midp) - v(xpga.midn)
let largest = max(largest, max(abs(run_low), abs(run_high)))

* planted 3 mV input offset read back through stage 1
alterparam trim = 32
alterparam half = 1
alterparam vdiff = 3m
reset
op
let run_planted = v(xpga.midp) - v(xpga.midn)
let largest = max(largest, abs(run_planted))
let readback = (run_planted - (run_plus + run_minus) / 2) / gain1 * 1e3
let readback_err = (readback - 3) / 3 * 100

* trim sign at the amplifier's output, stage 2 at 0 dB so that it cannot clip
alterparam k2 = 0
alterparam trim = 0
reset
op
let out_low = v(outp) - v(outn)
alterparam trim = 63
reset
op
let out_high = v(outp) - v(outn)
let trim_sign = (out_high - out_low) / abs(out_high - out_low)

* figures
* Stage 1 inverts, so dividing by its measured gain refers each reading to the input.
let cal_range = (cal_low - cal_high) / 2 / gain1
let raw_per_range = cal_zero / gain1 / cal_range
let raw_mv = run_zero / gain1 * 1e3
let range_mv = (run_low - run_high) / 2 / gain1 * 1e3
let lsb_mv = range_mv / 31.5
let raw_cal_mv = cal_zero / gain1 * 1e3
echo "gain1 = $&gain1"
echo "raw_mv = $&raw_mv"
echo "raw_cal_mv = $&raw_cal_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "trim_sign = $&trim_sign"
echo "planted_mv = 3"
echo "readback_mv = $&readback"
echo "readback_err_pct = $&readback_err"
echo "largest_mid_v = $&largest"
if largest > 1
  echo "error: stage 1 read above 1 V differential, so the offset figures are not given"
else
  if cal_range > 0
    echo "raw_per_range = $&raw_per_range"
  else
    echo "error: the trim range has the wrong sign at stage 1, so raw_per_range is not given"
  end
end
.endc
.end
