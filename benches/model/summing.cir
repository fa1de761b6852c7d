* Tramp model block: capacitance of each stage's summing node at every tap
* Each ladder's ends are held at mid-supply (stage 1's input behind the 500 ohm source) and its tap
* drives a core's inputs. One gigahenry from each core output to its summing node sets the
* operating point and is open at AC, so a differential AC current into the summing nodes reads the
* node's capacitance (core input, tap switches and wiring) at 10 MHz, near the loops' crossovers.

.param vcm={vdd/2}

Vdd VDD 0 {vdd}
Ib1 VDD ib1 20u
Ib2 VDD ib2 20u
Vcm cm 0 {vcm}

* stage 1
Vemfp emfp 0 {vcm}
Vemfn emfn 0 {vcm}
Rsp emfp in1p 500
Rsn emfn in1n 500
Vend1p end1p 0 {vcm}
Vend1n end1n 0 {vcm}
xladder1 VDD 0 in1p in1n end1p end1n sum1p sum1n s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 short tramp_ladder_in
xcore1 VDD 0 ib1 sum1n sum1p out1p out1n out1p out1n x1p x1n c0 c1 c2 c3 c4 c5 c6 tramp_core
L1p out1p sum1p 1G
L1n out1n sum1n 1G
Rload1p out1p cm {rload1}
Rload1n out1n cm {rload1}
Cload1p out1p 0 1p
Cload1n out1n 0 1p
I1p 0 sum1p dc 0 ac 0.5
I1n 0 sum1n dc 0 ac 0.5 180

* stage 2
Vin2p in2p 0 {vcm}
Vin2n in2n 0 {vcm}
Vend2p end2p 0 {vcm}
Vend2n end2n 0 {vcm}
xladder2 VDD 0 in2p in2n end2p end2n sum2p sum2n s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 tramp_ladder
xcore2 VDD 0 ib2 sum2n sum2p out2p out2n out2p out2n x2p x2n c0 c1 c2 c3 c4 c5 c6 tramp_core
L2p out2p sum2p 1G
L2n out2n sum2n 1G
Rload2p out2p cm {rload2}
Rload2n out2n cm {rload2}
Cload2p out2p 0 1p
Cload2n out2n 0 1p
I2p 0 sum2p dc 0 ac 0.5
I2n 0 sum2n dc 0 ac 0.5 180

* selects and bank lines
Vs1_0 s1_0 0 0
Vs1_1 s1_1 0 0
Vs1_2 s1_2 0 0
Vs1_3 s1_3 0 0
Vs1_4 s1_4 0 0
Vs1_5 s1_5 0 0
Vs1_6 s1_6 0 0
Vs1_7 s1_7 0 0
Vs2_0 s2_0 0 0
Vs2_1 s2_1 0 0
Vs2_2 s2_2 0 0
Vs2_3 s2_3 0 0
Vs2_4 s2_4 0 0
Vs2_5 s2_5 0 0
Vs2_6 s2_6 0 0
Vs2_7 s2_7 0 0
Vshort short 0 0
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
save v(vdd) v(sum1p) v(sum1n) v(sum2p) v(sum2n)

* tap k with the bank of code k: lines 0 to 6 - k high
let tap = 0
let line = 0
let level = 0
let supply = 0
let cap1 = 0
let cap2 = 0
op
let supply = v(vdd)
while tap lt 8
  let line = 0
  while line lt 7
    let level = (line lt 7 - tap) * supply
    alter vc{$&line} dc = $&level
    let line = line + 1
  end
  alter vs1_{$&tap} dc = $&supply
  alter vs2_{$&tap} dc = $&supply
  ac lin 1 10meg 10meg
  let cap1 = imag(1 / (v(sum1p) - v(sum1n))) / (2 * pi * frequency)
  let cap2 = imag(1 / (v(sum2p) - v(sum2n))) / (2 * pi * frequency)
  echo "csum1_{$&tap} = $&cap1"
  echo "csum2_{$&tap} = $&cap2"
  alter vs1_{$&tap} dc = 0
  alter vs2_{$&tap} dc = 0
  let tap = tap + 1
end
echo "summing_taps = $&tap"
.endc
