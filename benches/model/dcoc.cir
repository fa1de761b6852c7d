* Tramp model block: the offset servo's transadmittance at every code, normal and fast
* The servo alone, biased from a copy of the core's bias diode at 20 uA, with its X outputs held at
* VDD - 0.6 V and a differential AC drive on its sense inputs at VDD/2. The current into X, taken
* as a floating source between XP and XN would carry it, gives the DC transadmittance G at 1 Hz
* and, with one pole through G and the reading at 1 MHz, the integrator's weight K.

.param vcm={vdd/2} vx={vdd-0.6}

Vdd VDD 0 {vdd}
Ib VDD ib 20u
xdiode ib ib 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

Vsensep sensep 0 dc {vcm} ac 0.5
Vsensen sensen 0 dc {vcm} ac 0.5 180
Vxp xp 0 {vx}
Vxn xn 0 {vx}
Ven en 0 {vdd}
Vfast fast 0 0
Vshort short 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0

xdcoc VDD 0 ib sensep sensen xp xn en fast short c0 c1 c2 c3 c4 c5 c6 tramp_dcoc

.control
save v(vdd) i(vxp) i(vxn)

* code k: CC lines 0 to 6 - k high, as the stage's bank
let mode = 0
let code = 0
let line = 0
let level = 0
let supply = 0
let admittance = 0
let dc_admittance = 0
let phase_high = 0
let weight = 0
op
let supply = v(vdd)
while mode lt 2
  let level = mode * supply
  alter vfast dc = $&level
  let code = 0
  while code lt 8
    let line = 0
    while line lt 7
      let level = (line lt 7 - code) * supply
      alter vc{$&line} dc = $&level
      let line = line + 1
    end
    ac dec 1 1 1meg
    let admittance = (i(vxp) - i(vxn)) / 2
    let dc_admittance = mag(admittance[0])
    let phase_high = 180 / pi * ph(admittance[6])
    let weight = 2 * pi * frequency[6] * mag(admittance[6])
    let weight = weight * dc_admittance / sqrt(dc_admittance^2 - mag(admittance[6])^2)
    if mode eq 0
      echo "dcoc_g_{$&code} = $&dc_admittance"
      echo "dcoc_k_{$&code} = $&weight"
      echo "dcoc_phase_{$&code} = $&phase_high"
    else
      echo "dcoc_g_fast_{$&code} = $&dc_admittance"
      echo "dcoc_k_fast_{$&code} = $&weight"
      echo "dcoc_phase_fast_{$&code} = $&phase_high"
    end
    let code = code + 1
  end
  let mode = mode + 1
end
echo "dcoc_modes = $&mode"
.endc
