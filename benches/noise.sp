Tramp noise: input-referred noise at 2.5 MHz and code 14 with the calibrated trim held
.include spice/tramp_pga.spice

.param k1=7 k2=7 trim=32 half=1 short=1 dcoc_en=0 dcoc_fast=0 vcm_shift=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind noiseless 500 ohm resistors, because the specification excludes their noise,
* its common mode moved by vcm_shift over the stated input range
Vsp emfp 0 dc {vdd/2 + vcm_shift} ac 0.5
Vsn emfn 0 dc {vdd/2 + vcm_shift} ac 0.5 180
Rsp emfp INP 500 noisy=0
Rsn emfn INN 500 noisy=0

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

.include benches/static_controls.spice
.include benches/code14_start.spice

.control
let trim_found = 0
let trim_bit = 0
let trial = 0
let bit = 0
let level = 0
let vdd_level = @vdd[dc]
let gain_if = 0
let vn_nv = 0
let loop_run = @vdcoc_en[dc] > vdd_level / 2
let vn_loop_nv = 0
let vn_shift_nv = 0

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
echo "trim_code = $&trim_found"

* calibrated state: trim held, short and half step released
let bit = 0
while bit lt 6
  let level = (floor(trim_found / 2^bit) - 2 * floor(trim_found / 2^(bit + 1))) * vdd_level
  alter vtrim{$&bit} dc = $&level
  let bit = bit + 1
end
alter vhalf dc = 0
alter vshort dc = 0
alter vdcoc_en dc = 0
ac lin 1 2.5meg 2.5meg
let gain_if = abs(v(outp) - v(outn))
noise v(outp, outn) vsp lin 1 2.5meg 2.5meg 1
let vn_nv = onoise_spectrum / gain_if * 1e9
echo "vn_nv = $&vn_nv"

* every generator's share at 2.5 MHz, for the breakdown in the post script
let passband_gain = gain_if
set filetype = ascii
write noise.raw

* With dcoc_en set, the same again with the offset loop running
if loop_run
  alter vdcoc_en dc = $&vdd_level
  ac lin 1 2.5meg 2.5meg
  let gain_if = abs(v(outp) - v(outn))
  noise v(outp, outn) vsp lin 1 2.5meg 2.5meg 1
  let vn_loop_nv = onoise_spectrum / gain_if * 1e9
  let vn_shift_nv = abs(vn_loop_nv - vn_nv)
  echo "vn_loop_nv = $&vn_loop_nv"
  echo "vn_loop_shift_nv = $&vn_shift_nv"
end
.endc
.end
