Tramp switch on-resistance: tap switches of both ladders and the input short over the input common mode

* The drop across a 1 kohm switch is only 0.2 mV at the test current, so the solver
* tolerances are tightened well below it.
.options reltol=1e-7 vntol=1e-10 abstol=1e-16

* supply, logic level and common mode
* The control block sweeps vsweep over the stated input range, VDD/2 plus or minus 0.1 V.
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vmid mid 0 {vdd/2}
vsweep cm mid 0

* tap select, one tap of both ladders at a time
esel0 sel0 0 high 0 0
esel1 sel1 0 high 0 0
esel2 sel2 0 high 0 0
esel3 sel3 0 high 0 0
esel4 sel4 0 high 0 0
esel5 sel5 0 high 0 0
esel6 sel6 0 high 0 0
esel7 sel7 0 high 0 0

* both ladders with every string end on the common mode
* The test current returns through the tap's Thevenin resistance, so the tap itself
* moves by at most 3 mV and the drop is read between the summing node and the tap.
xladder1 vdd 0 cm cm cm cm sum1p sum1n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 0 tramp_ladder_in
xladder2 vdd 0 cm cm cm cm sum2p sum2n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tramp_ladder
itest1p 0 feed1p 200n
itest1n 0 feed1n 200n
itest2p 0 feed2p 200n
itest2n 0 feed2n 200n
vfeed1p feed1p sum1p 0
vfeed1n feed1n sum1n 0
vfeed2p feed2p sum2p 0
vfeed2n feed2n sum2n 0

* input short, with tap 7 selected as during calibration
* Part of the test current leaves through the N string, and the meter takes it off.
xshort vdd 0 cm short_n cm short_out short_sump short_sumn 0 0 0 0 0 0 0 high high tramp_ladder_in
ishorttest 0 feed_short 10u
vfeedshort feed_short short_n 0
vmeter short_out cm 0


* KLU gave the same figures as the default solver, to the printed digits, in less time
.options klu
.control
* results live in the constant plot, since each analysis makes a new plot
let ron1p = vector(8) * 0
let ron1n = vector(8) * 0
let ron2p = vector(8) * 0
let ron2n = vector(8) * 0
let ron_tap_max = 0
let ron_tap_min = 1e12
let ron1_max = 0
let ron2_max = 0
let ron_short_max = 0
let ron_short_min = 0
let short_pass = 0
let cm_low = 0
let cm_high = 0
let worst = 0
let best = 0
let points = 0
let failed = 0

* every tap in turn
let k = 0
while k < 8
  let j = 0
  while j < 8
    let on = (j = k)
    alter esel{$&j} gain = $&on
    let j = j + 1
  end
  dc vsweep -0.1 0.1 2.5m
  let r1p = (v(sum1p) - v(xladder1.tapp{$&k})) / i(vfeed1p)
  let r1n = (v(sum1n) - v(xladder1.tapn{$&k})) / i(vfeed1n)
  let r2p = (v(sum2p) - v(xladder2.tapp{$&k})) / i(vfeed2p)
  let r2n = (v(sum2n) - v(xladder2.tapn{$&k})) / i(vfeed2n)
  let ron1p[k] = vecmax(r1p)
  let ron1n[k] = vecmax(r1n)
  let ron2p[k] = vecmax(r2p)
  let ron2n[k] = vecmax(r2n)
  let best = min(min(vecmin(r1p), vecmin(r1n)), min(vecmin(r2p), vecmin(r2n)))
  if best <= 0
    let failed = 1
  end
  if best < ron_tap_min
    let ron_tap_min = best
  end
  let worst = max(ron1p[k], ron1n[k])
  if worst > ron1_max
    let ron1_max = worst
  end
  let worst = max(ron2p[k], ron2n[k])
  if worst > ron2_max
    let ron2_max = worst
  end
  let worst = ron1p[k]
  echo "ron1_p{$&k}_max_ohm = $&worst"
  let worst = ron1n[k]
  echo "ron1_n{$&k}_max_ohm = $&worst"
  let worst = ron2p[k]
  echo "ron2_p{$&k}_max_ohm = $&worst"
  let worst = ron2n[k]
  echo "ron2_n{$&k}_max_ohm = $&worst"
  let points = length(v(cm))
  let cm_low = v(cm)[0]
  let cm_high = v(cm)[points - 1]
  destroy all
  let k = k + 1
end
let ron_tap_max = max(ron1_max, ron2_max)

* input short, current through the short only
dc vsweep -0.1 0.1 2.5m
let rshort = (v(short_n) - v(cm)) / (i(vfeedshort) - i(vmeter))
let ron_short_max = vecmax(rshort)
let ron_short_min = vecmin(rshort)
if ron_short_min <= 0
  let failed = 1
end

* source EMF passed by the short with 500 ohm a side
let short_pass = 100 * ron_short_max / (ron_short_max + 1000)

if failed > 0
  echo "error: a switch read zero or negative resistance, so no overall figures are printed"
else
  echo "cm_low_v = $&cm_low"
  echo "cm_high_v = $&cm_high"
  echo "ron1_max_ohm = $&ron1_max"
  echo "ron2_max_ohm = $&ron2_max"
  echo "ron_tap_max_ohm = $&ron_tap_max"
  echo "ron_tap_min_ohm = $&ron_tap_min"
  echo "ron_short_max_ohm = $&ron_short_max"
  echo "ron_short_min_ohm = $&ron_short_min"
  echo "short_pass_pct = $&short_pass"
end
.endc
.end
