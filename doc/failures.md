# Design failures

Each entry is a first cut or a run that missed, with its cause and the fix that followed. The runs named are scratch runs with ngspice, at the corner given, unless a bench is named.

## Trim DAC switch gates in triode

The steering switches' low gate level came first from two stacked pfet_01v8 diodes, which gave only 0.14 V at tt. A short pfet_01v8 has a threshold magnitude near 0.75 to 0.85 V, higher than assumed, so the switches sat in triode. A low-threshold upper diode instead starved the units at ff_hot (full scale 18.4 uA instead of 25 uA). Fix: an nfet_01v8_lvt follower from the bias line sets the low level, sized so that switch and unit margins balance over the corners.

## Trim DAC group nodes spread by switch geometry

The first switches were single wide devices, with a longer L on bits 0 and 1. Narrow- and short-channel threshold shifts spread the group nodes by 0.13 to 0.16 V. Fix: every switch is built from equal 0.42 um fingers at L = 0.15 um.

## Trim DAC gate-level glitch on a code change

The follower can only source current, so a code change kicked the switches' low level from 0.40 V to 0.96 V. Fix: a 0.5 pF MIM on that node, which holds the kick to 45 mV.

## Tap switches above 1 kohm at ss_cold

At W = 14 um the tap switches reached 1010 ohm at ss_cold. Fix: W = 16 um (672 to 721 ohm at ss_cold).

## Stage 1 tap gain against the fixed 500 ohm source

Stage 1's taps count the 500 ohm source, whose value does not follow the poly. The poly sheet moves about 14% between the resistor corners and about 3% over temperature, so the absolute tap gain misses the 0.05 dB budget at the process corners by up to 0.29 dB at tap 7 (ff_cold). The steps stay between 2.93 and 3.06 dB. No fix inside the leaf: the string is held near 33 kohm by the feedback-pole limit of design review DR-10. The miss is in the gain budget, not in a specification row.

## Comparator output shorted to an inner net

The SR latch's inner net was named `q` beside the port `Q`. ngspice ignores case, so both were one node, the latch fought the output buffer and Q sat at 1.3 V. Fix: the inner nets are `latch_q` and `latch_qn`.

## Comparator offset too large in the first cut

The first cut used nfet_01v8_lvt inputs at 6/0.5 um and a 1/0.3 um latch pair, and mismatch seeds gave -7 and -11.5 mV. The low-threshold device matches worse (5.46 against 3.36 mV um) and the latch devices were small. Fix: nfet_01v8 inputs at 8/0.5 um with nf = 4, latch devices at 2/0.5 um (NMOS) and 3/0.5 um (PMOS), giving a sigma of 3.39 mV over 12 seeds at tt.

## Comparator output glitches during evaluation

With a small input the losing StrongARM node dips to about 0.75 V, and symmetric output inverters pulsed up to 1.4 to 1.77 V, so Q glitched during the evaluation and an offset ramp read false hysteresis. Fix: skewed inverters (NMOS 1/0.15 um, PMOS 0.42/0.5 um), after which the losing side stays at or below 0.03 V.

## Controller outputs read wrong through d_cosim

d_cosim builds its bit masks as a C int, so a port wider than 31 bits reads wrong bits, and the 40 controller outputs did not fit one vector. Fix: the wrapper presents one 7-bit input and two 20-bit outputs. ngspice's vlnggen also names its library after a `.v` argument and exits 0 when Verilator fails, so the make rule joins the sources into one `.v` file and checks that the library exists.

## Controller stayed in reset state in co-simulation

Verilator starts registers at zero and a reset pin that starts low never gives a falling edge. The benches hold RST_N low across several rising clock edges after the supply is up.
