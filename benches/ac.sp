Tramp ac: gain from the source EMF at every code, steps and bandwidth
.include spice/tramp_pga.spice

.param k1=0 k2=0 trim=32 half=0 short=0 dcoc_en=0 dcoc_fast=0 vcm_shift=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side, its common mode moved by vcm_shift over the stated input range
Vsp emfp 0 dc {vdd/2 + vcm_shift} ac 0.5
Vsn emfn 0 dc {vdd/2 + vcm_shift} ac 0.5 180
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

* OTA 1's tail, read on copies of its devices outside the amplifier. After the first operating
* point each copy's terminals are set to the voltages of the device it copies, and a second one
* reads their currents. The tail current is taken from the input pair, whose terminals are all
* nets of their own, and the tail's copy gives its saturation voltage on the bias line IB1.
xtail_copy tail_copy_drain tail_copy_gate 0 0 sky130_fd_pr__nfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
xinp_copy inp_copy_drain inp_copy_gate tail_copy_drain 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=47.2 ps=57.0
xinn_copy inn_copy_drain inn_copy_gate tail_copy_drain 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=47.2 ps=57.0
Vtail_drain tail_copy_drain 0 0
Vtail_gate tail_copy_gate 0 0
Vinp_drain inp_copy_drain 0 0
Vinp_gate inp_copy_gate 0 0
Vinn_drain inn_copy_drain 0 0
Vinn_gate inn_copy_gate 0 0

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
* Only the outputs and stage 1's output are read, and every plot would otherwise hold all
* nodes. Same figures at tt and ff_cold in less time.
save v(outp) v(outn) v(xpga.midp) v(xpga.midn) v(xpga.ib1) v(xpga.xstage1.xcore.xota_tail)
save v(xpga.xp1) v(xpga.xn1) v(xpga.xstage1.sump) v(xpga.xstage1.sumn)
save @m.xtail_copy.msky130_fd_pr__nfet_01v8[id] @m.xtail_copy.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xinp_copy.msky130_fd_pr__nfet_01v8_lvt[id] @m.xinn_copy.msky130_fd_pr__nfet_01v8_lvt[id]

* Vectors made after an analysis belong to its plot and vanish with the next one,
* so every loop variable is made here, in the constant plot, before any analysis.
* Codes are set with alter on the control sources, which needs no reset and no new parse.
let gain = vector(16) * 0
let bandwidth = vector(16) * 0
let code = 0
let decoded = 0
let stage1 = 0
let stage2 = 0
let corner3db = 0
let bw_now = 0
let f_3db = -1
let failed = 0
let step = 0
let step_min = 100
let step_max = -100
let k = 0
let bw_min = 0
let tap = 0
let g1 = 0
let e1 = 0
let g2 = 0
let e2 = 0
let j = 0
let level = 0
let last1 = 0
let last2 = 0
let vdd_level = @vdd[dc]
let tail_drain = 0
let tail_gate = 0
let mid_level = vdd_level / 2

* codes 0 to 15 through the gain law, code 15 decoded as 14
let code = 0
while code < 16
  let decoded = code
  if decoded > 14
    let decoded = 14
  end
  let stage1 = decoded
  if stage1 > 7
    let stage1 = 7
  end
  let stage2 = decoded - stage1
  let j = 0
  while j < 8
    if (j eq stage1) ne (j eq last1)
      let level = (j eq stage1) * vdd_level
      alter vsel1_{$&j} dc = $&level
    end
    if (j eq stage2) ne (j eq last2)
      let level = (j eq stage2) * vdd_level
      alter vsel2_{$&j} dc = $&level
    end
    if j < 7
      if (j lt 7 - stage1) ne (j lt 7 - last1)
        let level = (j lt 7 - stage1) * vdd_level
        alter vcc1_{$&j} dc = $&level
      end
      if (j lt 7 - stage2) ne (j lt 7 - last2)
        let level = (j lt 7 - stage2) * vdd_level
        alter vcc2_{$&j} dc = $&level
      end
    end
    let j = j + 1
  end
  let last1 = stage1
  let last2 = stage2

  * Output common modes and OTA 1's tail at codes 0 and 14. At code 14 stage 1's summing node
  * follows the source most closely, so the tail has least room there. The tail node is named
  * as in the extracted core, which is what this configuration simulates.
  if (code eq 0) | (code eq 14)
    op
    let cm1 = ((v(xpga.midp) + v(xpga.midn)) / 2 - mid_level) * 1e3
    let cm2 = ((v(outp) + v(outn)) / 2 - mid_level) * 1e3
    let tail_drain = v(xpga.xstage1.xcore.xota_tail)
    let tail_gate = v(xpga.ib1)
    let level = v(xpga.xp1)
    alter vinp_drain dc = $&level
    let level = v(xpga.xstage1.sumn)
    alter vinp_gate dc = $&level
    let level = v(xpga.xn1)
    alter vinn_drain dc = $&level
    let level = v(xpga.xstage1.sump)
    alter vinn_gate dc = $&level
    echo "cm1_c{$&code}_from_mid_mv = $&cm1"
    echo "cm2_c{$&code}_from_mid_mv = $&cm2"
    alter vtail_drain dc = $&tail_drain
    alter vtail_gate dc = $&tail_gate
    op
    let tail_ua = (@m.xinp_copy.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xinn_copy.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
    let bias_line_ua = @m.xtail_copy.msky130_fd_pr__nfet_01v8[id] * 1e6
    let tail_share = tail_ua / 220
    let tail_vdsat = @m.xtail_copy.msky130_fd_pr__nfet_01v8[vdsat]
    echo "tail1_c{$&code}_vds_v = $&tail_drain"
    echo "tail1_c{$&code}_ua = $&tail_ua"
    echo "tail1_c{$&code}_share = $&tail_share"

    echo "tail1_c{$&code}_on_ib1_ua = $&bias_line_ua"

    * The copy's saturation voltage holds only for a tail that carries what a tail on IB1 would.
    if abs(bias_line_ua - tail_ua) lt 0.02 * tail_ua
      echo "tail1_c{$&code}_vdsat_v = $&tail_vdsat"
    end
  end
  ac dec 40 10k 200meg
  let gdb = db(v(outp) - v(outn))
  meas ac g_if find gdb at=2.5meg
  meas ac g_low find gdb at=100k
  let corner3db = g_low - 3
  meas ac f_3db when gdb=$&corner3db fall=1
  if f_3db < 0
    let failed = 1
  end
  let gain[code] = g_if
  let bandwidth[code] = f_3db / 1e6
  let f_3db = -1
  echo "gain_c{$&code}_db = $&g_if"
  let bw_now = bandwidth[code]
  echo "bw_c{$&code}_mhz = $&bw_now"

  * each stage's own gain at 100 kHz: stage 1 at codes 0 to 7 (stage 2 at 0 dB), stage 2 at
  * codes 7 to 14 (stage 1 at 21 dB)
  let gmid = db(v(xpga.midp) - v(xpga.midn))
  meas ac g_mid find gmid at=100k
  if code < 8
    let tap = code
    let g1 = g_mid
    let e1 = g1 - 3 * tap
    echo "tap1_k{$&tap}_db = $&g1"
    echo "tap1_k{$&tap}_err_db = $&e1"
  end
  if code > 6 & code < 15
    let tap = code - 7
    let g2 = g_low - g_mid
    let e2 = g2 - 3 * tap
    echo "tap2_k{$&tap}_db = $&g2"
    echo "tap2_k{$&tap}_err_db = $&e2"
  end
  let code = code + 1
end

* adjacent steps over codes 0 to 14
while k < 14
  let step = gain[k + 1] - gain[k]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  echo "step_c{$&k}_db = $&step"
  let k = k + 1
end
let bw_min = vecmin(bandwidth)
echo "step_min_db = $&step_min"
echo "step_max_db = $&step_max"
if failed > 0
  echo "error: a -3 dB point was not found below 200 MHz, so bw_min_mhz is not given"
else
  echo "bw_min_mhz = $&bw_min"
end

.endc
.end
