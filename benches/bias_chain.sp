Tramp bias chain: splitter, each channel's tramp_bias and copies of one core's bias diode and tail
.include spice/tramp_bias_iq.spice
.include spice/tramp_bias.spice

Vdd VDD 0 {vdd}
Ibias VDD IBIAS 10u

* splitter into both channels' bias blocks, through ammeters
xsplit VDD 0 IBIAS SPLIT_I SPLIT_Q tramp_bias_iq
Vsplit_i SPLIT_I BIAS_I 0
Vsplit_q SPLIT_Q BIAS_Q 0
xbias_i VDD 0 BIAS_I IB1_I IB2_I IBT_I tramp_bias
xbias_q VDD 0 BIAS_Q IB1_Q IB2_Q IBT_Q tramp_bias

* trim sinks held where the trim DAC holds them
Vtrim_i IBT_I 0 0.5
Vtrim_q IBT_Q 0 0.5

* copies of core 1's bias diode and tail, the tail's drain where OTA 1 holds it at tt
xdiode1_i IB1_I IB1_I 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail1_i tail_i IB1_I 0 0 sky130_fd_pr__nfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
Vtail_i tail_i 0 0.15
xdiode1_q IB1_Q IB1_Q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail1_q tail_q IB1_Q 0 0 sky130_fd_pr__nfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
Vtail_q tail_q 0 0.15

* core 2's bias diodes
xdiode2_i IB2_I IB2_I 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode2_q IB2_Q IB2_Q 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
op
let share = i(vsplit_i) / 10u
echo "split_i_share = $&share"
let share = i(vsplit_q) / 10u
echo "split_q_share = $&share"
let diff = (i(vsplit_i) - i(vsplit_q)) / 10u * 100
echo "split_diff_pct = $&diff"
let share = -i(vtrim_i) / 10u
echo "trim_sink_share = $&share"
let share = -i(vtail_i) / 220u
echo "tail1_share = $&share"
let diff = (i(vtail_i) - i(vtail_q)) / i(vtail_i) * 100
echo "tail1_diff_pct = $&diff"
let level = v(xsplit.pref)
echo "split_pref_v = $&level"
let level = v(xbias_i.pref)
echo "bias_pref_v = $&level"
let level = v(bias_i)
echo "split_out_v = $&level"
.endc
.end
