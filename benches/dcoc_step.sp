Tramp dcoc_step: the offset loop after calibration, a 10 mV step at the source and a 12 dB gain change in fast mode
.include spice/tramp_pga.spice

* Code 14 to code 10 at t_change, one stage's code 12 dB down. The trim is held at mid-scale.
.param k1_start=7 k2_start=7 k1=7 k2=3 trim=32
* The step gets a fast window of its own, five of servo 1's fast time constants at ss_cold,
* where it is slowest. The code change gets the controller's 2 us.
.param t_step=0.3u t_step_fast=6u t_fast=2u t_change=7u step_vdiff=10m

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* Source EMF behind 500 ohm a side, the 10 mV step at t_step. The dc values hold the step for the
* operating points of the settled states.
Vsp emfp 0 dc {vdd/2 + step_vdiff/2} pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_vdiff/2})
Vsn emfn 0 dc {vdd/2 - step_vdiff/2} pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_vdiff/2})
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

* starting point, as in the ac and dcoc_ac benches
.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(xpga.midp)={vdd/2} v(xpga.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xpga.xdcoc1.vgp)={vdd/2} v(xpga.xdcoc1.vgn)={vdd/2} v(xpga.xdcoc2.vgp)={vdd/2} v(xpga.xdcoc2.vgn)={vdd/2}
.nodeset v(xpga.xdcoc1.intp)={vdd/2} v(xpga.xdcoc1.intn)={vdd/2} v(xpga.xdcoc2.intp)={vdd/2} v(xpga.xdcoc2.intn)={vdd/2}

.include benches/dcoc_step_controls.spice

.options klu
.control
save v(outp) v(outn) v(xpga.midp) v(xpga.midn)

* vectors made here, in the constant plot, outlive the analyses
let out_final = 0
let vdd_level = 0
let j = 0

* settled state after the code change, the step held: the final value of the output DC
op
let out_final = (v(outp) - v(outn)) * 1e3
echo "out_final_c10_mv = $&out_final"

* From the settled state at code 14 without the step, the transient applies the step with the
* fast mode, then the code change with the fast mode.
tran 5n 9.1u
let vout = (v(outp) - v(outn)) * 1e3
let before_to = 7u
let before_from = before_to - 0.2u
meas tran out_step avg vout from=$&before_from to=$&before_to
let out_step_abs = abs(out_step)
echo "out_step_c14_mv = $&out_step_abs"
let change_at = 7u + 2u
let change_from = change_at - 50n
meas tran out_change avg vout from=$&change_from to=$&change_at
let change_err = abs(out_change - out_final)
echo "out_change_c10_mv = $&out_change"
echo "change_err_mv = $&change_err"

* settled state at code 0 with the step held
let vdd_level = @vdd[dc]
alter vsel1_0 dc = $&vdd_level
alter vsel1_7 dc = 0
alter vsel2_0 dc = $&vdd_level
alter vsel2_3 dc = 0
let j = 0
while j < 7
  alter vcc1_{$&j} dc = $&vdd_level
  alter vcc2_{$&j} dc = $&vdd_level
  let j = j + 1
end
op
let out_c0 = abs(v(outp) - v(outn)) * 1e3
echo "out_step_c0_mv = $&out_c0"
.endc
.end
