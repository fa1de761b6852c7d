* Tramp model block: input offsets of both cores and the trim's step, by operating points
* Each core is held in unity feedback by ideal sources (vid = -vod), so its differential output
* equals its input-referred offset. Core 1 carries the trim DAC on its X nodes as in the amplifier.
* A last operating point at TRIM 32 puts a 1 uA test current across each core's X nodes, into XP
* and out of XN, so that the offset it adds gives the current's input-referred weight 1/gm1.

.param vcm={vdd/2}

.options reltol=1e-6 vntol=1e-9

Vdd VDD 0 {vdd}
Ib1 VDD ib1 20u
Ib2 VDD ib2 20u
Ibt ibt 0 10u

* core 1 with the trim, IOP on XN
xcore1 VDD 0 ib1 in1p in1n out1p out1n out1p out1n x1p x1n b0 b0 b0 b0 b0 b0 b0 tramp_core
xtrim VDD 0 ibt t0 t1 t2 t3 t4 t5 half x1n x1p tramp_trim
Bin1p in1p 0 V = vcm + 0.5 * (V(out1n) - V(out1p))
Bin1n in1n 0 V = vcm - 0.5 * (V(out1n) - V(out1p))
Rload1p out1p cm {rload1}
Rload1n out1n cm {rload1}

* core 2 alone
xcore2 VDD 0 ib2 in2p in2n out2p out2n out2p out2n x2p x2n b0 b0 b0 b0 b0 b0 b0 tramp_core
Bin2p in2p 0 V = vcm + 0.5 * (V(out2n) - V(out2p))
Bin2n in2n 0 V = vcm - 0.5 * (V(out2n) - V(out2p))
Rload2p out2p cm {rload2}
Rload2n out2n cm {rload2}

* test currents
Igm1 x1n x1p 0
Igm2 x2n x2p 0

Vcm cm 0 {vcm}
Vb0 b0 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vhalf half 0 0

.nodeset v(x1p)={vdd-0.6} v(x1n)={vdd-0.6} v(x2p)={vdd-0.6} v(x2n)={vdd-0.6}
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(out2p)={vdd/2} v(out2n)={vdd/2}

.control
* only the nodes read here
save v(vdd) v(out1p) v(out1n) v(out2p) v(out2n)

let supply = 0
let bit = 0
let level = 0
let state = 0
let trim_code = 0
let half_on = 0
let vos1 = 0
let vos2 = 0
let itest = 1u
let gm1 = 0
let gm2 = 0
compose state_trim values 32 0 63 32
compose state_half values 0 0 0 1

op
let supply = v(vdd)
while state lt 4
  let trim_code = state_trim[state]
  let half_on = state_half[state]
  let bit = 0
  while bit lt 6
    let level = (floor(trim_code / 2^bit) - 2 * floor(trim_code / 2^(bit + 1))) * supply
    alter vt{$&bit} dc = $&level
    let bit = bit + 1
  end
  let level = half_on * supply
  alter vhalf dc = $&level
  op
  let vos1 = v(out1p) - v(out1n)
  let vos2 = v(out2p) - v(out2n)
  echo "core1_t{$&trim_code}_h{$&half_on} = $&vos1"
  echo "core2_t{$&trim_code}_h{$&half_on} = $&vos2"
  let state = state + 1
end

* test currents at TRIM 32, HALF low; the offset moves by -I/gm1
alter vhalf dc = 0
op
let vos1 = v(out1p) - v(out1n)
let vos2 = v(out2p) - v(out2n)
alter igm1 dc = $&itest
alter igm2 dc = $&itest
op
let gm1 = itest / (vos1 - v(out1p) + v(out1n))
let gm2 = itest / (vos2 - v(out2p) + v(out2n))
echo "core1_gm1 = $&gm1"
echo "core2_gm1 = $&gm2"
.endc
