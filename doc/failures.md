# Design failures

Each entry is a first cut or a run that missed, with its cause and the fix that followed. The runs named are scratch runs with ngspice, at the corner given, unless a bench is named.

## Trim DAC switch gates in triode

The steering switches' low gate level came first from two stacked pfet_01v8 diodes, which gave only 0.14 V at tt. A short pfet_01v8 has a threshold magnitude near 0.75 to 0.85 V, higher than assumed, so the switches sat in triode. A low-threshold upper diode instead starved the units at ff_hot (full scale 18.4 uA instead of 25 uA). Fix: an nfet_01v8_lvt follower from the bias line sets the low level, sized so that switch and unit margins balance over the corners.

## Trim DAC group nodes spread by switch geometry

The first switches were single wide devices, with a longer L on bits 0 and 1. Narrow- and short-channel threshold shifts spread the group nodes by 0.13 to 0.16 V. Fix: every switch is built from equal 0.42 um fingers at L = 0.15 um.

## Trim DAC gate-level glitch on a code change

The follower can only source current, so a code change kicked the switches' low level from 0.40 V to 0.96 V. Fix: a 0.5 pF MIM on that node, which holds the kick to 45 mV.

## Tap switches above 1 kohm at ss_cold

At W = 14 um the NMOS tap switches reached 1010 ohm at ss_cold. A first fix to W = 16 um gave 672 to 721 ohm, but only at exactly VDD/2. The switch_ron bench, which sweeps the common mode over VDD/2 plus or minus 0.1 V, showed 4.95 kohm at 0.91 V and ss_cold, and the input short at 151 ohm, passing 13% of the source EMF. An lvt NMOS at 1.62 V and -40 C stops conducting 50 to 100 mV above mid-supply once body effect is counted. Fix: every tap switch and the short are transmission gates (tap: NMOS 12/0.35 um with PMOS 24/0.35 um, short: NMOS 320 um with PMOS 800 um), 876 ohm and 27.6 ohm worst at ss_cold.

## PMOS half of the tap switch larger than expected

The first cut assumed a small PMOS half that only helps near the top of the range. At ss_cold and 1.62 V neither half conducts well between about 0.85 and 0.9 V, so the PMOS had to be twice the NMOS width. Most of the added summing-node load is the on switch's gate-to-channel capacitance (about 131 fF against 59 fF from the off switches), and stage 2 lost about 6 degrees of phase margin at code 0 (68.9 to 63.0 degrees at ff_cold, old bank). Kept: the margin is still far above 45 degrees.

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

## OTA outputs latched at the rails with fixed first-stage loads

With fixed PMOS loads on the first stage, one operating point had the outputs at 0 V and X at VDD: with the summing node near 0.45 V the pair conducts less than the loads. Fix: every first-stage load is under CMFB control.

## OTA latched by the trim current at power-up

With the trim DAC's current on XP and XN, X could still be held at VDD while the CMFB loads are off. A first fix with fixed 30 uA sinks on X raised OTA 1's thermal noise from 6.5 to 7.45 nV/rtHz. Fix: a start-up clamp on X that is off in operation. Supply ramps with the DAC at either full scale now settle at VDD/2 at every corner.

## Common-mode loop not breakable at the core's ports

A loop probe at the core's outputs read about -30 dB of common-mode loop gain, because the CMFB sense resistors sat on the output node inside the core. A first fix placed the OTA and the bank as separate parts in the stability bench, which would have kept that bench on the schematic after the core was drawn. Fix: tramp_core has the sense inputs SENSEP and SENSEN as ports, tramp_stage ties them to the outputs, and the stability bench places tramp_core itself with the probe between its outputs and the ladder and sense ports.

## Bank switches too weak against the nulling resistors

At 8 um of switch per pF the bank switches were only three times below the nulling resistors at ss_cold. Raising every branch's Rz x C to 7 ns instead made the Miller network resistive above 23 MHz and lifted the common-mode crossover to 87 MHz (58 degrees at ss_cold). Fix: 28 um per pF and Rz x C near 5 ns, giving at least 10 times at ss_cold.

## BSIM bin with a negative Dsub

nfet_01v8 at w = 4, l = 1, nf = 2 stops with "Dsub is negative" (BSIM4 bin 21), while w = 40, nf = 20 works. Fix: nf = 1 for that device.

## Stage 2 feedback pole below four times the crossover at ff_cold

With NMOS tap switches, stage 2's feedback pole at code 0 and ff_cold was 44.9 MHz, 2.6 times its 17.5 MHz crossover against the plan's factor of four. About two thirds of the 260 fF on the summing node sat on the ladder side, and the pair's gate is only about 94 fF. The transmission gates add the on switch's PMOS gate to that node (ladder side 148 fF before, 255 fF after, in a scratch AC run of stage 2 alone), and the smaller bank raised the crossover, so the pole now sits near 1.8 times the crossover by calculation (not measured). The phase margin there is 62.8 degrees on the extracted core (stb bench, ff_cold), so no specification row is missed. Not fixed: smaller tap switches would trade against on-resistance at ss_cold, which is already at 876 ohm.

## Finite loop gain larger than budgeted

The AC bench at tt reads each stage's 21 dB tap 0.18 to 0.21 dB low at 100 kHz, so the OTA's low-frequency gain is near 54 dB with the ladder as its load. The error grows with the tap, and the steps at 2.5 MHz fall to 2.89 to 2.98 dB at tt, against the plan's 0.02 dB a step for finite loop gain. The steps still meet 3.0 plus or minus 0.4 dB. Not fixed yet.

## Planted ladder fault aimed at the wrong row

The first fault entry expected the mis-drawn stage 2 segment to push a step above 3.4 dB. The sign-off run showed the largest step at 3.14 dB while the step from code 11 to 12 fell to 1.9 dB, so no item of gain_step_max moved and the fault check failed. Fix: the entry names gain_step_min, which the fault fails at every corner.

## HD3 bench drove twice the intended swing

The first hd3 deck gave each side's sine half the differential amplitude instead of a quarter of the peak-to-peak value, so the output read 1.26 Vppd instead of 0.63 Vppd. The printed vout_vppd showed it. Fix: each side carries a quarter of the differential peak-to-peak EMF.

## ngspice control-block traps in the benches

Four traps of the control language broke first cuts of the benches. `c` is a built-in constant (speed of light), so a loop variable of that name never changed. Vectors made with `let` after an analysis belong to its plot and vanish with the next analysis, so every loop variable is made before the first analysis. `>` inside `let` is read as an output redirect (`gt` works), and `meas ... avg v(a,b)` is refused (a `let` vector works). Per-generator noise contributions are saved only when `noise` gets its points-per-summary argument. In the offset bench's first state-table cut, `compose` read `0.5e-3 -0.5e-3` as one subtraction, so every later state was shifted by one; the vector is now filled element by element. The first trim search in that bench also kept stage 2 at the previous state's code 0 instead of code 7 and held TRIM 37 with a 3 mV residual on a circuit without mismatch; each search state now sets both stage codes.

## Bandwidth stretch missed at ss_hot

With 17.25 pF per unit of beta in the bank, both stages crossed over near 13 MHz at tt and the amplifier's -3 dB bandwidth was 5.42 MHz at ss_hot and code 14, below the 6 MHz stretch row. The phase margin was 68 degrees or more everywhere, so the crossover had room to rise. Fix: the bank is scaled to 13 pF per unit of beta, which gave 6.92 MHz at ss_hot on the schematic and 69.1 degrees at ff_hot before the transmission-gate switches.

## OTA tail out of saturation at the low end of the input range

The datasheet states an input common mode of VDD/2 plus or minus 0.1 V, but only the switch bench moved the source. Stage 1's summing node follows the source, so with the source 0.1 V low at ss the tail of OTA 1 (44/1 um from a 2/1 um diode) lost its saturation. At ss_cold it kept 0.075 V against a saturation voltage of 0.145 V and carried 128 uA instead of about 180 uA, and gm1 and the crossover fell with it. The ac bench on the extracted core read 6.03 MHz at ss_hot and 6.93 MHz at ss_cold (6.76 and 8.33 MHz at VDD/2), at the edge of the 6 MHz stretch row. Even at VDD/2 the tail sat at the edge of saturation at both slow corners. Fix: every NMOS mirror of the OTA runs at half its current density, so the diode is 4/1 um, the tail 88/1 um, the sinks 160/1 um and the CMFB tails 8/1 um, with the same currents. The tail's saturation voltage falls to 0.104 V at ss_cold and it keeps 148 uA with the input 0.1 V low. The bandwidth is then 6.64 and 7.71 MHz (ss_hot, ss_cold) at the low end and 7.10 and 8.71 MHz at VDD/2, and the OTA is 6 um taller. The stability bench also judged the output common mode against the source, so it gave no figures when the source moved; it now judges it against VDD/2.

## Start-up bench passed a dead stage

The first start-up bench passed once MIDP, MIDN, OUTP and OUTN ended within 0.1 V of VDD/2, and no row used it. The ladders pull an unbiased stage's outputs to the source's common mode, so a copy of tramp_pga with stage 1's bias pin on a net that nothing drives still printed startup_pass = 1 at tt (stage 1's common mode 0.917 V, differential 0.00001 mV, stage 2's common mode 0.945 V). Fix: after the outputs settle in the reset state, the bench releases the input short and steps the source by 1 mV, and each stage's output must move by its nominal 21 dB within 1 dB. The same copy now reads -18.0 to -18.2 dB for stage 1 at every corner and fails. The supply current in the reset state is compared with the operating point of the same state, settling is counted from the moment the supply and the bias are both in range, and a second case starts the bias 10 us after the supply. The bench is the project row startup_pass, and the copy is the planted fault `tests/faults/pga_stage1_bias_open.patch`.

## Start-up and ac bench first-cut slips

Three slips of the first cuts, each seen in a run at tt. The start-up bench took each stage's gain as `db()` of a signed output change, and ngspice stops on the logarithm of a negative number, so the gains were not printed. The gain is now taken from the change's magnitude, bounded below so that a stage that does not move reads -120 dB instead of stopping the deck. With the bias rising together with the supply, its PWL repeated the time 0 and ngspice warned of non-increasing time points; the bias now starts at 1 ns at the earliest. In the ac bench the new operating points saved only the vectors of the AC analyses, so the tail's voltages were missing; they are now in the save list. The ac bench's first tail reading came from a copy of the tail device whose gate sat on the bias line IB1. In a copy of tramp_pga with stage 1's bias pin on an undriven net (the planted start-up fault), that copy read 10.8 mA for a tail that carries nothing, because IB1 then drives no core. The tail current is now the sum of the input pair's currents, read on copies whose terminals are all the pair's own nets: 0.00003 uA in that copy, and within 0.3% of the tail copy's in the design (149 against 148 uA at ss_cold with the source 0.1 V low). The saturation voltage is printed only while the two agree within 2%.

## OTA tail at the low end of the input range: a second attempt, not adopted

With the mirrors at half density the tail still leaves saturation at the low end of the input range at ss. The ac bench now prints its state: at code 14 with the source 0.1 V low it sits 34 mV under its saturation voltage at ss_cold (0.071 against 0.104 V, 149 uA of 220) and 34 mV under at ss_hot. Candidates were simulated on the schematic core (`signoff sim` with `--schematic`, from scratch decks and a scratch configuration that are not part of the project), because a redraw was not to be made for a candidate that might be dropped. Every figure in the table is schematic, including the present design's, which reads about 7% more bandwidth than its extraction (7.13 against 6.64 MHz). Each was run through operating points at five corners and three source common modes, the ac and stb benches at the slow corners and over the input range, noise at ss_hot, the offset bench with 10 samples at tt and ss_cold (not 30) and the system bench at tt. The margin is the tail's VDS less its saturation voltage at code 14 with the source 0.1 V low.

| Candidate | Tail margin, ss_cold / ss_hot | Tail current, source low over source high, ss_cold / ss_hot | Lowest bandwidth (MHz) | Lowest phase margin (deg) | Noise at ss_hot (nV/rtHz) | Supply at tt (mA) |
|---|---|---|---|---|---|---|
| Present design | -34 / -34 mV | 0.76 / 0.85 | 7.13 | 62.4 (ff_hot) | 14.53 | 2.150 |
| NMOS mirrors at a quarter density, pair in a p-well tied to the tail | -2 / +17 mV | 0.86 / 0.92 | 7.48 | 62.3 | 14.53 | 2.169 |
| Pair 120/0.5 um, tail 18 units, loads 18/0.5 um | +10 / +27 mV | 0.91 / 0.94 | 8.43 | 52.2 (ff_hot) | 13.91 | 2.078 |
| Pair 80/0.5 um in a p-well tied to the tail, tail 18 units, loads 18/0.5 um | +12 / +35 mV | 0.91 / 0.94 | 7.69 | 57.5 (ff_hot) | 14.21 | 2.080 |

The last candidate keeps the tail in saturation at both slow corners with gm1 within about 3% of today's at every corner. With the source 0.1 V low its tail carries 147 uA at ss_cold and 161 uA at ss_hot, 0.82 and 0.89 of its nominal 180 uA, against 149 and 173 uA, 0.68 and 0.79 of 220 uA, today. It halves the bandwidth lost over the input range (4.6% against 11.5% at ss_cold). It costs about 5 degrees of phase margin, because the larger pair loads the summing node, and it needs a deep n-well under the pair. Every row that was run still held, but the extracted core, the model and the remaining benches were not run on it. Not adopted in this release: every row already holds at the low end, a deep n-well changes the core's drawing and LVS, and the next redraw of the core, for the bias chain of the Q channel, is the place to take it up.

## Offset drift after calibration above the residual limit

The controller trims once, at start-up. With the code found at 27 C held, the residual at code 14 reaches 0.71 mV at -40 C (sample 16) and 0.65 mV at 85 C (sample 19), 2 of 30 mismatch samples at tt above the specification's 0.6 mV after calibration (`make record-drift`). The drift follows the trim code. A straight-line fit over the record's 30 samples gives 0.90 uV/C (towards -40 C) and 0.80 uV/C (towards 85 C) for every code between the sample's trim and code 31.4, with a correlation of 0.997. The trim current is set by IBIAS, while its step at the input is that current over gm1, so the step moves from 0.50 to 0.54 mV at 27 C to 0.44 to 0.48 mV at -40 C and 0.55 to 0.59 mV at 85 C (the record prints it), and sample 19, trimmed at code 21, moves by 0.49 mV from 27 to 85 C. Not fixed: the specification's rows judge the residual after a calibration at each corner, and the continuous offset loop is planned for it. It stands in `signoff/pending` as offset_drift.

## Stage 2's output common mode above VDD/2

Stage 2's output sits 43 mV above VDD/2 at tt and stage 1's 6 mV below, with the same core. An operating point of the schematic core in the reset state showed why. Each first-stage load must carry half of its tail's 204 uA, less the trim DAC's current in stage 1. At balance the CMFB diode carries 18.3 uA and the loads, at 5.0 times its current at their own drain voltage, give about 92 uA a side. Stage 2's loads must carry 102 uA, so its CMFB pair moves 2 uA a side, which at its degenerated 0.094 mS takes 42 mV at the sense node. In stage 1 the trim DAC at mid-scale puts 25.6 uA into the X nodes and the loads need only 89 uA, 7 mV below. Not fixed: no row is near its limit because of it, and the system bench now prints both stages' output common mode.

## Offset bench slower with the search and the per-code residual

Adding the trim search and the residual at every code to the offset bench, by `alterparam` and `reset`, made one run take 60 s instead of 25 s, and the offset bench runs 150 times in CI (30 samples at every corner). Every `reset` reloads the circuit, and every operating point needed dynamic gmin stepping, about 1 s each, from any starting point, even between the two points of a DC sweep. On the extracted cores a run then took about 90 s under CI's load. Fixes: each state is set with `alter` on the control and source levels and only what changed is altered, so the circuit is loaded once; nodesets on the OTAs' X nodes and the stage outputs let Newton converge directly at most corners; and the search with the per-code residual moved to its own bench, `residual`, which runs 30 samples at tt and 3 at every other corner, as the system bench does, instead of 150 times.

## Layout: via rules on the generators' columns

A bare 0.26 um via1 on a generated device's 0.23 um metal1 column broke via.5a and met2.5. Fix: each via1 gets a metal1 pad of 0.36 x 0.26 um and a metal2 pad of 0.26 x 0.36 um. The bank's own via helper first centred vias on a 2.5 nm half-grid point, so Magic rounded the cut edge by edge to 0.26 x 0.255 um and wrote no cut to the GDS at all. Neither DRC deck noticed, and LVS found 16 bank switches instead of 14 because branch 3's drains were open. Fix: the via centre is snapped to the grid first and whole-unit half sizes are added.

## Layout: gate pads under the metal1 minimum area

The generators draw a gate pad at both ends of every finger, and the first scripts joined only the upper ones. The lone lower pads (0.31 x 0.23 um) failed met1.6 in the bank's switches and in the OTA's l = 0.35 um drivers. Fix: a metal1 bar joins the pads at both ends.

## Layout: MIM top-plate via too close to the bottom plate

The metal3 island under each MIM's top-plate via sat 0.6 um from the bottom plate, against 1.2 um in KLayout's capm.2b_a and 1.34 um in Magic's capm.11. Fix: the island sits 1.4 um from the bottom plate.

## Layout: floating device bodies

The first LVS put every NMOS body on a floating substrate net, because the generators' guard rings are local interconnect only. Fix: the rings are tied to the VSS columns by metal. The X jogs pass right above the input pair's ring, so that ring is tied from its top edge, where the dummies' gates, sources and drains join it, by metal4 to the VSS columns.

## Layout: ring spacing and small strips

Guard rings 0.23 um apart broke diff/tap.3, fixed with 0.4 um between rings. The generator's `viagt` is a percentage, so `viagt 1` drew a 1% metal1 strip under the minimum area, fixed with `viagt 100`. Near the OTA's start-up detector a drain jog and a gate via were 0.12 um apart corner to corner, fixed by taking the gate from the bottom bar and moving the jog.

## Layout: missing via2 on the bias line

The first LVS of the OTA found IB short of two gates, because the via2 from the sinks' gate bus to the IB column was missing. Fix: the via2 is drawn. The planted layout fault removes the similar via2 on XN.

## Layout: Magic in batch

In batch Magic, `box position` right after `load` stays in the previous cell and `getcell` places nothing, so the scripts set `box values` after every `load`. The first `magic::gencell` after a `load` fails the same way. After a Tcl error, batch Magic exits with status 0 and waits on its console, so the make rule feeds it /dev/null and judges its log and the GDS.

## Layout: bank finger widths off the grid

Magic's device generator draws each finger on a 10 nm grid, so a bank switch of 14.5 um in 3 fingers came out as 3 x 4.83 um and LVS compared sizes that the netlist did not state. Fix: every bank switch finger is a whole multiple of 10 nm, and the netlist states the total that is drawn (14.49, 17.52 and 28.98 um for branches 1, 2 and 6, under 0.12% from before).

## Layout: long resistors split

The 100 um sense and reference resistors of the OTA and the bank's nulling resistors above 21 um were too long for their rows. They are drawn as equal pieces in series (five 20 um pieces, or three for the bank), and the schematic states the same pieces. The model puts one contact head on every device, so the bank's pieces are shortened to keep each branch's total (three 16.53 um pieces give 11.98 kohm at tt against 11.97 kohm for one 52 um device).

## Extraction adds coupling between the MIM plates

Magic's extraction adds about 4.5% of each MIM as extra plate-to-plate capacitance (a lone generated 14 x 14 um MIM extracts 18.0 fF beside its 402.6 fF device), so the extracted core sees about 4.5% more Miller capacitance at every code. Kept: the bank was not shrunk for it, and the bandwidth and phase-margin rows hold on the extracted core.

## Sign-off run slower on the extracted cores

Magic's extraction gives every finger its own device, so each core grew from about 150 device lines to 384, and the sky130 models are evaluated per device. A system run went from about 120 s to 320 s of CPU at tt, and the whole sign-off run of tramp.toml went well past the 30-minute aim on 8 cores. Fixes so far: KLU for the transient benches (1.6 times faster on the system bench), ngspice's default trtol of 7 kept in the transients that co-simulate the controller (1.5 times faster, same figures to the printed digits), nodesets on the operating-point benches, and the residual search moved out of the 150 offset runs. Not fixed: the whole `.ci/run` still took 45.7 minutes on 8 cores, and the stability bench still falls back to gmin stepping at ff_cold, where the nodesets do not place Newton close enough.

## Bias splitter: PMOS at W/L 1

The splitter's first cut used 16/16 um devices throughout, for about 0.2% sigma a copy. A PMOS of W/L 1 at 10 uA needs 1.58 V of gate drive at tt, so the reference gate sat at 0.22 V and the NMOS copy under it left saturation. Each channel got 9.17 and 9.14 uA instead of 10 uA at tt, and the pair's supply read 4.06 mA against 4.37 mA (iq_system at tt, and the same deck with an ammeter in each output). The matching study's tramp_bias mirrors (16/8 um PMOS, W/L 2) had the same fault in a milder form. Fix: every PMOS of both bias blocks is W/L 8 at L = 8 um and every NMOS W/L 2 (24/12 um in the splitter, 16/8 um in tramp_bias). The reference gates now sit at 0.30 V or more at ss_cold, and the splitter gives 0.969 to 1.007 of 10 uA over the corners (bias chain record bench).

## iq_match: CPU of the trim search

The first iq_match ran the controller's six-point trim search by operating points on both channels at once, then the AC analysis at each code, and took 24.0 s of CPU a run at tt on the extracted core, over the 20 s that the plan allows. Device bypass brought it to 21.5 s. Nodesets on 52 bias and CMFB nodes of both channels left Newton at 27 iterations a point and doubled the analysis time, and nodesets on all 1,309 nodes cut it to 9 iterations but took 3.7 s for the first point. Fix: each channel's trim is interpolated from two operating points (trim 32 and 48) and rounded, 17.4 to 18.3 s a run. On five mismatch samples at tt the code matched the six-point search or was the next one, and IRR moved by at most 0.03 dB.

## iq_match: identical channels

Without mismatch both channels are the same netlist, the image term 1 - 2g cos p + g^2 is exactly zero and ngspice stopped on the division. Fix: 1e-20 is added to it, which caps the printed IRR near 206 dB in a run without mismatch.

## Offset sample set after the two-finger bias diode

In the sign-off run after the OTA's bias diode was drawn with two fingers, the untrimmed offset's sigma rose from 2.47 to 2.57 mV over the corners to 3.19 to 3.32 mV, and trim_range from 0.147 to 0.195. On the core's schematic, where the device order does not change, the offset bench gave trim_range 0.1034 with the new bias chain and 0.1025 with the old one (30 samples at tt each). The rise is the extraction's new device order, which gives the fixed seeds other devices, and not the bias change.

## Model: one load for the core's gain

The first model took the core's open-loop gain from one DC transfer under the stage's own string. Stage 2's input (about 4.9 kohm at tap 7) also loads stage 1, so the model's gain at code 14 came out 0.25 dB above the transistors' at tt. Fix: the DC transfer is simulated under two loads, which give the core's output resistance (4.3 kohm at tt), and the model lowers each stage's A0 with its load while holding the gain-bandwidth. The worst difference fell to 0.10 dB at tt.

## Model: no second pole at the core's crossover

Fitted at the loop crossover, the core's open loop shows more than 92 degrees of phase margin, because the nulling resistor's zero leads, so two poles with the measured gain have no solution. Fix: the bench puts p2 three decades above the crossover, and the datasheet says that the model's bandwidth is not a figure.

## Model bench: gain deck without the servo's control lines

The servo's placement gave `benches/static_controls.spice` the lines DCOC_EN and DCOC_FAST, set from the parameters dcoc_en and dcoc_fast, and the model bench's `gain.cir` defined neither. ngspice stopped on the undefined parameters, so the bench gave no figure at any corner (run at tt on commit 16a1c60). Fix: `gain.cir` sets both to 0, the servos off, as every bench of the locked rows does.

## Model: bandwidth without the core's zero and stage 1's load

With the summing node's pole added to the model, a frequency-domain evaluation of the model's equations with the bench's parameters at tt put the model's bandwidth 28 to 50% above the transistors'. Without that pole it lay from 28% below them at code 0 to 17% above them at code 14. Two things were missing. The core's nulling zero leads below its output pole, and the fit at the crossover had dropped it along with the second pole, so the core's response from 1 to 100 MHz is now fitted with one zero and two poles. Stage 1's core was also taken under its load at code 14 for every code, 4.3 kohm where codes 0 to 7 see 15.8 kohm (tt). Fix: core_ac.cir runs core 1 under its load at every code. The model bench then reads the model's bandwidth within 3.6% of the transistors' at codes 0 to 7 and 6.6 to 8.0% below them at code 14 (model bench at five corners on commit f83d2c7). The rest is the strings' own capacitance, which the lumped pole at the summing node does not carry. Not fixed: the project row model_bandwidth holds at 10% with 2% to spare.

## Model: trim without effect in Icarus

The logic bench's calibrations all ended at code 0 or 63. Icarus 13 reads `$isunknown` of a concatenation of a function's arguments as 1, so the model's trim was always 0. Fix: each argument is tested alone.

## Model: compression fitted to the clipping

The tanh was first fitted over 95% of the core's swing, so its curvature came from the clipping far outside the range in use and left 25 mV rms at tt. The model's HD3 at 0.6 Vppd was -58.5 dBc at tt. Fix: the fit covers plus and minus 0.6 V differential, twice the peak at which HD3 is specified, and leaves at most 0.8 mV rms. Not fixed: the model's HD3 stays above the transistors', because its compression sits after both poles, where the circuit's Miller loop suppresses it.

## Model bench: DC sweep at a tight tolerance

At reltol 1e-6 the weak-loop DC sweep of the cores fell back to gmin stepping at most points at hot corners and took 6.5 minutes at ss_hot. Fix: reltol 1e-5 and vntol 10 nV, which moved the fitted A0 by 0.03% and vsat by 1% and takes 34 s.

## Model bench: the comparator's power-up state

The comparator deck first measured one decision of each sign, and at ss and ff the latch powered up in the state of the first decision, so Q never moved. Fix: a first decision sets the latch, and the delays are read on the next two.

## Sign-off run: time

After the core was drawn the whole `.ci/run` took 45.7 minutes on 8 cores (318 minutes of CPU), and with the model, logic and flow benches added it would have taken more. The changes, each checked against the figures it could move:

- The offset bench read thirteen operating points in each of its 150 runs. Seven serve trim_range and the read-back of a planted 3 mV offset; the trim's step and sign now come from the model bench, so the other six were dropped, with trim_range unchanged to the last digit.
- KLU serves the operating-point and AC benches as it did the transients, with the same figures (the stability bench to five digits).
- The ac, noise, hd3 and model benches set codes and trims with `alter` on the control sources instead of `alterparam` and `reset`, which parsed the whole circuit again each time (same figures). The ac bench reads each stage's own gain from its code sweep instead of sixteen more analyses.
- The system and sweep benches run with a 10 ns maximum time step (same figures to the printed digits at tt). The tone variant of the system bench stays at 5 ns, because at 10 ns its residual read 0.160 mV against 0.139 mV.
- Device bypass in the system benches saves a third of their time and moves the residual by at most 0.001 mV (0.0016 mV with the tone). In the sweep it moved code 15 against code 14 from 0.000001 to 0.01 dB, so the sweep runs without it.
- The model bench's DC sweep covers only the range its fit uses, and its tolerance is 1e-5 (see above).
- Both sign-off configurations run side by side.

`.ci/run` of commit 72e034c took 31.8 minutes (208 minutes of CPU), and with the ac bench's per-stage gains read from its code sweep, `.ci/run` of commit 0dcfa8b took 29.0 minutes (193 minutes of CPU), close under the 30-minute aim. Every operating point at ff_cold still fell back to gmin stepping, so the stability bench there (144 operating points, one before each AC analysis) took ten minutes.

CI may run on a 2-core machine within 120 minutes, and the Q channel and the offset loop will add benches, so the next aim was 130 CPU-minutes on that machine. The work moved to a faster machine, where `.ci/run` of commit fd548c7 (the code of 0dcfa8b) took 11.6 minutes on 8 cores and 76.0 CPU-minutes. The changes, each checked against the figures it could move:

- Logic gates are started at their rails and their NMOS are 0.18 um long, so operating points at ff_cold converge directly (see below). The stability bench at ff_cold took 83 and 101 s of CPU in two runs against 347 and 408 s.
- The offset, residual, ac and model decks save only the vectors they read. The noise bench's post script finds each device's part by a sorted lookup (49 s to 0.13 s). The hd3 bench has the nodesets of the other benches, sets its states with `alter` and settles for 4.0 us. One run at tt took 8.4 s of CPU against 55.8 s (noise), 9.7 against 15.7 s (residual), 3.85 against 4.8 s (offset), 36 against 45 s (hd3) and 23.6 against 25.6 s (model), with every printed figure the same.
- Tried and not kept: a 20 ns maximum time step in the system bench, `uic`, device bypass in the residual, hd3 and sweep benches, KLU in the model bench's block decks, and a 2 ns step in the hd3 bench, which moved HD5.

The four input-range rows added eight runs of the ac and stb benches, about 5 CPU-minutes. `.ci/run` of commit e54553f took 8.9 minutes on 8 cores with 59.2 minutes of user and 2.6 minutes of system time (61.8 CPU-minutes), against 70.2 for commit 92e41bd, which had the nodesets but not the longer NMOS. The same code, run again as commit b628c9f (documents only), took 76.1 CPU-minutes with the same tables, and every bench took about a fifth longer, so this machine's speed varies by that much between runs and each baseline above was measured once. Scaled by the ratio of the two machines on fd548c7 and 0dcfa8b, the two runs are 129 to 208 CPU-minutes on the machine of the last landing, so the 130 aim is not shown to be met. The fallbacks that were removed are the part of the saving that does not depend on the machine. Not fixed: the system bench (43 runs, 17 minutes of the run) and the offset bench (150 runs, 12 minutes) set the length. Each run spends about 2 s on loading the circuit, because the kit's subcircuits give every device its own copy of its model bins.

The start-up row and the input-range rows of noise and the residual added about 8 CPU-minutes, timed one run at a time from the decks of the sign-off run: 11.9 s (bias on time) and 19.8 s (bias late) a start-up run at tt, run ten times in the spec check and ten more in the fault check, 10.3 s a residual run (twelve runs), 7.5 s a noise run (four runs), and about 1 s a run for the ac bench's two operating points. `.ci/run` of commit ed4a511 took 11.5 minutes on 8 cores and 79.1 CPU-minutes (76.1 user, 2.9 system), and that of commit 5cbe817 12.3 minutes and 84.8 CPU-minutes (81.8 user, 3.0 system) with the same tables.

## Operating points at ff_cold: logic gates in a Newton two-cycle

Every operating point of the whole amplifier at ff_cold fell back to dynamic gmin stepping, with the schematic core as with the extracted one, and also with the comparator or the trim DAC taken out. The gmin-stepped solution is a true operating point: plain Newton started there converges at once. A probe written in Verilog-A (OpenVAF), which prints its node's voltage at every load, showed where plain Newton goes. While the nodesets still hold X and the outputs, the logic gates that an on nfet_01v8 of L = 0.15 um pulls low lock into a two-cycle from the third iteration to the limit, for example:

| Node at code 14 | Odd iterations | Even iterations |
|---|---|---|
| stage 1 tap 7 select_b | 0.399 V | -1.095 V |
| core 1 bank gate CCT0 | -1.543 V | 0.427 V |
| input short gate short_on | -1.690 V | 0.436 V |

A lone inverter with its input high does the same at ff, -40 C and 1.98 V at finger widths of 0.84 to 3.36 um, also with itl1 = 10000 and with reltol, abstol, vntol or gmin changed. It converges at 0.42 um, at L = 0.18 um, at -30 C, at tt and -40 C, and at ff and 27 C. A nodeset near 0 V on its output makes it converge, and one at VDD/2 or VDD does not.

Fix: every logic gate is started at the rail that its control drives it to. `scripts/gen_static_controls.py` writes these nodesets from the same params as the control lines, into `benches/static_controls.spice` for the benches built on tramp_pga and into `benches/stb_nodesets.spice` for the stability bench. The comparator's SR latch, which sat at its metastable point (0.889 V on both sides at ff_cold), is now started holding a low decision. The stability bench sets each code with `alterparam` and `reset`, once for its nine operating points, and none of its operating points falls back at any corner (144 did at ff_cold, 9 at tt and 9 at ss_hot). In back-to-back runs of `signoff sim signoff/tramp.toml stb` it took 83 and 101 s of CPU at ff_cold against 347 and 408 s before, and 94 and 111 s at tt against 92 and 116 s. One pair at each other corner gave 103, 93 and 104 s against 98, 110 and 108 s (ss_cold, ss_hot, ff_hot). At ff_cold 108 of its 130 figures moved in the last printed digit (phase margins by at most 0.0005 degrees), at tt and ss_hot two and four did, and at ss_cold and ff_hot none. The hd3 bench had no nodesets at all and fell back at every operating point at tt and ff_cold; with those of the other benches it converges directly, with the same figures.

The nodesets do not follow a state set later with `alter`, and a `reset` costs about as much as one fallback, so the ac bench still fell back at all 16 codes at ff_cold, the offset bench at its three states with the short off, the residual bench in its code sweep and the noise bench twice. The two-cycle needs an nfet_01v8 of 0.15 um length, so the NMOS of every static logic gate that sets a state (the ladders' tap and short drivers, the trim DAC's gate drive and the bank's gate drive in the drawn core) is now 0.18 um long, and the core was redrawn with them. None of those operating points falls back any more. In the sign-off runs of commits 92e41bd and e54553f the fallbacks at ff_cold went from 114 to 34 in the offset bench, from 108 to 0 in the residual bench, from 16 to 0 in the ac bench, from 2 to 0 in the noise bench and from 729 to 4 in the switch bench. In the same two runs the benches at ff_cold took 238 s against 140 s (offset, 30 runs), 147 s against 30 s (residual, 3 runs), 84 s against 19 s (model), 51 s against 7 s (switch) and 33 s against 12 s (ac), each the sum of its runs' spans from deck to last log line, with eight runs side by side. The extraction lists the core's devices in another order since the redraw, so the fixed-seed mismatch draws fall on other devices and the mismatch figures are a new set of samples (datasheet, Performance).

Not fixed:

- signoff maps a drawn cell's inner nets to their extracted names only where the deck places the cell itself, and the benches built on tramp_pga reach the cores through the included tramp_stage. `benches/code14_start.spice` therefore names the cores' bank gates in both spellings, with literal values because ngspice stops on an expression for a missing node, for code 14 only. The view that lacks a name warns.
- The offset bench's states that drive stage 2 to a rail (TRIM 0 or 63 with HALF low, and the planted 3 mV at ss_cold) start from nodesets at mid-supply and fall back at every corner, 294 times in its 150 runs. Output nodesets at the right rail let them converge in about 40 iterations, but they would need a `reset` per state, which costs 0.8 s against about 2 s for the fallback.

## Offset servo: first cuts that failed

The servo tramp_dcoc went through these failures before the version in `spice/tramp_dcoc.spice`. Each was seen in `signoff sim signoff/tramp.toml dcoc_ac` or in a single ngspice run of a deck that signoff wrote, at the corners named.

- **Internal nets named like the ports.** The first netlist buffered the code lines into nets called cc0 to cc6 and FAST into fast. SPICE names are not case-sensitive, so these were the ports CC0 to CC6 and FAST themselves: each pair of inverters became a latch on the controller's line, fighting the bench's 1 kohm driver. At tt, ss_hot and ff_hot the fast mode was on with DCOC_FAST low (a servo crossover of 232 kHz in normal mode at tt), and the operating points fell back to gmin stepping. Fix: the code lines and FAST now drive the switch gates directly, with no internal copy, and no internal net shares a port's name.
- **Common-mode current of the injector.** An NMOS injector alone sinks its 40 uA tail from the X nodes. With the loop on, the core's CMFB let both stage outputs rise by 75 mV (tt, code 0). Fix: PMOS sources put the mean current back. At W/L 0.5 they sat in triode at ff_hot and gave 14.5 uA against 19.3 uA, and at 2 um length their conductance moved the gain at 2.5 MHz by 0.03 dB a stage at ff_hot; they are now lvt, 32/4 um.
- **Feedthrough of the integrating capacitor.** With 10 pF and the amplifier's gm near 0.2 mS, the stage output's 2.5 MHz signal reached the injector through the capacitor in phase, a real loop gain of about the corner over gm/C. The gain at 2.5 MHz rose by 0.15 dB at code 0 with the loop on (tt). Fix: 5 pF, twice the amplifier's current, and a 4.1 kohm resistor in series with each capacitor, near 1/gm, which cancels the feedthrough. With 4.1 kohm the largest shift left was 0.047 dB at ff_hot, code 14, and 0.050 dB once the isolation switches below were in; 3.65 kohm balances ss_hot (0.034 dB) against ff_hot (0.041 dB).
- **A NAND for the hold.** Holding the integrator by one switch pair driven from NAND(EN, not SHORT) made the operating points with the loop on fall back to gmin stepping at ff_hot and ff_cold. Fix: two switch pairs, one on SHORT and one on EN.
- **Device count in every transient.** The first servo had transmission gates and two inverters on every code line, about 120 MOSFETs. With the loop off it made the system bench take 50 to 60 s of CPU against 31 s without the servos (tt, one ngspice run each, same deck). Fix: NMOS weight and fast switches near VDD/2, PMOS hold switches, inverters on EN and SHORT only, 57 MOSFETs. The system bench then took 28.2 s of transient analysis against 23.9 s without the servos.
- **Nodesets in the leaf.** Nodesets on the servo's string nodes, written inside the subcircuit, made the operating points with the loop on converge at every corner, but ngspice spent 2.4 times as long on iq_match (62.7 s against 25.2 s without the servos, 136 nodesets in the pair) even with the loop off, and as long again with literal values or with the same nodesets written in the deck. Fix: no nodesets in the leaf. With EN low every node of the unbiased servo is tied to a rail, so the pair's iq_match took 27.4 s. The two benches that run the loop, dcoc_ac and dcoc_step, start each servo's virtual grounds and outputs at mid-supply in the deck.
- **The step bench's fast window.** With 2 us of fast mode after the 10 mV step at code 14, the output was still 32 mV (tt) and 42 mV (ss_cold) off before the code change, because the two servos settle in cascade and each first reaches its integrating amplifier's finite gain (stage 1's output stays near -4.7 mV with the step held). Fix: the step's fast window is 6 us, five of servo 1's fast time constants at ss_cold. The code change keeps the controller's 2 us.
- **The disabled servo driven by the stage's signal.** With DCOC_EN low the strings still hung on the stage output, so the tone drove the unbiased servo's strings, switches and integrator nodes. The hd3 bench at tt then took 12,009 Newton iterations against 8,043 without the servos, over the same 4,008 time points, and `.ci/run` of commit 4b07b94 took 204 minutes of user CPU on 8 cores. Removing the switches, the strings, the injector or the integrator alone left the count near 12,000. Fix: an NMOS on each sense input, gated by DCOC_EN, isolates the servo when it is off (8,058 iterations).
