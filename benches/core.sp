Tramp core stability: one stage closed by res_high_po feedback at bank codes 0 and 7
.include spice/tramp_dcoc.spice

* supply and bias, IB is a diode to VSS inside the core
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vtest test 0 dc 0 ac 1

* stage input at mid-supply, with a differential test signal for the closed-loop gain
vsourcep sourcep 0 dc {vdd/2} ac 0.5
vsourcen sourcen 0 dc {vdd/2} ac 0.5 180

* Each copy sits in a 60 kohm string a side, as stage 2 does. Code 0 taps the string at half
* (0 dB, beta 0.5) with every bank branch on; code 7 taps it at 0.082 (21 dB) with the fixed
* branch alone. The lengths count the kit's contact heads. The sense ports sit on the far side
* of the probe with the string, so one probe pair breaks the differential and the common-mode
* loop (Middlebrook double injection).

* code 0
ibias0 vdd ib0 20u
vstring0p sourcep feed0p 0
xrin0p feed0p sum0p 0 sky130_fd_pr__res_high_po w=1.41 l=129.1
xrf0p ret0p sum0p 0 sky130_fd_pr__res_high_po w=1.41 l=129.1
vstring0n sourcen feed0n 0
xrin0n feed0n sum0n 0 sky130_fd_pr__res_high_po w=1.41 l=129.1
xrf0n ret0n sum0n 0 sky130_fd_pr__res_high_po w=1.41 l=129.1
xcore0 vdd 0 ib0 sum0n sum0p out0p out0n ret0p ret0n xp0 xn0
+ high high high high high high high tramp_core
vmeter0p out0p mid0p 0
vmeter0n out0n mid0n 0
einject0p ret0p mid0p test 0 0
einject0n ret0n mid0n test 0 0
ginject0p 0 ret0p test 0 0
ginject0n 0 ret0n test 0 0
cload0p ret0p 0 1p
cload0n ret0n 0 1p

* offset servo off, its loads on X and on the outputs
xdcoc0 vdd 0 ib0 ret0p ret0n xp0 xn0 0 0 0
+ high high high high high high high tramp_dcoc

* code 7
ibias7 vdd ib7 20u
vstring7p sourcep feed7p 0
xrin7p feed7p sum7p 0 sky130_fd_pr__res_high_po w=1.41 l=20.16
xrf7p ret7p sum7p 0 sky130_fd_pr__res_high_po w=1.41 l=238.1
vstring7n sourcen feed7n 0
xrin7n feed7n sum7n 0 sky130_fd_pr__res_high_po w=1.41 l=20.16
xrf7n ret7n sum7n 0 sky130_fd_pr__res_high_po w=1.41 l=238.1
xcore7 vdd 0 ib7 sum7n sum7p out7p out7n ret7p ret7n xp7 xn7
+ 0 0 0 0 0 0 0 tramp_core
vmeter7p out7p mid7p 0
vmeter7n out7n mid7n 0
einject7p ret7p mid7p test 0 0
einject7n ret7n mid7n test 0 0
ginject7p 0 ret7p test 0 0
ginject7n 0 ret7n test 0 0
cload7p ret7p 0 1p
cload7n ret7n 0 1p

* offset servo off, its loads on X and on the outputs
xdcoc7 vdd 0 ib7 ret7p ret7n xp7 xn7 0 0 0
+ 0 0 0 0 0 0 0 tramp_dcoc

.control
set failed = 0

* operating point, both outputs near mid-supply
op
foreach code 0 7
  let cm = (v(ret{$code}p) + v(ret{$code}n)) / 2 - v(sourcep)
  let dm = v(ret{$code}p) - v(ret{$code}n)
  if abs(cm) gt 0.1 | abs(dm) gt 0.05
    echo "ERROR: operating point out of range at code $code"
    set failed = 1
  end
end

* closed-loop gain and string resistance a side, with the probes idle
ac lin 1 1k 1k
foreach code 0 7
  let gain = db((v(ret{$code}p) - v(ret{$code}n)) / (v(sourcep) - v(sourcen)))
  let string = real((v(sourcep) - v(ret{$code}p)) / i(vstring{$code}p)) / 1e3
  echo "gain_c{$code}_db = $&gain"
  echo "string_c{$code}_kohm = $&string"
end
alter vsourcep acmag = 0
alter vsourcen acmag = 0

* differential voltage injection, then differential current injection, in both copies
foreach code 0 7
  alter einject{$code}p gain = 1
  alter einject{$code}n gain = -1
end
ac dec 40 100k 2g
set volt_plot = $curplot
foreach code 0 7
  let tv{$code} = -(v(mid{$code}p) - v(mid{$code}n)) / (v(ret{$code}p) - v(ret{$code}n))
  alter einject{$code}p gain = 0
  alter einject{$code}n gain = 0
  alter ginject{$code}p gain = 1
  alter ginject{$code}n gain = -1
end
ac dec 40 100k 2g
set curr_plot = $curplot

set pm_min = 1000
foreach code 0 7
  let ia = i(vmeter{$code}p) - i(vmeter{$code}n)
  let ib = ia + 2 * v(test)
  let ti = -ia / ib
  let t = ({$volt_plot}.tv{$code} * ti - 1) / ({$volt_plot}.tv{$code} + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let fc = -1
  let phc = -1000
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  if fc lt 0 | phc lt -900
    echo "ERROR: loop gain crossover not found at code $code"
    set failed = 1
  else
    let pm = 180 + phc
    let fcmhz = fc / 1e6
    echo "fc_c{$code}_mhz = $&fcmhz"
    echo "pm_c{$code}_deg = $&pm"
    if pm lt $pm_min
      set pm_min = "$&pm"
    end
  end
end

* the lowest margin only when both loops were measured
if $failed = 0
  echo "pm_min_deg = $pm_min"
else
  echo "ERROR: core bench failed, pm_min_deg withheld"
end
.endc
.end
