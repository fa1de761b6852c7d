Tramp drift: trim search at code 14 at 27 C, then the input-referred residual at 27, -40 and 85 C with that trim held
.include spice/tramp_pga.spice

.param k1=7 k2=7 trim=32 half=1 short=1 dcoc_en=0 dcoc_fast=0 vdiff=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side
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

* starting point, as in the residual bench
.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(xpga.midp)={vdd/2} v(xpga.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.include benches/static_controls.spice

* The elements above are those of the residual bench in the same order, so that a seed draws the
* same mismatch in both benches and their trim codes can be compared sample by sample.

.options klu
.control
save v(outp) v(outn) v(ibias)

* Vectors made after an op belong to its plot and are lost at the next one, so every vector is
* made here, before the first op.
let vdd_level = @vdd[dc]
let vmid = @vsn[dc]
let vstep = vmid + 1e-3
let held = 0
let weight = 32
let trial = 0
let bit = 0
let level = 0
* compose would read 27 -40 as one difference, hence the parentheses
compose celsius values 27 (-40) 85
let index = 0
let position = 0
let temperature = 0
let out_zero = 0
let bias_gate = 0
let gain = 0
let residual = 0
let residual_start = 0
let drift = 0
let other = 0
let trim_step = 0

* trim search at code 14, input shorted, half step on
* The search runs at the corner's own temperature and the loop below takes it as 27 C, so the
* bench is run at tt only.
while weight ge 1
  let trial = held + weight
  let bit = 0
  while bit lt 6
    let level = (floor(trial / 2^bit) - 2 * floor(trial / 2^(bit + 1))) * vdd_level
    alter vtrim{$&bit} dc = $&level
    let bit = bit + 1
  end
  op
  if v(outp) - v(outn) ge 0
    let held = trial
  end
  let weight = weight / 2
end
echo "trim_code = $&held"

* hold the trim, release the short and the half step
let bit = 0
while bit lt 6
  let level = (floor(held / 2^bit) - 2 * floor(held / 2^(bit + 1))) * vdd_level
  alter vtrim{$&bit} dc = $&level
  let bit = bit + 1
end
alter vhalf dc = 0
alter vshort dc = 0

* residual at each temperature
* The temperature changes with option temp, so the circuit is never reloaded and the sample keeps
* its mismatch. The bias diode's gate (a VGS at 10 uA) is printed to show that it took effect.
* Unquoted, a label such as 27c would be read as the number 27.
set labels = ( "27c" "m40c" "85c" )
while index lt 3
  let temperature = celsius[$&index]
  option temp = $&temperature

  alter vsp dc = $&vmid
  op
  let out_zero = v(outp) - v(outn)
  let bias_gate = v(ibias) * 1e3
  alter vsp dc = $&vstep
  op
  let gain = (v(outp) - v(outn) - out_zero) / 1e-3
  let residual = out_zero / gain * 1e3

  let position = index + 1
  echo "residual_$labels[$&position]_mv = $&residual"
  echo "gain_$labels[$&position] = $&gain"
  echo "bias_gate_$labels[$&position]_mv = $&bias_gate"
  if index eq 0
    let residual_start = residual
  else
    let drift = (residual - residual_start) / (temperature - 27) * 1e3
    echo "drift_$labels[$&position]_uv_per_c = $&drift"
  end

  * trim step at this temperature, from a code 8 steps away, then the found code again
  let other = held + 8
  if held ge 56
    let other = held - 8
  end
  let bit = 0
  while bit lt 6
    let level = (floor(other / 2^bit) - 2 * floor(other / 2^(bit + 1))) * vdd_level
    alter vtrim{$&bit} dc = $&level
    let bit = bit + 1
  end
  alter vsp dc = $&vmid
  op
  let trim_step = (residual - (v(outp) - v(outn)) / gain * 1e3) / (other - held)
  echo "trim_step_$labels[$&position]_mv = $&trim_step"
  let bit = 0
  while bit lt 6
    let level = (floor(held / 2^bit) - 2 * floor(held / 2^(bit + 1))) * vdd_level
    alter vtrim{$&bit} dc = $&level
    let bit = bit + 1
  end
  let index = index + 1
end
.endc
.end
