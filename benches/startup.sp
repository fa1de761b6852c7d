Tramp start-up: both stages from a supply ramp, in the state the controller resets to
.include spice/tramp_pga.spice

* code 14, mid-scale trim with the half step and the input short on, as after reset
.param k1=7 k2=7 trim=32 half=1 short=1

* supply, bench bias and source EMF ramp up together in 3 us
Vdd VDD 0 PWL(0 0 3u {vdd})
Ibias VDD IBIAS PWL(0 0 3u 10u)
Vsp emfp 0 PWL(0 0 3u {vdd/2})
Vsn emfn 0 PWL(0 0 3u {vdd/2})
Rsp emfp INP 500
Rsn emfn INN 500

xpga VDD 0 IBIAS INP INN OUTP OUTN
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP tramp_pga

* next block's input
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

* The control lines stand at their levels from the start. The transient starts from every
* node at 0 V (uic), so the nodesets in this file play no part.
.include benches/static_controls.spice

.options klu
.save v(vdd) v(xpga.midp) v(xpga.midn) v(outp) v(outn)
.control
* An output has settled once it stays within 0.1 V of VDD/2, and the run passes when all
* four have settled 10 us before the end of the 40 us.
let tolerance = 0.1
tran 10n 40u uic

* settled outputs at the end of the run
let last = length(time) - 1
let mid = v(vdd)[last] / 2
let cm1 = (v(xpga.midp)[last] + v(xpga.midn)[last]) / 2
let dm1 = v(xpga.midp)[last] - v(xpga.midn)[last]
let cm2 = (v(outp)[last] + v(outn)[last]) / 2
let dm2 = v(outp)[last] - v(outn)[last]

* largest distance of any output from VDD/2 at each time point
let dev1p = abs(v(xpga.midp) - mid)
let dev1n = abs(v(xpga.midn) - mid)
let dev2p = abs(v(outp) - mid)
let dev2n = abs(v(outn) - mid)
let dev1 = (dev1p gt dev1n) * dev1p + (dev1p le dev1n) * dev1n
let dev2 = (dev2p gt dev2n) * dev2p + (dev2p le dev2n) * dev2n
let deviation = (dev1 gt dev2) * dev1 + (dev1 le dev2) * dev2

* last time point outside the band
let outside = deviation gt tolerance
let point = vector(length(time))
let last_outside = vecmax(outside * point)
let settle = time[last_outside]
let passed = (last_outside lt last) & (settle lt 30e-6)

let dm1_mv = dm1 * 1e3
let dm2_mv = dm2 * 1e3
let settle_us = settle * 1e6
echo "vdd_half_v = $&mid"
echo "cm1_v = $&cm1"
echo "dm1_mv = $&dm1_mv"
echo "cm2_v = $&cm2"
echo "dm2_mv = $&dm2_mv"
echo "settle_us = $&settle_us"
echo "startup_pass = $&passed"
.endc
.end
