* Tramp model block: open-loop response of the core at every bank setting, under each stage's load
* One gigahenry closes the loop at DC only, so the operating point holds while the AC drive
* through one farad sees the open loop. Core 1's load is its own string in parallel with stage 2's
* input, which follows stage 2's tap: every bank setting is run with stage 2 at tap 0 (codes 0 to
* 7), and bank setting 7 again with stage 2 at taps 1 to 7 (codes 8 to 14).

.param vcm={vdd/2}
.csparam rload1_0={rload1_0}
.csparam rload1_1={rload1_1}
.csparam rload1_2={rload1_2}
.csparam rload1_3={rload1_3}
.csparam rload1_4={rload1_4}
.csparam rload1_5={rload1_5}
.csparam rload1_6={rload1_6}
.csparam rload1_7={rload1_7}

Vdd VDD 0 {vdd}
Ib1 VDD ib1 20u
Ib2 VDD ib2 20u
Vcm cm 0 {vcm}

Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

xcore1 VDD 0 ib1 in1p in1n out1p out1n out1p out1n x1p x1n c0 c1 c2 c3 c4 c5 c6 tramp_core
L1p out1p in1n 1G
L1n out1n in1p 1G
C1p acp in1p 1
C1n acn in1n 1
Rload1p out1p cm {rload1_0}
Rload1n out1n cm {rload1_0}
Cload1p out1p 0 1p
Cload1n out1n 0 1p

xcore2 VDD 0 ib2 in2p in2n out2p out2n out2p out2n x2p x2n c0 c1 c2 c3 c4 c5 c6 tramp_core
L2p out2p in2n 1G
L2n out2n in2p 1G
C2p acp in2p 1
C2n acn in2n 1
Rload2p out2p cm {rload2}
Rload2n out2n cm {rload2}
Cload2p out2p 0 1p
Cload2n out2n 0 1p

Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0

.nodeset v(x1p)={vdd-0.6} v(x1n)={vdd-0.6} v(x2p)={vdd-0.6} v(x2n)={vdd-0.6}
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(out2p)={vdd/2} v(out2n)={vdd/2}

.control
* Saving only the nodes read here took this run from 4.1 s to 3.0 s at tt, with the same records.
save v(vdd) v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n)

* bank setting of code k: lines 0 to 6 - k high
let code = 0
let line = 0
let level = 0
let supply = 0
let load = 0
let resistance = 0
compose loads values 0 0 0 0 0 0 0 0
let loads[0] = rload1_0
let loads[1] = rload1_1
let loads[2] = rload1_2
let loads[3] = rload1_3
let loads[4] = rload1_4
let loads[5] = rload1_5
let loads[6] = rload1_6
let loads[7] = rload1_7
op
let supply = v(vdd)
while code lt 8
  let line = 0
  while line lt 7
    let level = (line lt 7 - code) * supply
    alter vc{$&line} dc = $&level
    let line = line + 1
  end
  ac dec 40 100k 1g
  let a1 = (v(out1p) - v(out1n)) / (v(in1p) - v(in1n))
  let a2 = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
  let a1re = real(a1)
  let a1im = imag(a1)
  let a2re = real(a2)
  let a2im = imag(a2)
  wrdata core_ac_{$&code}.txt a1re a1im a2re a2im
  let code = code + 1
end
echo "ac_codes = $&code"

* bank setting 7 is still applied
let load = 1
while load lt 8
  let resistance = loads[load]
  alter rload1p = $&resistance
  alter rload1n = $&resistance
  ac dec 40 100k 1g
  let a1 = (v(out1p) - v(out1n)) / (v(in1p) - v(in1n))
  let a1re = real(a1)
  let a1im = imag(a1)
  wrdata core_ac_load_{$&load}.txt a1re a1im
  let load = load + 1
end
echo "ac_loads = $&load"
.endc
