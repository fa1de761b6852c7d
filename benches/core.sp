Tramp core stability: one stage closed by res_high_po feedback at bank codes 0 and 7

* supply and bias, IB is a diode to VSS inside the core
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vtest test 0 dc 0 ac 1

* stage input at mid-supply
vsource source 0 {vdd/2}

* Each copy sits in a 60 kohm string a side, as stage 2 does. Code 0 taps the string at half
* (0 dB, beta 0.5) with every bank branch on; code 7 taps it at 0.082 (21 dB) with the fixed
* branch alone. The sense ports sit on the far side of the probe with the string, so one probe
* pair breaks the differential and the common-mode loop (Middlebrook double injection).

* code 0
ibias0 vdd ib0 10u
xrin0p source sum0p 0 sky130_fd_pr__res_high_po w=1.41 l=94
xrf0p ret0p sum0p 0 sky130_fd_pr__res_high_po w=1.41 l=94
xrin0n source sum0n 0 sky130_fd_pr__res_high_po w=1.41 l=94
xrf0n ret0n sum0n 0 sky130_fd_pr__res_high_po w=1.41 l=94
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

* code 7
ibias7 vdd ib7 10u
xrin7p source sum7p 0 sky130_fd_pr__res_high_po w=1.41 l=15.4
xrf7p ret7p sum7p 0 sky130_fd_pr__res_high_po w=1.41 l=172.6
xrin7n source sum7n 0 sky130_fd_pr__res_high_po w=1.41 l=15.4
xrf7n ret7n sum7n 0 sky130_fd_pr__res_high_po w=1.41 l=172.6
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

.control
set failed = 0

* operating point, both outputs near mid-supply
op
foreach code 0 7
  let cm = (v(ret{$code}p) + v(ret{$code}n)) / 2 - v(source)
  let dm = v(ret{$code}p) - v(ret{$code}n)
  if abs(cm) gt 0.1 | abs(dm) gt 0.05
    echo "ERROR: operating point out of range at code $code"
    set failed = 1
  end
end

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
