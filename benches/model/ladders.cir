* Tramp model block: tap fractions of both ladders and the input short, by operating points
* Each string is driven from its input with the output held at mid-supply, so the summing node
* sits at (1 - f) of the input step. Stage 1 sees the source's 500 ohm as the amplifier does.
* A differential test current into the summing nodes then gives the Thevenin resistance at the
* tap, tap switch included, one side.

.param vcm={vdd/2} step=0.1

Vdd VDD 0 {vdd}

* stage 1: source EMF behind 500 ohm a side
Vemfp emfp 0 {vcm + step/2}
Vemfn emfn 0 {vcm - step/2}
Rsp emfp in1p 500
Rsn emfn in1n 500
Vout1p out1p 0 {vcm}
Vout1n out1n 0 {vcm}
xladder1 VDD 0 in1p in1n out1p out1n sum1p sum1n s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 short tramp_ladder_in

* stage 2: driven by stage 1's output
Vin2p in2p 0 {vcm + step/2}
Vin2n in2n 0 {vcm - step/2}
Vout2p out2p 0 {vcm}
Vout2n out2n 0 {vcm}
xladder2 VDD 0 in2p in2n out2p out2n sum2p sum2n s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 tramp_ladder

* test currents, into SUMP and out of SUMN
Itest1 sum1n sum1p 0
Itest2 sum2n sum2p 0

* selects, one tap of each ladder at a time
Vs1_0 s1_0 0 0
Vs1_1 s1_1 0 0
Vs1_2 s1_2 0 0
Vs1_3 s1_3 0 0
Vs1_4 s1_4 0 0
Vs1_5 s1_5 0 0
Vs1_6 s1_6 0 0
Vs1_7 s1_7 0 0
Vs2_0 s2_0 0 0
Vs2_1 s2_1 0 0
Vs2_2 s2_2 0 0
Vs2_3 s2_3 0 0
Vs2_4 s2_4 0 0
Vs2_5 s2_5 0 0
Vs2_6 s2_6 0 0
Vs2_7 s2_7 0 0
Vshort short 0 0

.control
let tap = 0
let level = 0
let f1 = 0
let f2 = 0
let r1 = 0
let r2 = 0
let pass = 0
let supply = 0
let itest = 1u
let sum1 = 0
let sum2 = 0
let rsum1 = 0
let rsum2 = 0

op
let supply = v(vdd)
while tap lt 8
  let level = supply
  alter vs1_{$&tap} dc = $&level
  alter vs2_{$&tap} dc = $&level
  op
  let f1 = 1 - (v(sum1p) - v(sum1n)) / (v(emfp) - v(emfn))
  let f2 = 1 - (v(sum2p) - v(sum2n)) / (v(in2p) - v(in2n))
  let r1 = (v(emfp) - v(emfn)) / (i(vout1p) - i(vout1n))
  let r2 = (v(in2p) - v(in2n)) / (i(vout2p) - i(vout2n))
  echo "tap1_{$&tap} = $&f1"
  echo "tap2_{$&tap} = $&f2"
  echo "string1_{$&tap} = $&r1"
  echo "string2_{$&tap} = $&r2"
  let sum1 = v(sum1p) - v(sum1n)
  let sum2 = v(sum2p) - v(sum2n)
  alter itest1 dc = $&itest
  alter itest2 dc = $&itest
  op
  let rsum1 = (v(sum1p) - v(sum1n) - sum1) / (2 * itest)
  let rsum2 = (v(sum2p) - v(sum2n) - sum2) / (2 * itest)
  echo "rsum1_{$&tap} = $&rsum1"
  echo "rsum2_{$&tap} = $&rsum2"
  alter itest1 dc = 0
  alter itest2 dc = 0
  alter vs1_{$&tap} dc = 0
  alter vs2_{$&tap} dc = 0
  let tap = tap + 1
end

* calibration: input short on, tap 7 as at code 14
alter vs1_7 dc = $&supply
alter vshort dc = $&supply
op
let pass = (v(in1p) - v(in1n)) / (v(emfp) - v(emfn))
echo "short_pass = $&pass"
.endc
