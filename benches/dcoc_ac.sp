Tramp dcoc_ac: low corner, in-band gain and servo loop margins with the offset loop on
.include spice/tramp_stage.spice

.param k1=0 k2=0 trim=32 half=0 short=0 dcoc_en=1 dcoc_fast=0

* supply and bench bias
Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side
Vsp emfp 0 dc {vdd/2} ac 0.5
Vsn emfn 0 dc {vdd/2} ac 0.5 180
Rsp emfp INP 500
Rsn emfn INN 500

* The channel is placed leaf by leaf, exactly as tramp_pga places it, so that each servo's sense
* line can carry a loop probe. The probe is a voltage source in series with the servo's input
* string, whose 9 kohm or more dwarfs the stage's closed-loop output impedance, so one voltage
* injection reads the loop gain. With the probes at zero this is tramp_pga.
.subckt dcoc_channel VDD VSS IBIAS INP INN OUTP OUTN MIDP MIDN SENSE1P SENSE1N SENSE2P SENSE2N
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP DCOC_EN DCOC_FAST
xbias VDD VSS IBIAS IB1 IB2 IBT tramp_bias
xstage1 VDD VSS IB1 INP INN MIDP MIDN XP1 XN1
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SHORT
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6 tramp_stage1
xtrim VDD VSS IBT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF XN1 XP1 tramp_trim
xstage2 VDD VSS IB2 MIDP MIDN OUTP OUTN XP2 XN2
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6 tramp_stage2
xcomp VDD VSS CLK CMP_EN OUTP OUTN COMP tramp_comp
xdcoc1 VDD VSS IB1 SENSE1P SENSE1N XP1 XN1 DCOC_EN DCOC_FAST SHORT
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6 tramp_dcoc
xdcoc2 VDD VSS IB2 SENSE2P SENSE2N XP2 XN2 DCOC_EN DCOC_FAST SHORT
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6 tramp_dcoc
.ends dcoc_channel

xpga VDD 0 IBIAS INP INN OUTP OUTN MIDP MIDN SENSE1P SENSE1N SENSE2P SENSE2N
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7
+ SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7
+ CC1_0 CC1_1 CC1_2 CC1_3 CC1_4 CC1_5 CC1_6
+ CC2_0 CC2_1 CC2_2 CC2_3 CC2_4 CC2_5 CC2_6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF SHORT CLK CMP_EN COMP DCOC_EN DCOC_FAST dcoc_channel

* next block's input
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

* loop probes, zero but in the loop-gain runs
vtest test 0 dc 0 ac 1
eprobe1p SENSE1P MIDP test 0 0
eprobe1n SENSE1N MIDN test 0 0
eprobe2p SENSE2P OUTP test 0 0
eprobe2n SENSE2N OUTN test 0 0

* starting point, as in the ac bench
.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(midp)={vdd/2} v(midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
* With the loop on Newton does not find the integrators' state from the default start at ff_hot,
* and the operating points fall back to gmin stepping. Each servo's virtual grounds and outputs
* start at mid-supply.
.nodeset v(xpga.xdcoc1.vgp)={vdd/2} v(xpga.xdcoc1.vgn)={vdd/2} v(xpga.xdcoc2.vgp)={vdd/2} v(xpga.xdcoc2.vgn)={vdd/2}
.nodeset v(xpga.xdcoc1.intp)={vdd/2} v(xpga.xdcoc1.intn)={vdd/2} v(xpga.xdcoc2.intp)={vdd/2} v(xpga.xdcoc2.intn)={vdd/2}

.include benches/static_controls.spice

.options klu
.control
save v(outp) v(outn) v(midp) v(midn) v(sense1p) v(sense1n) v(sense2p) v(sense2n)

* loop variables live in the constant plot
let code = 0
let stage1 = 0
let stage2 = 0
let last1 = 0
let last2 = 0
let j = 0
let level = 0
let vdd_level = @vdd[dc]
let corner_max = 0
let gain_shift_max = 0
let pm_min = 1000
let pm_fast_min = 1000
let failed = 0
let fast = 0
let st = 0
let g_if = 0
let g_off = 0
let f_low = -1
let f_unity = -1
let ph_unity = -1000
let pm = 0
let shift = 0

while code < 15
  let stage1 = min(code, 7)
  let stage2 = code - stage1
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

  * loop off: servos held at zero and unbiased
  alter vdcoc_en dc = 0
  alter vdcoc_fast dc = 0
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  ac lin 1 2.5meg 2.5meg
  let g_off = db(v(outp) - v(outn))

  * loop on: low corner and in-band gain from the source
  alter vdcoc_en dc = $&vdd_level
  ac dec 20 1k 10meg
  let gdb = db(v(outp) - v(outn))
  meas ac g_if find gdb at=2.5meg
  let level = g_if - 3
  let f_low = -1
  meas ac f_low when gdb=$&level rise=1
  let shift = g_if - g_off
  echo "gain_shift_c{$&code}_db = $&shift"
  let gain_shift_max = max(gain_shift_max, abs(shift))
  if f_low < 0
    echo "low corner not found at code $&code"
    let failed = 1
  else
    let f_low = f_low / 1e3
    echo "low_corner_c{$&code}_khz = $&f_low"
    let corner_max = max(corner_max, f_low)
  end
  alter vsp acmag = 0
  alter vsn acmag = 0

  * Each servo's loop gain, probe in its sense line, normal and fast. A servo's loop follows its
  * own stage's code, so servo 1 is read at codes 0 to 7 and servo 2 at codes 7 to 14.
  let fast = 0
  while fast < 2
    let level = fast * vdd_level
    alter vdcoc_fast dc = $&level
    let st = 1
    while st < 3
      if (st eq 1 & code < 8) | (st eq 2 & code > 6)
        alter eprobe{$&st}p gain = 0.5
        alter eprobe{$&st}n gain = -0.5
        ac dec 10 1k 10meg
        if st eq 1
          let loop = -(v(midp) - v(midn)) / (v(sense1p) - v(sense1n))
        else
          let loop = -(v(outp) - v(outn)) / (v(sense2p) - v(sense2n))
        end
        let loop_db = db(loop)
        let loop_ph = 180 / pi * cph(loop)
        let f_unity = -1
        let ph_unity = -1000
        meas ac f_unity when loop_db = 0 fall = 1
        meas ac ph_unity find loop_ph at = f_unity
        if f_unity < 0 | ph_unity < -900
          echo "servo loop crossover not found, servo $&st code $&code fast $&fast"
          let failed = 1
        else
          let pm = 180 + ph_unity
          let f_unity = f_unity / 1e3
          if fast eq 0
            echo "servo{$&st}_c{$&code}_khz = $&f_unity"
            echo "servo{$&st}_pm_c{$&code}_deg = $&pm"
            let pm_min = min(pm_min, pm)
          else
            echo "servo{$&st}_fast_c{$&code}_khz = $&f_unity"
            echo "servo{$&st}_fast_pm_c{$&code}_deg = $&pm"
            let pm_fast_min = min(pm_fast_min, pm)
          end
        end
        alter eprobe{$&st}p gain = 0
        alter eprobe{$&st}n gain = 0
      end
      let st = st + 1
    end
    let fast = fast + 1
  end
  let code = code + 1
end

if failed > 0
  echo "error: a low corner or a servo crossover was not found, so the worst figures are not given"
else
  echo "low_corner_max_khz = $&corner_max"
  echo "gain_shift_max_db = $&gain_shift_max"
  echo "servo_pm_min_deg = $&pm_min"
  echo "servo_fast_pm_min_deg = $&pm_fast_min"
end
.endc
.end
