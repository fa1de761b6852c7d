* Tramp stability, loop gain of both stages at every gain code

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ib1 ib2 ibt tramp_bias

* logic level and test signal
vhigh high 0 {vdd}
vtest test 0 dc 0 ac 1
vclock clock 0 0
venable enable 0 0

* source, 500 ohm per side, its common mode moved by vcm_shift over the stated input range
.param vcm_shift=0
vsource source 0 {vdd/2 + vcm_shift}
rsourcep source inp 500
rsourcen source inn 500

* stage 1 with a loop probe at each core output
* The core's sense ports land on the far side of the probe with the ladder, so that one
* probe pair breaks both the differential and the common-mode loop (Middlebrook double injection).
xladder1 vdd 0 inp inn ret1p ret1n sum1p sum1n
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 short tramp_ladder_in
xcore1 vdd 0 ib1 sum1n sum1p out1p out1n ret1p ret1n xp1 xn1
+ cc1_0 cc1_1 cc1_2 cc1_3 cc1_4 cc1_5 cc1_6 tramp_core
vmeter1p out1p mid1p 0
vmeter1n out1n mid1n 0
einject1p ret1p mid1p test 0 0
einject1n ret1n mid1n test 0 0
ginject1p 0 ret1p test 0 0
ginject1n 0 ret1n test 0 0

* trim DAC at mid-scale on stage 1's Miller nodes, wired as at the top level
xtrim vdd 0 ibt 0 0 0 0 0 high 0 xn1 xp1 tramp_trim

* stage 2 with its output loads
xladder2 vdd 0 out1p out1n ret2p ret2n sum2p sum2n
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 tramp_ladder
xcore2 vdd 0 ib2 sum2n sum2p out2p out2n ret2p ret2n xp2 xn2
+ cc2_0 cc2_1 cc2_2 cc2_3 cc2_4 cc2_5 cc2_6 tramp_core
vmeter2p out2p mid2p 0
vmeter2n out2n mid2n 0
einject2p ret2p mid2p test 0 0
einject2n ret2n mid2n test 0 0
ginject2p 0 ret2p test 0 0
ginject2n 0 ret2n test 0 0
cloadp ret2p 0 1p
cloadn ret2n 0 1p
xcomparator vdd 0 clock enable ret2p ret2n decision tramp_comp

* offset servos off, as every locked row runs them, with their loads on X and on the outputs
xdcoc1 vdd 0 ib1 ret1p ret1n xp1 xn1 0 0 short
+ cc1_0 cc1_1 cc1_2 cc1_3 cc1_4 cc1_5 cc1_6 tramp_dcoc
xdcoc2 vdd 0 ib2 ret2p ret2n xp2 xn2 0 0 short
+ cc2_0 cc2_1 cc2_2 cc2_3 cc2_4 cc2_5 cc2_6 tramp_dcoc

* starting point
* From the all-zero start Newton does not find the bias of the two OTAs, and every operating
* point would fall back to gmin stepping. A nodeset only sets where Newton starts.
.nodeset v(xp1)={vdd-0.6} v(xn1)={vdd-0.6} v(xp2)={vdd-0.6} v(xn2)={vdd-0.6}
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(out2p)={vdd/2} v(out2n)={vdd/2}

* The logic needs its own start at ff_cold, which follows the code params. Each code is
* therefore set with alterparam and reset, once for its nine operating points.
.param k1=0 k2=0 short=0
.include benches/stb_nodesets.spice

* control lines, from the code params that the control block steps
eshort short 0 high 0 {short}
esel1_0 sel1_0 0 high 0 {k1 == 0 ? 1 : 0}
esel1_1 sel1_1 0 high 0 {k1 == 1 ? 1 : 0}
esel1_2 sel1_2 0 high 0 {k1 == 2 ? 1 : 0}
esel1_3 sel1_3 0 high 0 {k1 == 3 ? 1 : 0}
esel1_4 sel1_4 0 high 0 {k1 == 4 ? 1 : 0}
esel1_5 sel1_5 0 high 0 {k1 == 5 ? 1 : 0}
esel1_6 sel1_6 0 high 0 {k1 == 6 ? 1 : 0}
esel1_7 sel1_7 0 high 0 {k1 == 7 ? 1 : 0}
esel2_0 sel2_0 0 high 0 {k2 == 0 ? 1 : 0}
esel2_1 sel2_1 0 high 0 {k2 == 1 ? 1 : 0}
esel2_2 sel2_2 0 high 0 {k2 == 2 ? 1 : 0}
esel2_3 sel2_3 0 high 0 {k2 == 3 ? 1 : 0}
esel2_4 sel2_4 0 high 0 {k2 == 4 ? 1 : 0}
esel2_5 sel2_5 0 high 0 {k2 == 5 ? 1 : 0}
esel2_6 sel2_6 0 high 0 {k2 == 6 ? 1 : 0}
esel2_7 sel2_7 0 high 0 {k2 == 7 ? 1 : 0}
ecc1_0 cc1_0 0 high 0 {k1 < 7 ? 1 : 0}
ecc1_1 cc1_1 0 high 0 {k1 < 6 ? 1 : 0}
ecc1_2 cc1_2 0 high 0 {k1 < 5 ? 1 : 0}
ecc1_3 cc1_3 0 high 0 {k1 < 4 ? 1 : 0}
ecc1_4 cc1_4 0 high 0 {k1 < 3 ? 1 : 0}
ecc1_5 cc1_5 0 high 0 {k1 < 2 ? 1 : 0}
ecc1_6 cc1_6 0 high 0 {k1 < 1 ? 1 : 0}
ecc2_0 cc2_0 0 high 0 {k2 < 7 ? 1 : 0}
ecc2_1 cc2_1 0 high 0 {k2 < 6 ? 1 : 0}
ecc2_2 cc2_2 0 high 0 {k2 < 5 ? 1 : 0}
ecc2_3 cc2_3 0 high 0 {k2 < 4 ? 1 : 0}
ecc2_4 cc2_4 0 high 0 {k2 < 3 ? 1 : 0}
ecc2_5 cc2_5 0 high 0 {k2 < 2 ? 1 : 0}
ecc2_6 cc2_6 0 high 0 {k2 < 1 ? 1 : 0}


* KLU gave the same figures as the default solver at tt, to five digits, in less time
.options klu
.control
set pm_min = 1000
set cm_pm_min = 1000
set failed = 0
set code = 0
set k1_parsed = 0
set k2_parsed = 0
while $code lt 16

  * decode the gain code
  let tmp = min($code, 7)
  set k1 = "$&tmp"
  let tmp = min($code, 14) - $k1
  set k2 = "$&tmp"
  if $k1 ne $k1_parsed | $k2 ne $k2_parsed
    alterparam k1 = $k1
    alterparam k2 = $k2
    reset
    set k1_parsed = $k1
    set k2_parsed = $k2
  end

  * operating point check, both outputs near mid-supply whatever the input common mode
  op
  let cm1 = (v(ret1p) + v(ret1n)) / 2 - v(high) / 2
  let cm2 = (v(ret2p) + v(ret2n)) / 2 - v(high) / 2
  let dm1 = v(ret1p) - v(ret1n)
  let dm2 = v(ret2p) - v(ret2n)
  if abs(cm1) gt 0.1 | abs(cm2) gt 0.1 | abs(dm1) gt 0.1 | abs(dm2) gt 0.2
    echo "operating point out of range at code $code"
    set failed = 1
  end

  foreach st 1 2

    * differential voltage, differential current, common-mode voltage, common-mode current
    foreach run 0 1 2 3
      if $run lt 2
        set sign = -1
      else
        set sign = 1
      end
      if $run = 0 | $run = 2
        set volt = 1
        set curr = 0
        set volt_n = $sign
        set curr_n = 0
      else
        set volt = 0
        set curr = 1
        set volt_n = 0
        set curr_n = $sign
      end
      alter einject{$st}p gain = $volt
      alter einject{$st}n gain = $volt_n
      alter ginject{$st}p gain = $curr
      alter ginject{$st}n gain = $curr_n
      ac dec 20 100k 1g
      let va = v(mid{$st}p) + $sign * v(mid{$st}n)
      let vb = v(ret{$st}p) + $sign * v(ret{$st}n)
      let ia = i(vmeter{$st}p) + $sign * i(vmeter{$st}n)
      let ib = ia + $curr * 2 * v(test)
      let tv = -va / vb
      let ti = -ia / ib
      set plot{$run} = $curplot
    end
    alter einject{$st}p gain = 0
    alter einject{$st}n gain = 0
    alter ginject{$st}p gain = 0
    alter ginject{$st}n gain = 0

    * Middlebrook combination of voltage and current injection
    let tdm = ({$plot0}.tv * {$plot1}.ti - 1) / ({$plot0}.tv + {$plot1}.ti + 2)
    let tcm = ({$plot2}.tv * {$plot3}.ti - 1) / ({$plot2}.tv + {$plot3}.ti + 2)
    let dmdb = db(tdm)
    let cmdb = db(tcm)
    let dmph = 180 / pi * cph(tdm)
    let cmph = 180 / pi * cph(tcm)

    let fc = -1
    let phc = -1000
    meas ac fc when dmdb = 0 fall = 1
    meas ac phc find dmph at = fc
    let fccm = -1
    let phcm = -1000
    meas ac fccm when cmdb = 0 fall = 1
    meas ac phcm find cmph at = fccm
    if fc lt 0 | fccm lt 0 | phc lt -900 | phcm lt -900
      echo "loop gain crossover not found, stage $st code $code"
      set failed = 1
    else
      let pm = 180 + phc
      let cmpm = 180 + phcm
      let fcmhz = fc / 1e6
      let fccmmhz = fccm / 1e6
      echo "fc{$st}_c{$code}_mhz = $&fcmhz"
      echo "pm{$st}_c{$code}_deg = $&pm"
      echo "fccm{$st}_c{$code}_mhz = $&fccmmhz"
      echo "cmpm{$st}_c{$code}_deg = $&cmpm"
      if pm lt $pm_min
        set pm_min = "$&pm"
      end
      if cmpm lt $cm_pm_min
        set cm_pm_min = "$&cmpm"
      end
    end
    destroy $plot0 $plot1 $plot2 $plot3
  end
  destroy all
  let tmp = $code + 1
  set code = "$&tmp"
end

* figures withheld when any point failed
if $failed = 0
  echo "pm_min_deg = $pm_min"
  echo "cm_pm_min_deg = $cm_pm_min"
else
  echo "stb bench failed, no figures printed"
end
.endc
.end
