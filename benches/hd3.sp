Tramp hd3: third harmonic at 2.5 MHz and code 14, output near 0.63 Vppd, calibrated trim held
.include spice/tramp_pga.spice

* amplitude is the EMF in volts peak to peak, differential
.param k1=7 k2=7 trim=32 half=1 short=1 dcoc_en=0 dcoc_fast=0 amplitude=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side
Vsp emfp 0 dc {vdd/2} ac 0.5 sin({vdd/2} {amplitude/4} 2.5meg 0 0 0)
Vsn emfn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {amplitude/4} 2.5meg 0 0 180)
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
* Without these, each of the eight operating points fell back to gmin stepping, about 1 s each.
* With them none does, and the figures stayed the same at tt, ss_cold and ff_hot.
.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(xpga.midp)={vdd/2} v(xpga.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.include benches/static_controls.spice
.include benches/code14_start.spice

* Tight tolerances keep the integration error well below a -60 dBc harmonic.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

* KLU solves the extracted cores' split fingers about 1.6 times faster than the default solver
.options klu

.control
* Only the outputs are read, and every node of the transient would otherwise be kept.
save v(outp) v(outn)

let trim_found = 0
let trim_bit = 0
let trial = 0
let bit = 0
let level = 0
let vdd_level = @vdd[dc]
let gain_if = 0
let emf_vppd = 0

* trim search by operating points, as the controller does it, with alter on the trim sources
* so that the circuit is not parsed again
let trim_bit = 5
while trim_bit >= 0
  let trial = trim_found + 2 ^ trim_bit
  let bit = 0
  while bit lt 6
    let level = (floor(trial / 2^bit) - 2 * floor(trial / 2^(bit + 1))) * vdd_level
    alter vtrim{$&bit} dc = $&level
    let bit = bit + 1
  end
  op
  if v(outp) > v(outn)
    let trim_found = trial
  end
  let trim_bit = trim_bit - 1
end
alterparam trim = $&trim_found
echo "trim_code = $&trim_found"

* EMF sized from the measured gain for 0.63 Vppd at the output
* The calibrated state is set with alter for the AC run and with alterparam for the reset before
* the transient, which is still needed for the amplitude. One reset fewer gave the same figures.
alterparam half = 0
alterparam short = 0
let bit = 0
while bit lt 6
  let level = (floor(trim_found / 2^bit) - 2 * floor(trim_found / 2^(bit + 1))) * vdd_level
  alter vtrim{$&bit} dc = $&level
  let bit = bit + 1
end
alter vhalf dc = 0
alter vshort dc = 0
ac lin 1 2.5meg 2.5meg
let gain_if = abs(v(outp) - v(outn))
let emf_vppd = 0.63 / gain_if
echo "emf_vppd = $&emf_vppd"
alterparam amplitude = $&emf_vppd
reset

* 10 periods: the first two settle, the last eight are analysed by the post script
* Two settling periods gave the same figures as four at tt, ss_cold and ff_hot.
tran 1n 4.0u 0 1n
linearize v(outp) v(outn)
wrdata hd3_output.dat v(outp) - v(outn)
.endc
.end
