Tramp residual: trim search at code 14 by operating points, then the input-referred residual at every code
.include spice/tramp_pga.spice

.param k1=7 k2=7 trim=32 half=1 short=1 dcoc_en=0 dcoc_fast=0 vdiff=0 vcm_shift=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side, with a differential DC term for the gain at each code and
* its common mode moved by vcm_shift over the stated input range
Vsp emfp 0 {vdd/2 + vcm_shift + vdiff/2}
Vsn emfn 0 {vdd/2 + vcm_shift - vdiff/2}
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

.include benches/static_controls.spice


* KLU gave the same figures as the default solver, to the printed digits, in less time
.options klu
.control
* Each op's plot would otherwise hold all 5500 nodes, and the loops below slow down with every
* plot kept. Saving only the nodes read here took tt sample 1 from 13.4 s to 8.2 s, with every
* figure the same.
save v(vdd) v(emfn) v(outp) v(outn)

* Every state is one operating point, set with alter on the control and source levels so that
* the circuit is never reloaded. The search runs at code 14 with the input shorted and the half
* step on, as the controller does it. Then the short and the half step are released, and each
* code is read at 0 and 1 mV, which refers its output offset to the input.
let held = 32
let weight = 32
let trim = 32
let code = 0
let stage1 = 7
let stage2 = 7
let last_stage1 = 7
let last_stage2 = 7
let bit = 0
let tap = 0
let level = 0
let vdd_level = 0
let vmid = 0
let out_zero = 0
let out_step = 0
let gain_code = 0
let residual = 0
let residual_worst = 0
let loop_run = @vdcoc_en[dc] > 0
let out_loop = 0
let out_loop_worst = 0
let out_off = 0

* the deck's own state is the search's first trial
op
let vdd_level = v(vdd)
let vmid = v(emfn)

* trim search
while weight gt 0.5
  if held ne trim
    let trim = held
    let bit = 0
    while bit lt 6
      let level = (floor(trim / 2^bit) - 2 * floor(trim / 2^(bit + 1))) * vdd_level
      alter vtrim{$&bit} dc = $&level
      let bit = bit + 1
    end
    op
  end
  if v(outp) - v(outn) lt 0
    let held = held - weight
  end
  let weight = weight / 2
  if weight gt 0.5
    let held = held + weight
  end
end

* residual at every code with the found trim held
let bit = 0
while bit lt 6
  let level = (floor(held / 2^bit) - 2 * floor(held / 2^(bit + 1))) * vdd_level
  alter vtrim{$&bit} dc = $&level
  let bit = bit + 1
end
alter vhalf dc = 0
alter vshort dc = 0
alter vdcoc_en dc = 0
while code lt 15
  let stage1 = min(code, 7)
  let stage2 = code - stage1
  let tap = 0
  while tap lt 8
    if (tap eq stage1) ne (tap eq last_stage1)
      let level = (tap eq stage1) * vdd_level
      alter vsel1_{$&tap} dc = $&level
    end
    if (tap eq stage2) ne (tap eq last_stage2)
      let level = (tap eq stage2) * vdd_level
      alter vsel2_{$&tap} dc = $&level
    end
    if tap lt 7
      if (tap lt 7 - stage1) ne (tap lt 7 - last_stage1)
        let level = (tap lt 7 - stage1) * vdd_level
        alter vcc1_{$&tap} dc = $&level
      end
      if (tap lt 7 - stage2) ne (tap lt 7 - last_stage2)
        let level = (tap lt 7 - stage2) * vdd_level
        alter vcc2_{$&tap} dc = $&level
      end
    end
    let tap = tap + 1
  end
  let last_stage1 = stage1
  let last_stage2 = stage2

  alter vsp dc = $&vmid
  op
  let out_zero = v(outp) - v(outn)
  let level = vmid + 1e-3
  alter vsp dc = $&level
  op
  let out_step = v(outp) - v(outn)
  let gain_code = (out_step - out_zero) / 1e-3
  let residual = abs(out_zero / gain_code) * 1e3
  echo "residual_c{$&code}_mv = $&residual"
  let out_off = out_zero * 1e3
  echo "out_dc_c{$&code}_mv = $&out_off"
  let residual_worst = max(residual_worst, residual)

  * With dcoc_en set, the output DC with the offset loop running, the trim still held
  if loop_run
    alter vsp dc = $&vmid
    alter vdcoc_en dc = $&vdd_level
    op
    let out_loop = (v(outp) - v(outn)) * 1e3
    echo "out_dc_loop_c{$&code}_mv = $&out_loop"
    let out_loop_worst = max(out_loop_worst, abs(out_loop))
    alter vdcoc_en dc = 0
  end
  let code = code + 1
end
echo "trim_code = $&held"
echo "residual_worst_mv = $&residual_worst"
if loop_run
  echo "out_dc_loop_max_mv = $&out_loop_worst"
end
.endc
.end
