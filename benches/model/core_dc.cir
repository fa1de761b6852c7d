* Tramp model block: DC transfer of the core under each stage's ladder load
* A weak loop (beta = 1/50, ideal sources) holds each core in its linear range while the drive
* sweeps the output over about plus and minus 1 V; the open-loop transfer is read as vod against vid.

.param vcm={vdd/2} beta=0.02

.options reltol=1e-5 vntol=1e-8

Vdd VDD 0 {vdd}
Ib1 VDD ib1 20u
Ib2 VDD ib2 20u
Vcm cm 0 {vcm}
Vb0 b0 0 0
Vdrive drive 0 0

xcore1 VDD 0 ib1 in1p in1n out1p out1n out1p out1n x1p x1n b0 b0 b0 b0 b0 b0 b0 tramp_core
B1p in1p 0 V = vcm + 0.5 * (V(drive) - beta * (V(out1p) - V(out1n)))
B1n in1n 0 V = vcm - 0.5 * (V(drive) - beta * (V(out1p) - V(out1n)))
Rload1p out1p cm {rload1}
Rload1n out1n cm {rload1}

xcore2 VDD 0 ib2 in2p in2n out2p out2n out2p out2n x2p x2n b0 b0 b0 b0 b0 b0 b0 tramp_core
B2p in2p 0 V = vcm + 0.5 * (V(drive) - beta * (V(out2p) - V(out2n)))
B2n in2n 0 V = vcm - 0.5 * (V(drive) - beta * (V(out2p) - V(out2n)))
Rload2p out2p cm {rload2}
Rload2n out2n cm {rload2}

.nodeset v(x1p)={vdd-0.6} v(x1n)={vdd-0.6} v(x2p)={vdd-0.6} v(x2n)={vdd-0.6}
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(out2p)={vdd/2} v(out2n)={vdd/2}

.control
save v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n)
dc vdrive -20m 20m 1m
let vid1 = v(in1p) - v(in1n)
let vod1 = v(out1p) - v(out1n)
let vid2 = v(in2p) - v(in2n)
let vod2 = v(out2p) - v(out2n)
wrdata core_dc.txt vid1 vod1 vid2 vod2
let points = length(vod1)
echo "dc_points = $&points"
.endc
