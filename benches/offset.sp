Tramp offset: untrimmed offset and trim range, read on stage 1's output at code 14
.include spice/tramp_pga.spice

.param k1=7 k2=7 trim=32 half=1 short=1 dcoc_en=0 dcoc_fast=0 vdiff=0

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
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP DCOC_EN DCOC_FAST tramp_pga

Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

* starting point
* From the all-zero start Newton does not find the bias of the two OTAs, and every operating
* point would fall back to gmin stepping at about 1 s each. A nodeset only sets where Newton
* starts: ngspice releases it before the final iterations.
.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(xpga.midp)={vdd/2} v(xpga.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
* States that saturate stage 2 (TRIM 0 or 63 with HALF low) can still need gmin stepping
* with mismatch at the slow and fast corners.

.include benches/static_controls.spice
.include benches/code14_start.spice


* KLU gave the same figures as the default solver, to the printed digits, in less time
.options klu
.control
* Each op's plot would otherwise hold all 5500 nodes. Saving only the nodes read here took tt
* sample 1 from 3.3 s to 2.6 s, with every figure the same.
save v(vdd) v(emfn) v(xpga.midp) v(xpga.midn)

* Every state is one operating point, set with alter on the control and source levels so that
* the circuit is never reloaded. The states read the untrimmed offset, the trim's ends, stage 1's
* gain and a planted 3 mV input on stage 1's output, where stage 2 at code 14 would clip. The
* trim's step and sign come from the model bench's block simulation of the trim.
compose state_short values 1 1 1 1 0 0 0
compose state_half values 1 0 0 0 1 1 1
compose state_trim values 32 31 0 63 32 32 32
let state_vdiff = vector(7) * 0
let state_vdiff[4] = 0.5e-3
let state_vdiff[5] = -0.5e-3
let state_vdiff[6] = 3e-3
let reading = vector(7) * 0
let step = 0
let short = 1
let half = 1
let trim = 32
let vdiff = 0
let bit = 0
let level = 0
let vdd_level = 0
let vmid = 0
let last_trim = 32
let last_half = 1
let last_short = 1
let last_vdiff = 0
let largest = 0
let cal_zero = 0
let gain1 = 0
let cal_range = 0
let raw_per_range = 0
let cal_range_mv = 0
let readback = 0
let readback_err = 0
let raw_cal_mv = 0

* state 0 is the deck's own
op
let vdd_level = v(vdd)
let vmid = v(emfn)
let reading[0] = v(xpga.midp) - v(xpga.midn)

let step = 1
while step lt 7
  let short = state_short[step]
  let half = state_half[step]
  let trim = state_trim[step]
  let vdiff = state_vdiff[step]

  * apply what changed, since every alter makes ngspice set the circuit up again
  if trim ne last_trim
    let bit = 0
    while bit lt 6
      let level = (floor(trim / 2^bit) - 2 * floor(trim / 2^(bit + 1))) * vdd_level
      alter vtrim{$&bit} dc = $&level
      let bit = bit + 1
    end
  end
  if half ne last_half
    let level = half * vdd_level
    alter vhalf dc = $&level
  end
  if short ne last_short
    let level = short * vdd_level
    alter vshort dc = $&level
  end
  if vdiff ne last_vdiff
    let level = vmid + vdiff / 2
    alter vsp dc = $&level
    let level = vmid - vdiff / 2
    alter vsn dc = $&level
  end
  let last_trim = trim
  let last_half = half
  let last_short = short
  let last_vdiff = vdiff

  op
  let reading[step] = v(xpga.midp) - v(xpga.midn)
  let step = step + 1
end

* figures
* Stage 1 inverts, so dividing by its measured gain refers each reading to the input.
let largest = max(abs(reading[0]), abs(reading[1]))
let largest = max(largest, max(abs(reading[2]), abs(reading[3])))
let largest = max(largest, abs(reading[6]))
let cal_zero = (reading[0] + reading[1]) / 2
let gain1 = (reading[4] - reading[5]) / 1e-3
let cal_range = (reading[2] - reading[3]) / 2 / gain1
let raw_per_range = cal_zero / gain1 / cal_range
let cal_range_mv = cal_range * 1e3
let readback = (reading[6] - (reading[4] + reading[5]) / 2) / gain1 * 1e3
let readback_err = (readback - 3) / 3 * 100
let raw_cal_mv = cal_zero / gain1 * 1e3
echo "gain1 = $&gain1"
echo "raw_cal_mv = $&raw_cal_mv"
echo "cal_range_mv = $&cal_range_mv"
echo "planted_mv = 3"
echo "readback_mv = $&readback"
echo "readback_err_pct = $&readback_err"
echo "largest_mid_v = $&largest"
if largest gt 1
  echo "error: stage 1 read above 1 V differential, so the offset figures are not given"
else
  if cal_range gt 0
    echo "raw_per_range = $&raw_per_range"
  else
    echo "error: the trim range has the wrong sign at stage 1, so raw_per_range is not given"
  end
end
.endc
.end
