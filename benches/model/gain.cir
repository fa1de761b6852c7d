* Tramp model check: the whole amplifier's gain at 2.5 MHz and its -3 dB bandwidth on transistors at every code
* The bandwidth is read as the ac bench reads it, 3 dB below the gain at 100 kHz.

.param k1=0 k2=0 trim=32 half=0 short=0 dcoc_en=0 dcoc_fast=0

Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* source EMF behind 500 ohm a side
Vsp emfp 0 dc {vdd/2} ac 0.5
Vsn emfn 0 dc {vdd/2} ac 0.5 180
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

.nodeset v(xpga.xp1)={vdd-0.6} v(xpga.xn1)={vdd-0.6} v(xpga.xp2)={vdd-0.6} v(xpga.xn2)={vdd-0.6}
.nodeset v(xpga.midp)={vdd/2} v(xpga.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* codes are set with alter on the control sources, with no new parse
.options klu

.control
* Each AC plot would otherwise hold every node, and the loop below slows down with every plot
* kept, so only the outputs are saved, which took the gain run from 8.4 s to 3.7 s at tt when it
* was measured. With the servos placed the gain run takes 15 s of CPU at tt, and 30 s with the
* bandwidth sweep.
save v(outp) v(outn)

let code = 0
let decoded = 0
let stage1 = 0
let stage2 = 0
let gain = 0
let low = 0
let corner3db = 0
let f_3db = -1
let bw = 0
let j = 0
let level = 0
let last1 = 0
let last2 = 0
let vdd_level = @vdd[dc]
while code lt 16
  let decoded = code
  if decoded gt 14
    let decoded = 14
  end
  let stage1 = decoded
  if stage1 gt 7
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
  ac lin 1 2.5meg 2.5meg
  let gain = db(v(outp) - v(outn))
  echo "circuit_gain_c{$&code}_db = $&gain"
  ac dec 20 100k 100meg
  let gdb = db(v(outp) - v(outn))
  meas ac low find gdb at=100k
  let corner3db = low - 3
  let f_3db = -1
  meas ac f_3db when gdb=$&corner3db fall=1
  let bw = f_3db / 1e6
  echo "circuit_bw_c{$&code}_mhz = $&bw"
  let code = code + 1
end
.endc
