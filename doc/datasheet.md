# Tramp datasheet

Tramp is a fully differential programmable-gain amplifier for the I or Q path of a 2.4 GHz IEEE 802.15.4 low-IF receiver, and as tramp_iq a matched pair for both paths (see I/Q pair). It takes the channel filter's output at a 2.5 MHz IF and gives 0 to 42 dB of gain in 3 dB steps, set by a 4-bit code. At start-up it shorts its input, searches a 6-bit trim code that nulls its own offset, and holds it. It is built on SKY130 (sky130A) for 1.8 V.

The core tramp_core is drawn, both stages use it, and every figure of the whole amplifier is simulated with that layout extracted (capacitance only), while the ladders, the trim DAC, the comparator and the bias block are their schematics with junction areas and estimated wire loads. We call such a figure extracted. A figure marked schematic comes from a run with the core's schematic, which has no wire loads of its own, and a figure marked model comes from the real-number model, whose parameters come from block simulations at the same corner. The run behind each figure is named beside it. Most come from the sign-off run `signoff run signoff/tramp.toml` (CI, five corners, fixed-seed mismatch where the row asks for it), whose tables are left in `build/signoff/tramp/spec/`, and the drawn core's own figures from `signoff run signoff/tramp_core.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| IBIAS | current in | 10 uA pushed into the pin by the bench or the receiver's bias |
| INP, INN | analog in | Differential input from a 500 ohm source a side, common mode VDD/2 plus or minus 0.1 V |
| OUTP, OUTN | analog out | Differential output, common mode VDD/2, for 1 pF a side and the comparator |
| SEL1[7:0], SEL2[7:0] | logic in | One-hot tap select of stage 1 and stage 2 |
| CC1[6:0], CC2[6:0] | logic in | Thermometer compensation lines of each stage |
| TRIM[5:0] | logic in | Trim code, a larger code moves OUTP - OUTN down |
| HALF | logic in | Half-step cell, high during the search |
| SHORT | logic in | Input short, high during calibration |
| CLK | logic in | Comparator clock, 4 MHz from the bench |
| CMP_EN | logic in | Enables one comparator decision |
| COMP | logic out | Comparator decision, high when OUTP was above OUTN |
| DCOC_EN | logic in | Continuous offset loop on (see Continuous offset loop), static |
| DCOC_FAST | logic in | Offset loop's fast mode, from the controller |

Every logic input enters through a transistor inverter inside the IP. The controller `tramp_ctrl` drives all the logic inputs from CLK, RST_N (active low), GAIN[3:0] and COMP, and raises CAL_DONE when calibration ends. Its second comparator input COMP_Q and trim output TRIM_Q serve the Q channel of the pair, and a single channel ties COMP_Q to COMP.

## Gain law

A code c from 0 to 14 sets stage 1 to k1 = min(c, 7) steps and stage 2 to k2 = c - k1, so that gain is taken in the first stage first, where it helps noise. Code 15 decodes exactly as code 14. Each stage's gain is 3k dB, set by the tap of a res_high_po string that the OTA's input sees through a switch carrying no signal current. Stage 1's taps count the 500 ohm source, stage 2's do not.

| Code | 0 | 1 | ... | 7 | 8 | ... | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| k1, k2 | 0, 0 | 1, 0 | | 7, 0 | 7, 1 | | 7, 7 | 7, 7 |
| Nominal gain (dB) | 0 | 3 | | 21 | 24 | | 42 | 42 |

Each stage's Miller capacitance follows its code through seven switched MIM branches, so that Cc stays proportional to the feedback factor and every code crosses over between 15.8 and 17.7 MHz at tt (13 pF of Miller capacitance per unit of feedback factor). The droop at 2.5 MHz is then nearly the same at every code and cancels in the steps.

## Gain network

Each side of a stage is one res_high_po string (w = 1.41 um) from the stage input to the stage output. Tap k sits where the resistance from the tap to the output is 10^(3k/20) times the resistance from the driving source to the tap, the 500 ohm source resistance included in stage 1. A segment between two taps is a run of equal pieces near 1.1 kohm in stage 1 and 2.2 kohm in stage 2, so every piece carries the same share of contact-head resistance and the ratios follow the body over corners. The strings are 32997 ohm (stage 1) and 60006 ohm (stage 2) a side.

For tap k, selected when the stage takes k steps, the table gives the tap's fraction of the string counted from the input pin and the segment between the tap and the next one toward the input pin (the input pin itself for tap 7). The resistances are the kit model's at tt and 27 C, contact heads included, and the fractions are computed from them. The steps that the amplifier makes come from the ac bench (rows gain_step_min and gain_step_max).

| Tap k | Ideal stage gain | Stage 1 tap fraction | Stage 1 segment (ohm) | Stage 2 tap fraction | Stage 2 segment (ohm) |
|---|---|---|---|---|---|
| 0 | 0 dB (1.000) | 0.4926 | 3 x 955 | 0.5000 | 2 x 2565 |
| 1 | 3 dB (1.413) | 0.4058 | 2 x 1351 | 0.4145 | 2 x 2420 |
| 2 | 6 dB (1.995) | 0.3239 | 2 x 1206 | 0.3338 | 2 x 2159 |
| 3 | 9 dB (2.818) | 0.2508 | 2 x 1024 | 0.2619 | 2 x 1834 |
| 4 | 12 dB (3.981) | 0.1887 | 1668 | 0.2007 | 2986 |
| 5 | 15 dB (5.623) | 0.1381 | 1312 | 0.1510 | 2350 |
| 6 | 18 dB (7.943) | 0.0984 | 1005 | 0.1118 | 1799 |
| 7 | 21 dB (11.22) | 0.0679 | 2 x 1121 | 0.0818 | 2 x 2455 |
| Tap 0 to output | | | 15 x 1116 | | 13 x 2308 |

Every tap switch of both ladders and the calibration short is a transmission gate of lvt devices (tap: NMOS 12/0.35 um with PMOS 24/0.35 um, short: NMOS 320/0.35 um with PMOS 800/0.35 um). The tap sits between the input common mode and the OTA's output common mode, VDD/2, so it stays inside the input range. We state that range as VDD/2 plus or minus 0.1 V. Lower down the OTA sets the range, whose tail loses its headroom at ss while stage 1's summing node follows the input common mode (see Input common-mode range). A narrower range would not make the switches smaller, because neither half conducts well 50 to 100 mV above mid-supply at ss_cold, and that gap sets both widths. The PMOS half is twice the NMOS width for the same reason, and the on switch's gate-to-channel capacitance adds about 100 fF to the summing node. That lowers stage 2's feedback pole and costs about 6 degrees of phase margin at code 0.

The bench `switch_ron` sweeps the common mode over the stated range with a small test current and reads each selected switch's on-resistance. Rows switch_tap_ron (at most 1 kohm) and input_short_pass (at most 3% of the source EMF passed by the short) hold it at every corner in CI. The table gives the worst over the range and over both ladders, from `signoff sim benches/crossings.toml switch_ron --corner CORNER` on the schematic (the switches are not drawn).

| Corner | Tap switch (ohm) | Input short (ohm) | EMF passed by the short |
|---|---|---|---|
| ss_cold (1.62 V, -40 C) | 876 | 27.6 | 2.7% |
| ff_hot at 1.62 V (85 C) | 347 | 10.8 | 1.1% |
| ss, res and cap low, 85 C | 544 | 16.7 | 1.6% |
| ff, res and cap high, -40 C | 169 | 5.5 | 0.5% |

## Calibration

After reset the controller shorts the input, forces code 14, sets TRIM to 32 and raises HALF. It waits 8 clocks, then tries each bit from bit 5 down: the trial bit is set, the amplifier settles for 4 clocks, the comparator decides once, and the bit is kept while OUTP is still above OUTN. HALF shifts the trim by half a step during the search and is released at the end, so the held code is the nearest level and the residual lies within half a step. Calibration ends 38 clocks after reset (9.5 us at 4 MHz, CAL_DONE at 10.35 us in the system bench with reset released at 1 us). GAIN is ignored until CAL_DONE. DCOC_FAST rises with CAL_DONE and stays high for 8 clocks (2 us), and every later change of the applied code raises it again on the edge that loads the new SEL and CC lines, restarting the count if it is still high. GAIN moving between 14 and 15 changes no code and leaves it low, and reset clears it at once.

![One calibration on the model at tt, 3 mV input offset: output, trim code and CAL_DONE](img/calibration.png)

The waveform is one calibration of the controller around the real-number model at tt, drawn by `scripts/record_calibration.py` in `make record-calibration` (see Records on the model).

## Start-up

The bench `startup` powers the whole amplifier up in the state that reset sets (code 14, TRIM 32, HALF and SHORT high, comparator idle). The supply and every control line rise from 0 to their levels in 3 us, and the transient starts with every node at 0 V. The 10 uA bench bias rises over 3 us as well, either together with the supply or from 13 us, 10 us after the supply is up, as it does from a reference that starts later (parameter bias_start, 0 or 13 us). The run then checks that the amplifier is live:

| Check | Rule |
|---|---|
| Settled | from the moment the supply and the bias are both within 1% of their final values, every stage output comes within 5 mV of its value in the reset state (the last microsecond before SHORT falls, 8 us later) |
| Common mode | both stages' outputs within 0.1 V of VDD/2 in the reset state |
| Supply current | within 10% of the operating point of the same state, which the same run simulates first |
| Gain | 3 us after SHORT falls, a 1 mV differential step at the source moves stage 1's output by 21 dB and stage 2's by 21 dB of stage 1's, each within 1 dB |

startup_pass is 1 when all four hold, and the project row startup_pass holds it at every corner with both bias cases. The reset state's figures are the same in both cases, and the table gives the worst of the two settling times.

| Corner | Settled after supply and bias (us) | Stage 1, stage 2 common mode (V) | Stage 2 differential (mV) | Supply current, operating point and transient (mA) | Stage 1, stage 2 gain (dB) | startup_pass |
|---|---|---|---|---|---|---|
| tt (VDD/2 = 0.90 V) | 0.08 | 0.894, 0.943 | -18.6 | 2.150, 2.150 | 20.67, 20.82 | 1, 1 |
| ss_cold (0.81 V) | 0 | 0.821, 0.863 | -17.8 | 2.019, 2.019 | 20.88, 20.84 | 1, 1 |
| ss_hot (0.81 V) | 0.07 | 0.825, 0.872 | -21.8 | 2.094, 2.094 | 20.87, 20.80 | 1, 1 |
| ff_cold (0.99 V) | 0.03 | 0.988, 1.032 | -15.8 | 2.194, 2.194 | 20.41, 20.83 | 1, 1 |
| ff_hot (0.99 V) | 0.14 | 0.991, 1.042 | -16.6 | 2.234, 2.234 | 20.26, 20.74 | 1, 1 |

The figures are from the sign-off run of commit ed4a511. The outputs follow the ramps, so they are within 5 mV of their final values by the time the supply and the bias are in range, and the current in the transient equals the operating point to within 0.0001%: the amplifier powers up into the operating point that the DC solution finds, with the bias on time and late. Stage 1's gain reads up to 0.74 dB low at ff_hot, against 0.53 dB low in the ac bench's tap figure (tap1_k7_err_db, with stage 2 at code 0), because at code 14 stage 2's input, the 4.9 kohm between its input pin and its tap, loads OTA 1 more, and OTA 1's gain is least at ff_hot. A copy of tramp_pga with stage 1's bias pin on a net that nothing drives (the planted fault `tests/faults/pga_stage1_bias_open.patch`) keeps its outputs near VDD/2, which passed the first version of this bench, and now reads -18.0 to -18.2 dB for stage 1 at every corner and fails (fault check of the same run). At tt one run takes 11.9 s of CPU with the bias on time and 19.8 s with it late (its deck from the sign-off run, run again alone by ngspice).

Every operating point of the whole amplifier once fell back to gmin stepping at ff_cold. This came from the simulator and not from a second state of the circuit: on a logic gate pulled low by an nfet_01v8 of 0.15 um length, at ff and -40 C, Newton's iterations alternate between two points and never settle. The logic NMOS of the ladders' tap and short drivers, of the trim DAC's gate drive and of the bank's gate drive are therefore 0.18 um long, and the benches start every logic gate at the rail that its control drives it to. The comparator's clocked gates (enable, clock, keeper, fire and SR latch) keep their 0.15 um NMOS. They are clocked, and the benches start them in the comparator's idle state. The gates hold static levels, and no figure without mismatch moved by more than 0.02%, except the residual with the tone during calibration (see Performance). In the sign-off run of commit e54553f the operating points that still fall back are those of the offset bench that drive stage 2 to a rail (TRIM 0 or 63 with HALF low, and the planted 3 mV at ss_cold), 294 in its 150 runs, four in the switch bench at ff_cold and two in each system bench at ss_cold.

## Performance

Worst values over the five corners (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C, with resistor and capacitor corners to match), all extracted, from the sign-off run of commit 21a3fa5 on a clean clone (`.ci/run` with an empty HOME), which ended in SIGNOFF PASS for both configurations. Every row runs the channel with its offset servos in place and DCOC_EN low unless it names the loop. The signoff report labels the analog rows "met on the schematic", because the ladders, the trim DAC, the comparator and the bias blocks are still simulated from their netlists. Its notes list those leaves, and tramp_core is not among them. The subsections below that name an earlier run (commits ed4a511, 5cbe817 or e54553f) were taken before this release sized the bias chain for the I/Q pair. Against the run of ed4a511 the rows without mismatch moved by at most 1.7 degrees in a margin, 1% in bandwidth and 0.01 mV in the residual with the tone, and the supply by 0.04 mA, so those tables were not retaken.

| Figure | Specification | Worst, extracted | Where |
|---|---|---|---|
| Gain step at 2.5 MHz, codes 0 to 14 | 3.0 +- 0.4 dB | 2.85 to 2.99 dB | ff_hot, ss_cold |
| -3 dB bandwidth, every code | at least 4 MHz (stretch 6) | 7.18 MHz | ss_hot |
| -3 dB bandwidth, source common mode at VDD/2 +- 0.1 V | at least 4 MHz (stretch 6, project rows) | 6.70 MHz | ss_hot, 0.1 V low |
| Loop phase margin, both stages, every code | at least 45 deg | 61.8 deg | ff_hot |
| Loop phase margin over the input range | at least 45 deg (project row) | 70.2 deg | ss_hot, 0.1 V high |
| Common-mode loop phase margin | at least 45 deg | 67.0 deg | ss_cold |
| Common-mode loop phase margin over the input range | at least 45 deg (project row) | 63.4 deg | ss_cold, 0.1 V low |
| Residual offset at code 14, controller acting, 30 samples | at most 0.6 mV | 0.33 mV | tt, sample 1 |
| Residual offset, controller acting, 3 samples a corner | at most 0.6 mV | 0.33 mV | tt, sample 1 |
| Residual offset, 4.8 mVppd tone during calibration | at most 0.6 mV | 0.13 mV | tt |
| Residual offset at code 14, search by operating points | at most 0.6 mV | 0.28 mV (tt), 0.30 mV (3 samples a corner) | tt sample 22, ff_hot sample 1 |
| Residual offset at code 14, search by operating points, source common mode at VDD/2 +- 0.1 V, 3 samples | at most 0.6 mV (project row) | 0.24 mV | ss_cold, 0.1 V low, sample 1 |
| Untrimmed offset sigma over one-sided trim range | at most 0.25 | 0.195 | ff_cold |
| Input noise at 2.5 MHz, code 14 | at most 25 nV/rtHz | 14.5 nV/rtHz | ss_hot |
| Input noise, source common mode at VDD/2 +- 0.1 V | at most 25 nV/rtHz (project row) | 14.7 nV/rtHz | ss_hot, 0.1 V low |
| HD3 at 0.63 Vppd output, code 14 | at most -40 dBc (stretch -50) | -73.3 dBc | ss_hot |
| Supply current after calibration | at most 4.5 mA at tt | 2.19 mA | tt |
| Step error in the sixteen-code transient | at most 0.4 dB | 0.11 dB | tt |
| Gain of code 15 against code 14 | at most 0.1 dB | 0.000004 dB | tt |
| Start-up from a supply ramp, bias on time and 10 us late: settled, each stage's gain within 1 dB, supply current within 10% | startup_pass = 1 (project row) | 1 at every corner, both cases | |
| Tap switch on-resistance over the input range | at most 1 kohm (project row) | 876 ohm | ss_cold |
| Source EMF passed by the input short | at most 3% (project row) | 2.7% | ss_cold |
| Model against transistors, gain at 2.5 MHz, every code | at most 0.3 dB | 0.077 dB | ss_hot |
| Model against transistors, -3 dB bandwidth, every code | at most 10% (project row) | 8.07% | tt |
| Model's own smallest step | at least 2.6 dB (project row) | 2.85 dB | ff_hot |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0 of 2,793 checks, 0 of 47 bits | Icarus |
| Controller after the stock flow: violations, setup and hold slack | 0, at least 0, at least 0 | 0, 195.6 ns, 0.23 ns | slow, fast |
| I/Q pair: image rejection, codes 0 to 14 at 1.3, 2.5 and 3.7 MHz | at least 35 dB (stretch 40, project rows) | 39.4 dB (30 samples at tt), 38.9 dB (3 samples a corner), stretch missed | tt sample 1, ss_cold sample 1 |
| I/Q pair: larger residual of the two channels after the pair's calibration | at most 0.6 mV (project rows) | 0.21 mV (3 samples at tt), 0.15 mV (other corners) | tt sample 3, ss_hot |
| I/Q pair: supply current | at most 4.5 mA at tt (project row) | 4.36 mA | tt sample 3 |
| I/Q pair: start-up from a supply ramp, both channels live | startup_iq_pass = 1 (project row) | 1 at every corner, both cases | |
| Offset loop: overall low corner, codes 0 to 14 | at most 100 kHz (project row) | 79.0 kHz | ff_hot |
| Offset loop: gain change at 2.5 MHz, loop on against off | at most 0.05 dB (project row) | 0.041 dB | ff_hot, code 14 |
| Offset loop: servo phase margin, normal and fast | at least 60 deg (project rows) | 91.8 deg, 89.7 deg | ff_hot |
| Offset loop: output DC after a 10 mV source step, code 14, and settled at code 0 | at most 10 mV (project rows) | 2.66 mV, 0.66 mV | ss_cold |
| Offset loop: output DC 2 us after a 12 dB code change in fast mode, from its settled value | at most 10 mV (project row) | 0.94 mV | ss_cold |
| Offset loop: output DC at every code, trim held, 3 samples at tt | at most 10 mV (project row) | 3.43 mV | sample 2, code 14 |
| Offset loop: noise change, HD3, image rejection (10 samples) at tt | at most 1 nV/rtHz, -40 dBc, at least 35 dB (project rows) | 0.14 nV/rtHz, -79.1 dBc, 39.5 dB | tt |
| Offset loop: start-up with DCOC_EN high, integrators held | startup_dcoc_pass = 1 (project row) | 1 at every corner | |

The residual figures depend on which mismatch each device draws. Commit e54553f lengthened the logic NMOS of the ladders, the trim drive and the bank drive from 0.15 to 0.18 um (see Start-up). The extraction then lists the core's devices in another order, so the fixed-seed draws fall on other devices and the samples after that commit are a different set, not a change of the design. With the earlier set the worst residual was 0.30 mV at tt and 0.22 mV at the other corners and trim_range 0.127, and with the present set they are 0.26 mV, 0.38 mV and 0.147. Of the figures without mismatch only the residual with the tone during calibration moved by more than 0.02% (0.137 to 0.138 mV at tt). The redraw with the two-finger bias diode (commit 111db33) changed the order again, and the present samples are a third set: the untrimmed sigma reads 3.2 to 3.3 mV over the corners and trim_range 0.195. On the core's schematic, whose device order did not change, the offset bench gave trim_range 0.1034 with the new bias chain and 0.1025 with the old one (30 samples at tt each), so the rise belongs to the samples.

Further figures printed by the benches at each corner, extracted, from the sign-off run of commit ed4a511 (before the bias chain change):

| Corner | Trim range at calibration (mV, one-sided) | Trim LSB at core 1 (mV) | Untrimmed sigma at calibration (mV) | Noise (nV/rtHz) | OTA 1 thermal / flicker (nV/rtHz) | Stage 1 string (nV/rtHz) | Crossover, both stages (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 19.8 | 0.468 | 2.52 | 12.1 | 7.0 / 1.6 | 9.5 | 15.8 to 17.7 |
| ss_cold | 18.0 | 0.432 | 2.47 | 11.2 | 5.8 / 1.5 | 9.3 | 15.8 to 17.8 |
| ss_hot | 22.3 | 0.542 | 2.47 | 14.6 | 8.5 / 1.7 | 11.5 | 12.1 to 13.8 |
| ff_cold | 17.4 | 0.398 | 2.57 | 9.6 | 5.4 / 1.4 | 7.6 | 20.6 to 23.5 |
| ff_hot | 20.9 | 0.487 | 2.57 | 12.9 | 8.1 / 1.6 | 9.8 | 16.0 to 18.2 |

The trim range and the untrimmed sigma are the mean and the sigma over the 30 mismatch samples of the offset bench. Both are read with the input short on, as the controller sees them, and referred to the input through stage 1's gain with the input open, so they sit about 20% above the same figures read with the short off, where the 500 ohm source is in stage 1's taps (design review DR-6). Read that way, in the offset bench of commit c592b4a, the sigma was 2.2 mV at every corner. Their ratio is the row trim_range. The trim LSB is the model bench's, at core 1's input, from the trim DAC and core 1 simulated together without mismatch. The noise breakdown is printed by the noise bench's post script at every corner.

### Input common-mode range

The source's common mode may sit anywhere within VDD/2 plus or minus 0.1 V. Stage 1's summing node follows it, and so does the source of OTA 1's input pair, so at the low end of the range OTA 1's NMOS tail has the least headroom. It is least at the slow corners with 1.62 V. The first drawn OTA drew its 220 uA tail current from a 44/1 um device, and with the source 0.1 V low that tail left saturation at ss and the bandwidth fell close to the 6 MHz stretch. Every NMOS mirror of the OTA now runs at half that current density (bias diode 4/1 um a finger, tail 88/1 um, sinks 160/1 um, CMFB tails 8/1 um) at the same currents (the diode has since become two fingers at 20 uA, see I/Q pair), which lowers the tail's saturation voltage at ss_cold from 0.145 to 0.104 V. With the source 0.1 V low at ss_cold the tail still sits at 0.071 V at code 14, 34 mV inside triode, but it carries 149 uA instead of 128 uA and the bandwidth keeps 10% above the stretch.

The ac and stb benches take the source common mode as the parameter vcm_shift, and the stability bench judges both stages' output common mode against VDD/2, whatever the input. The project rows bandwidth_input_range, bandwidth_input_range_stretch, phase_margin_input_range and cm_phase_margin_input_range run both benches with the source 0.1 V below and above VDD/2 at ss_cold and ss_hot in CI. The table gives the lowest figure over the sixteen codes and both stages, before the change (extracted core of commit fd548c7, `signoff sim signoff/tramp.toml BENCH --corner CORNER --at vcm_shift=...`) and after it (sign-off run of commit e54553f).

| Corner, source common mode | Bandwidth before (MHz) | Bandwidth after (MHz) | Phase margin before, after (deg) | CM phase margin before, after (deg) |
|---|---|---|---|---|
| ss_cold, VDD/2 - 0.1 V | 6.93 | 7.71 | 75.6, 74.9 | 55.5, 65.6 |
| ss_cold, VDD/2 | 8.33 | 8.71 | -, 74.6 | 57.1, 68.8 |
| ss_cold, VDD/2 + 0.1 V | 8.73 | 8.95 | 74.8, 74.5 | 57.6, 70.3 |
| ss_hot, VDD/2 - 0.1 V | 6.03 | 6.64 | 71.1, 70.4 | 65.3, 73.5 |
| ss_hot, VDD/2 | 6.76 | 7.10 | -, 70.3 | -, 74.2 |
| ss_hot, VDD/2 + 0.1 V | 7.02 | 7.23 | 70.7, 70.3 | 65.1, 74.3 |

A dash marks a figure that was not taken before the change. The common-mode margin before at ss_cold and VDD/2 is that of the sign-off run of commit 72e034c, which has the same core. The mirrors at half density are twice as wide, so the OTA grew by 6 um in height (see Drawn core).

The ac bench prints the tail's state and both stages' output common mode for every source common mode it runs, at codes 0 and 14, from an operating point before each of those codes' AC analyses. The tail current is read as the sum of the input pair's currents, on copies of the two devices outside the amplifier whose terminals are set to the pair's voltages, and its share is of the nominal 22 units of 10 uA. A copy of the tail device on the bias line IB1 gives the saturation voltage, which the bench prints only while that copy carries the pair's current within 2%, so a tail that is not on IB1 shows as a missing figure. At code 14 stage 1's summing node sits closest to the source, so the tail has least room there. The table gives code 14, extracted, from the sign-off run of commit 5cbe817, where the tail current is first read from the input pair, with the noise and the residual that the project rows noise_input_range and residual_input_range hold at both ends (the residual is the worst of three mismatch samples, and the figures at VDD/2 are those of the rows noise and residual_search_corners).

| Corner, source common mode | Tail VDS, saturation voltage (V) | Tail current (uA), share of 220 uA | Stage 1, stage 2 output common mode from VDD/2 (mV) | Noise (nV/rtHz) | Residual at code 14 (mV) |
|---|---|---|---|---|---|
| ss_cold, VDD/2 - 0.1 V | 0.071, 0.104 | 149, 0.68 | -38, +38 | 11.19 | 0.140 |
| ss_cold, VDD/2 | 0.142, 0.104 | 187, 0.85 | +11, +53 | 11.17 | 0.203 |
| ss_cold, VDD/2 + 0.1 V | 0.220, 0.104 | 195, 0.89 | +23, +55 | 11.19 | 0.224 |
| ss_hot, VDD/2 - 0.1 V | 0.120, 0.154 | 173, 0.79 | -24, +54 | 14.73 | 0.250 |
| ss_hot, VDD/2 | 0.194, 0.154 | 197, 0.90 | +15, +62 | 14.55 | 0.203 |
| ss_hot, VDD/2 + 0.1 V | 0.271, 0.154 | 204, 0.93 | +26, +64 | 14.54 | 0.140 |
| tt, VDD/2 | 0.269, 0.131 | 204, 0.93 | -6, +43 | 12.1 | |

Even at VDD/2 the tail reaches only 85 to 93% of its nominal current, because its drain sits far below the bias diode's. With the source 0.1 V low it is inside triode at both slow corners, 34 mV under its saturation voltage, and stage 1's CMFB takes up the lost current, so stage 1's output common mode falls by about 50 mV. Noise and the residual stay far inside their limits, because the ladder's thermal noise dominates and the trim search nulls whatever offset the lower gm1 leaves.

A redesign that keeps the tail in saturation was simulated on the schematic core and not adopted in this release. A wider input pair (80/0.5 um) in a p-well tied to the tail, an 18-unit tail and 18/0.5 um loads keep the tail 12 mV (ss_cold) and 35 mV (ss_hot) above its saturation voltage with the source 0.1 V low, with gm1 within about 3% of today's. It halves the bandwidth lost over the input range but costs about 5 degrees of phase margin (57.5 degrees at ff_hot on the schematic), because the larger pair loads the summing node, and it needs a deep n-well under the pair. Every row already holds at the low end, so the change waits for the next redraw of the core. The candidates and their figures are in the design failures.

### Output common mode

Stage 2's output sits 43 mV above VDD/2 at tt after calibration, and stage 1's 6 mV below (system bench, `cm1_from_mid_mv` and `cm2_from_mid_mv`), with the same core. Each first-stage load must carry half of its tail's current, 102 uA at tt. At balance each CMFB branch carries 18.3 uA, and the loads, at 5.0 times their diode's current at their own lower drain voltage, give only about 92 uA a side. Stage 2's CMFB pair must therefore move 2 uA a side, which at its degenerated transconductance of 0.094 mS takes 42 mV at the sense node. In stage 1 the trim DAC at mid-scale puts 25.6 uA into the X nodes, so its loads need only 89 uA, and the error is 7 mV the other way. These currents come from an operating point of the schematic core in the reset state at tt (`signoff sim` with `--schematic`, reading the OTA's device currents), which is not a bench of the project. Over the corners and mismatch samples of the system bench, stage 2's output common mode lies 23 to 68 mV above VDD/2, and the rows that depend on the output swing (hd3 and hd3_swing) hold with it.

### Residual at every code

The controller trims at code 14, where stage 2's offset is divided by stage 1's 21 dB. At lower codes that division shrinks, so the residual referred to the input grows as the gain falls, while the output offset stays small. The residual bench runs the same search by operating points and then reads every code with that trim held (30 samples at tt and 3 at every other corner). The worst over samples and corners, extracted, from the sign-off run of commit ed4a511:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Residual (mV, input) | 10.04 | 7.08 | 5.00 | 3.52 | 2.46 | 1.73 | 1.20 | 0.82 | 0.68 | 0.59 | 0.51 | 0.46 | 0.42 | 0.39 | 0.38 |

All of them come from ff_hot sample 1. Before calibration the input-referred offset has a sigma of 2.5 to 2.6 mV over the corners as the offset bench reads it with the short on (30 samples), and 2.2 mV read with the short off in the offset bench of commit c592b4a. At code 0 a 10 mV input residual is 10 mV at the output, well inside the swing. The specification limits only code 14.

### Offset drift after calibration

The controller trims once, at start-up, and the trim is then held while the die may move anywhere from -40 to 85 C. The drift bench (`benches/drift.sp`, in its own configuration `benches/drift.toml`, outside CI) runs the residual bench's search by operating points at code 14 and 27 C. It then holds the found code, releases the short and the half step, and reads the input-referred residual at code 14 at 27, -40 and 85 C, changing the simulator's temperature within the run so that every sample keeps its mismatch. Its samples are the residual bench's at tt: the trim codes and the residuals at 27 C are the same, sample by sample. The residual is signed (positive with OUTP above OUTN), and the drift is its change from 27 C over the change in temperature.

`make record-drift` runs `signoff sim benches/drift.toml drift --corner tt --samples 30` and `scripts/record_drift.py`, which writes the table. The figures are from that command on commit ed4a511, extracted, at tt with the fixed seeds 1 to 30. The whole record takes about 3 CPU-minutes.

| Temperature | Residual mean (mV) | Residual sigma (mV) | Worst residual (mV) | Drift from 27 C, mean (uV/C) | Drift sigma (uV/C) | Worst drift (uV/C) |
|---|---|---|---|---|---|---|
| 27 C | -0.012 | 0.145 | -0.264 (sample 16) | | | |
| -40 C | -0.077 | 0.274 | -0.712 (sample 16) | 0.97 | 3.72 | 9.48 (sample 19) |
| 85 C | 0.039 | 0.253 | 0.651 (sample 19) | 0.87 | 3.30 | 8.40 (sample 19) |

The worst residual grows from 0.26 mV at 27 C to 0.71 mV at -40 C and 0.65 mV at 85 C, so 2 of the 30 samples leave the specification's 0.6 mV once the temperature has moved (`signoff/pending`, offset_drift). The specification's rows judge the residual after a calibration at each corner, where it stays at or below 0.38 mV. The drift follows the trim code. The trim current is set by IBIAS, while its step at the input is that current over gm1, which falls as the temperature rises (design review DR-2). The bench prints the step at each temperature, 0.44 to 0.48 mV at -40 C, 0.50 to 0.54 mV at 27 C and 0.55 to 0.59 mV at 85 C over the samples, so a sample trimmed far from mid-scale drifts most: sample 19, at code 21, moves by 0.49 mV from 27 to 85 C. A straight-line fit over the 30 samples gives 0.90 uV/C (towards -40 C) and 0.80 uV/C (towards 85 C) for every code between the sample's trim and code 31.4. This is the figure that the continuous offset loop will be judged against.

![Gain per code and steps at every corner](img/gain_steps.png)

![Bandwidth per code and loop phase margin of both stages at every corner](img/bandwidth_margin.png)

The plots are drawn by `scripts/plot_datasheet.py` from the logs of the sign-off run of commit ed4a511, before the bias chain change. They were not redrawn, because matplotlib is not installed on the machine of this release.

## I/Q pair

A low-IF receiver takes its channel from the I and Q paths together, so Tramp ships as a pair as well as a single channel. The top level tramp_iq (`spice/tramp_iq.spice`) holds two identical tramp_pga channels and a bias splitter, tramp_bias_iq, that turns one 10 uA reference into one 10 uA per channel. The channels share GAIN's decoded lines (SEL1, SEL2, CC1, CC2), HALF, SHORT, CLK and CMP_EN. Each keeps its own comparator and its own trim code, and the two share no summing node, so one channel's trial bit never moves the other's decision. Both channels use the same drawn and extracted tramp_core.

```
                 +---------------------- tramp_iq ----------------------+
 INP_I, INN_I ---|--> tramp_pga (I) --> OUTP_I, OUTN_I      COMP_I -----|--> tramp_ctrl COMP
                 |        ^ IBIAS_I                                     |
 IBIAS ----------|--> tramp_bias_iq                                     |
                 |        v IBIAS_Q                                     |
 INP_Q, INN_Q ---|--> tramp_pga (Q) --> OUTP_Q, OUTN_Q      COMP_Q -----|--> tramp_ctrl COMP_Q
                 |  shared: SEL1 SEL2 CC1 CC2 HALF SHORT CLK CMP_EN     |
                 |  own:    TRIM_I[5:0] <-- TRIM, TRIM_Q[5:0] <-- TRIM_Q|
                 +------------------------------------------------------+
```

| Pin of tramp_iq | Direction | Function |
|---|---|---|
| VDD, VSS | supply | as the single channel |
| IBIAS | current in | 10 uA for the pair, pushed into the pin |
| INP_I, INN_I, INP_Q, INN_Q | analog in | each channel's input, as INP and INN |
| OUTP_I, OUTN_I, OUTP_Q, OUTN_Q | analog out | each channel's output, as OUTP and OUTN |
| SEL1[7:0], SEL2[7:0], CC1[6:0], CC2[6:0], HALF, SHORT, CLK, CMP_EN | logic in | shared by both channels |
| TRIM_I[5:0], TRIM_Q[5:0] | logic in | each channel's trim code |
| COMP_I, COMP_Q | logic out | each channel's comparator decision |
| DCOC_EN, DCOC_FAST | logic in | shared by both channels' offset servos (see Continuous offset loop) |

The controller tramp_ctrl has a second comparator input and a second trim register, and an output that speeds up the offset servos:

| Port of tramp_ctrl | Direction | Function |
|---|---|---|
| COMP | in | I channel's comparator (the single channel's) |
| COMP_Q | in | Q channel's comparator, tied to COMP on a single channel |
| TRIM[5:0] | out | I channel's trim, 32 in reset |
| TRIM_Q[5:0] | out | Q channel's trim, 32 in reset |
| DCOC_FAST | out | Offset servos' fast mode, high for 8 clocks from CAL_DONE and from every change of the applied code, low in reset and during calibration |

Both trims are searched in the same 38 clocks. At each trial bit both comparators decide at the same clock edge, and TRIM keeps or clears its bit from COMP while TRIM_Q does so from COMP_Q. The d_cosim wrapper presents 8 input bits and two output vectors of 23 and 24 bits, since the shim's bit masks are int and no vector may exceed 31 bits.

### Bias splitter

The splitter's input diode and its NMOS copy are 24/12 um, and the PMOS reference and the two channel sources are 64/8 um (W/L 8, two fingers). The NMOS step is common to both channels, so only the two PMOS sources separate I from Q. The record bench `benches/bias_chain.sp` (configuration `benches/bias_chain.toml`, outside CI, `signoff sim benches/bias_chain.toml bias_chain`) places the splitter, both channels' tramp_bias and copies of core 1's bias diode and tail. On commit a3761c7 it gave these shares of the nominal currents, and with 100 mismatch samples at tt an I to Q difference of 0.33% sigma out of the splitter and 2.7% sigma between the two channels' core 1 tails.

| Corner | Splitter output, share of 10 uA | Splitter reference gate (V) | tramp_bias trim sink, share of 10 uA |
|---|---|---|---|
| tt | 0.992 | 0.573 | 0.986 |
| ss_cold | 0.969 | 0.301 | 0.960 |
| ss_hot | 0.987 | 0.457 | 0.981 |
| ff_cold | 0.997 | 0.679 | 0.989 |
| ff_hot | 1.007 | 0.837 | 1.002 |

### Image rejection

With a gain ratio g of Q to I and a phase difference p, the image leaks in at IRR = 10 log10((1 + 2g cos p + g^2) / (1 - 2g cos p + g^2)). For small errors this is 20 log10(2 / sqrt(e^2 + p^2)), with e = g - 1 and p in radians. 35 dB allows a gain difference of 0.31 dB or a phase difference of 2.0 degrees alone, and 40 dB allows 0.17 dB or 1.15 degrees.

The bench iq_match runs AC of tramp_iq at 1.3, 2.5 and 3.7 MHz (the band edges and the IF) at codes 0 to 14, code 15 being code 14, after setting each channel's trim at code 14. The trim is interpolated from two operating points, not searched in six: on five mismatch samples at tt it gave the search's code or the next one, and IRR moved by at most 0.03 dB. Every device of both channels and of the splitter draws its own mismatch from the kit's combined models, MOSFETs, res_high_po (body and contact head) and cap_mim_m3_1 alike. The 500 ohm source resistors, the 1 pF loads and the control lines are ideal. The project rows iq_image_rejection (30 samples at tt) and iq_image_rejection_corners (3 samples at every corner) hold IRR at 35 dB or more, with stretch rows at 40 dB. From the sign-off run of commit 9b7cd6d, extracted, worst over the 42 runs:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Worst IRR (dB) | 42.0 | 41.9 | 41.5 | 40.9 | 42.1 | 42.0 | 40.9 | 41.9 | 41.4 | 41.4 | 40.9 | 41.2 | 41.8 | 40.9 | 40.9 |
| At (MHz) | 3.7 | 3.7 | 3.7 | 3.7 | 3.7 | 3.7 | 1.3 | 3.7 | 3.7 | 3.7 | 3.7 | 3.7 | 3.7 | 3.7 | 3.7 |
| Largest gain difference (dB) | 0.108 | 0.110 | 0.112 | 0.120 | 0.105 | 0.138 | 0.157 | 0.140 | 0.147 | 0.147 | 0.156 | 0.151 | 0.141 | 0.154 | 0.155 |
| Largest phase difference (deg) | 0.82 | 0.83 | 0.84 | 0.87 | 0.84 | 0.83 | 0.83 | 0.84 | 0.84 | 0.85 | 0.85 | 0.89 | 0.90 | 0.90 | 0.87 |

Every worst case is a tt sample (samples 17, 21 and 24). The worst IRR is 40.86 dB (tt sample 21, code 6 at 1.3 MHz, set by a gain difference of 0.157 dB), the median over the 30 samples at tt is 44.7 dB, and the worst at the other corners is 42.84 dB (ss_cold sample 2). At tt the phase difference at 3.7 MHz has a sigma of 0.33 to 0.35 degrees over the codes and the gain difference at 2.5 MHz 0.046 dB (code 0) to 0.069 dB (code 14). Both the 35 dB rows and the 40 dB stretch rows are met in this run. The stretch holds by 0.86 dB only, so another sample set can miss it.

The offset servos of the continuous offset loop come last in tramp_pga, after the channel's other devices. In tramp_iq the Q channel follows the I channel's servos, so with the servos in place the Q channel's devices draw other fixed-seed values and the pair's samples are a new set, while a single channel's draws are unchanged (its residual and trim_range rows read as before). With every change of the servo's device count the set changes again. In the sign-off run of commit 21a3fa5, with the servos off, it gave 39.40 dB at worst at tt (sample 1) and 38.88 dB at the other corners (ss_cold sample 1), and in that of 4b07b94 38.44 and 39.72 dB. The 35 dB rows are met, and both 40 dB stretch rows, which gate nothing, are missed in this set.

The phase difference grows linearly with frequency, because for f well below a stage's closed-loop bandwidth its phase lag is close to f over that bandwidth. At code 14 and 3.7 MHz a channel lags by 21.9 degrees at tt, 24.0 at ss_cold and 29.3 at ss_hot, so a 1% difference of both stages' crossover between the channels gives about 0.21, 0.22 and 0.26 degrees there (first order, from those lags), which alone is 54.7 dB of IRR at tt. A 1% difference between the channels' bias currents gave 0.16 degrees at tt, 0.10 at ss_cold and 0.14 at ss_hot, and a gain difference under 0.01 dB (iq_match on the schematic core, each channel fed by its own ideal source, Q 1% high). A 1% tap-ratio error is a 0.086 dB gain difference, 46 dB of IRR alone. The 35 dB rows thus allow about a 10% crossover difference or a 3.6% tap-ratio error alone, and the 40 dB stretch a 5.5% or a 2% one.

### What sets the matching

The first run of the pair (`signoff sim` of iq_match, 30 samples at tt, on the extracted core of commit c1c0371 with the first splitter, before the bias chain was changed) gave IRR 35.03 dB at worst over 30 samples at tt, with phase differences up to 1.92 degrees (sigma 0.78 degrees at code 14 and 3.7 MHz) and gain differences up to 0.22 dB. The phase difference comes from each core's gm, which its bias chain sets. We took the chain one step at a time on copies of the project with the core's schematic (iq_match, 30 samples at tt, the same fixed seeds, so the same devices draw the same values):

| Bias chain | Phase difference sigma, code 14, 3.7 MHz (deg) | Worst IRR (dB) | Median IRR (dB) |
|---|---|---|---|
| tramp_bias mirrors 4/2 (NMOS) and 8/2 um (PMOS), OTA bias diode 4/1 um at 10 uA | 0.715 | 34.4 | 44.4 |
| tramp_bias mirrors 8/8 and 16/8 um | 0.405 | 36.9 | 44.9 |
| and each OTA's bias diode two 4/1 um fingers at 20 uA | 0.304 | 38.3 | 45.7 |
| three fingers at 30 uA (not adopted) | 0.267 | 38.3 | 46.0 |

tramp_bias's input diode and its copies carry both cores' currents, so their error moves both stages of a channel alike and it was the largest contributor. The OTA's bias diode against its 88/1 um tail came next, and doubling its area at the same current density costs 20 uA a core. A third finger gained 0.04 degrees for another 20 uA a core, and the splitter adds 0.048 degrees of sigma of its own (the same samples with each channel on an ideal source instead). The remaining 0.26 degrees was not broken down further. The ladders' resistors set each stage's feedback factor, so they move its closed-loop bandwidth as well as its gain and are likely part of it. The worst IRR in these runs was set by a gain difference of 0.21 dB from the ladders. The PMOS of both bias blocks were then made W/L 8 (see Bias splitter, and the design failures), with more area than in the table. The sign-off run's figures above are a different sample set, because the redrawn core lists its devices in another order.

In sigma, 0.35 degrees at 3.7 MHz is about a 1.7% crossover difference between the channels, against the 1.5% that the plan aimed at, and the gain difference's sigma of 0.07 dB at code 14 is about 0.8% of tap ratio. More margin on the 40 dB stretch needs both halved. For the gain that means ladder pieces of twice the width at the same resistance, four times the area for half the sigma, and the strings' capacitance at the summing node then grows with the area and pulls down the code-0 feedback pole. That was not simulated.

### Calibration and supply of the pair

The bench iq_system powers the pair up with the controller in d_cosim and lets it calibrate both channels, then reads each channel's residual at code 14 from a 0.5 mV source step and the pair's supply current. It runs 3 mismatch samples at tt, so that the channels need different trims, and one plain run at every other corner. The rows iq_residual and iq_residual_corners hold the larger residual at 0.6 mV, and iq_supply_current the pair's supply at 4.5 mA at tt. From the sign-off run of commit 9b7cd6d:

| Run | TRIM_I, TRIM_Q | Residual I, Q (mV) | Supply (mA) |
|---|---|---|---|
| tt sample 1 | 27, 28 | 0.075, 0.030 | 4.36 |
| tt sample 2 | 32, 30 | 0.132, 0.215 | 4.42 |
| tt sample 3 | 30, 37 | 0.213, 0.038 | 4.26 |
| ss_cold | 31, 31 | 0.122, 0.121 | 4.07 |
| ss_hot | 31, 31 | 0.150, 0.152 | 4.26 |
| ff_cold | 31, 31 | 0.109, 0.109 | 4.46 |
| ff_hot | 31, 31 | 0.121, 0.121 | 4.57 |

The pair draws 4.37 mA at tt without mismatch, against 2.19 mA for one channel. Its margin to 4.5 mA is 0.08 mA in sample 2. At ff_hot it draws 4.57 mA, where no limit applies. CAL_DONE rises at 10.35 us in every run, as for one channel.

The bench startup_iq powers the pair up in the reset state as the bench startup does for one channel, from one bench bias into the splitter, on time or 10 us after the supply. Both channels must settle, hold both stages' common modes within 0.1 V of VDD/2 and give each stage's 21 dB within 1 dB, and the pair's supply current must match its operating point within 10%. The project row startup_iq_pass holds it at every corner with both bias cases. The figures below are from the sign-off run of commit 9b7cd6d. Without mismatch both channels give the same figures, and these match the single channel's. The pair settles a few tenths of a microsecond later, which we put down to each channel's bias passing through the splitter's long mirrors. That was not probed.

| Corner | Settled, bias on time / late (us) | Stage 1, stage 2 common mode (V) | Stage 1, stage 2 gain (dB) | Supply, operating point and transient (mA) |
|---|---|---|---|---|
| tt | 0.38 / 0.29 | 0.895, 0.943 | 20.67, 20.82 | 4.368, 4.368 |
| ss_cold | 0.84 / 0.52 | 0.822, 0.862 | 20.88, 20.84 | 4.075, 4.075 |
| ss_hot | 0.60 / 0.43 | 0.826, 0.873 | 20.87, 20.80 | 4.262, 4.262 |
| ff_cold | 0.35 / 0.25 | 0.989, 1.032 | 20.41, 20.83 | 4.463, 4.463 |
| ff_hot | 0.45 / 0.39 | 0.991, 1.042 | 20.27, 20.74 | 4.572, 4.572 |

A copy of tramp_iq with the Q channel's bias pin on a net that nothing drives (the planted fault `tests/faults/iq_q_bias_open.patch`) must fail the row in the fault check, and a copy of the controller that feeds the Q trim from COMP (`tests/faults/ctrl_trim_q_from_comp_i.patch`) must fail the logic bench.

### Run time

One run at tt, its deck from the sign-off run rerun alone by ngspice on one thread, takes 18.3 s of CPU for iq_match and 54.5 s for iq_system, against 21.8 s for the single channel's system bench, so the pair's system run takes 2.5 times one channel's, above the twice that the plan allowed. A startup_iq run takes 34 s with the bias on time and 52 s with it late. The pair's start-up decks converge directly, with the same iteration counts as one channel, and the extra time is the circuit's size. One operating point of the 42 iq_match runs of the sign-off run (ss_cold sample 1) fell back to gmin stepping.

## Continuous offset loop

The start-up trim nulls Tramp's own offset with the input shorted, but it cannot see the DC that the mixer and the channel filter bring to the input, nor the drift after calibration. At code 14 a 5 mV input offset is the whole output swing. Each stage of each channel therefore has an offset servo, tramp_dcoc (`spice/tramp_dcoc.spice`), that integrates its stage's output DC and feeds a differential correction current into its core's X nodes, where the trim already acts in stage 1. The loop is a mode beside the calibrated amplifier: with DCOC_EN low the servos are unbiased and held at zero, and every specification row runs the channel with the servos in it and DCOC_EN low.

```
 stage k output (MID or OUT) --+--> ladder / next stage
                               |
                               +--> input string (code-switched) --+--> active-RC integrator --> injector gm --> core k's X nodes
                               +--> fast string (FAST)  -----------+        ^ held at zero while SHORT is high or EN is low
```

| Pin of tramp_pga and tramp_iq | Direction | Function |
|---|---|---|
| DCOC_EN | logic in, static | High: the servos run after calibration. Low: both servos of each channel are unbiased and held at zero |
| DCOC_FAST | logic in, from tramp_ctrl | High: each servo's corner about ten times higher, for fast settling after a code change |

The controller raises DCOC_FAST for 8 clocks (2 us at 4 MHz) when CAL_DONE rises and after every change of the applied gain code, and never during calibration (see I/Q pair for its ports). While SHORT is high both integrators are held at zero, so they do not fight the trim search. A system that enables the loop sets DCOC_EN before the reset is released or at any time after CAL_DONE.

### Design

A differential current I into a core's X nodes acts as an input-referred voltage of I/gm1 at that core, so a small current covers a wide range, and the stage's output DC is its noise gain times that voltage. Each servo closes a first-order loop whose corner is the integrator's unity frequency times gm_inj/gm1 times the stage's noise gain, 1/(tap fraction): 2.0 at a stage's code 0 and 12.2 at its code 7. The two servos of a channel act in cascade.

- **Integrator.** We use an active-RC integrator: a fully differential NMOS pair with lvt PMOS loads whose common mode is set through two 400 kohm resistors, 5 pF MIM capacitors, and a res_high_po input string on each side. A Gm-C integrator would load the stage outputs less, but its transconductance must span 60 to 1 over the codes and the fast mode. At the low end it runs on a fraction of a uA and slews for milliseconds after a 10 mV input step. The resistive input stays linear for any DC error, and its weight is a ratio of res_high_po pieces, like the gain itself.
- **Weight over the codes.** The resistance from each tap of the input string to the virtual ground is 37.5 kohm times the stage's noise gain at that code (75 kohm at code 0, 457.5 kohm at code 7). The stage's CC lines switch the taps through lvt NMOS switches, so the corner stays within 10% over a stage's eight codes. The fast string is a thirteenth of the input string and is switched in by FAST through one more NMOS. The corner is never set by the injector, so the integrator's held state means the same correction current before and after a code change (design review Q-4).
- **Injector.** An lvt NMOS pair with 9.8 kohm source resistors on a 40 uA tail gives about 85 uS, a twentieth of gm1, and its 40 uA reach about 20 mV at a core's input at tt. lvt PMOS sources put the pair's mean current back into X, so the loop leaves the core's common mode alone.
- **Feedthrough.** At 2.5 MHz the stage's own signal reaches the injector in phase through the integrating capacitor, a real loop gain of about the corner over gm/C. A 3.65 kohm resistor in series with each capacitor, near 1/gm of the integrator's amplifier, cancels most of it, and the amplifier runs at 40 uA.
- **Isolation.** With DCOC_EN low an NMOS switch on each sense input opens, so the stage's signal does not drive the unbiased servo. Driven, the servo took a third more Newton iterations in every transient with a tone.
- **Mode and hold.** PMOS switches across the capacitors hold the integrator at zero, one pair on SHORT and one on DCOC_EN. With DCOC_EN low every tail is cut from the core's bias line and every node of the servo is tied to a rail.
- **Supply.** Both servos of a channel draw 0.17 mA at tt with the loop on (2.358 mA against 2.191 mA for the channel in the reset state, startup bench), 0.09 mA at ss_cold and 0.18 mA at ff_hot, and nothing with DCOC_EN low.

### Figures

Extracted, from the sign-off run of commit 21a3fa5 (`.ci/run` on a clean clone, plain runs at the five corners unless stated). Each servo's corner is the unity crossing of its loop gain, read with a probe in its sense line on the channel placed leaf by leaf as tramp_pga places it (bench dcoc_ac).

| Corner | Servo corner, normal (kHz) | Servo corner, fast (kHz) | Overall low corner, codes 0 to 14 (kHz) | Gain change at 2.5 MHz, loop on against off, worst code (dB) | Servo phase margin, normal / fast (deg) |
|---|---|---|---|---|---|
| tt | 28.3 to 30.9 | 223 to 384 | 47.2 to 56.0 | 0.023 | 92.1 / 90.9 |
| ss_cold | 16.0 to 18.6 | 126 to 229 | 28.4 to 34.2 | 0.020 | 93.1 / 92.7 |
| ss_hot | 20.4 to 23.7 | 151 to 286 | 34.5 to 41.0 | 0.034 | 92.3 / 91.2 |
| ff_cold | 38.0 to 40.8 | 314 to 522 | 62.9 to 75.1 | 0.019 | 92.0 / 90.9 |
| ff_hot | 39.2 to 42.6 | 299 to 529 | 64.2 to 79.0 | 0.041 | 91.8 / 89.7 |

The limits are the project's: a low corner of at most 100 kHz, a gain change of at most 0.05 dB and a margin of at least 60 degrees, in both modes. The fast corner is 7.4 to 12.8 times the normal one, lowest at a stage's code 0, where the switches' resistance weighs most. The largest gain change is 0.041 dB at ff_hot and code 14, negative there and positive at the other corners. At ff_hot the injector's presence on X lowers the gain, and the feedthrough through the capacitor raises it everywhere. The zero resistor of 3.65 kohm balances the two between ss_hot (0.034 dB) and ff_hot. With 4.1 kohm ff_hot reached 0.050 dB.

The step bench dcoc_step starts from the settled state at code 14, applies a 10 mV differential step at the source EMF with DCOC_FAST high for 6 us, then changes the code from 14 to 10 (12 dB) with DCOC_FAST high for the controller's 2 us. The settled states come from operating points of the same deck.

| Corner | Output DC at code 14, 6.7 us after the step (mV) | Output DC 2 us after the code change, from its settled value (mV) | Settled output DC at code 0 with the step (mV) |
|---|---|---|---|
| tt | 2.22 | 0.059 | 0.43 |
| ss_cold | 2.66 | 0.94 | 0.66 |
| ss_hot | 2.28 | 0.23 | 0.48 |
| ff_cold | 2.03 | 0.011 | 0.40 |
| ff_hot | 2.37 | 0.011 | 0.46 |

The limit of each is 10 mV. With the step held, stage 1's output settles near -4.7 mV at tt rather than zero, because the integrator's amplifier has a finite gain of about 40, and stage 2's servo removes what stage 2 amplifies of it. The two servos settle in cascade, so the step's fast window is five of servo 1's fast time constants at ss_cold, its slowest corner. Because the injector is fixed, a code change needs almost no new correction, and the output DC is within 0.95 mV of its settled value 2 us later at every corner. The same change without the fast mode, and a temperature drift after calibration, run on the model (see Model).

### In band, noise and image rejection

At tt with the loop on, from the same run of 21a3fa5:

| Figure | Loop off | Loop on | Project limit | Run |
|---|---|---|---|---|
| Input noise at 2.5 MHz, code 14 | 12.05 nV/rtHz | 12.19 nV/rtHz (0.14 higher) | change at most 1 nV/rtHz | noise bench, tt |
| HD3 at 0.63 Vppd, code 14 | -84.4 dBc | -79.1 dBc | at most -40 dBc | hd3 bench, tt |
| I/Q image rejection, worst over codes 0 to 14 at 1.3, 2.5 and 3.7 MHz, samples 1 to 10 | 39.40 dB (sample 1) | 39.51 dB (sample 1) | at least 35 dB | iq_match bench, 10 samples at tt |
| Output DC, worst code, trim from the search held, 3 samples | 38.5 mV (code 14) | 3.4 mV | at most 10 mV with the loop on | residual bench, 3 samples at tt |

The loop-off noise and HD3 are the same decks' figures with DCOC_EN low in the same runs. With the loop off the output DC follows the residual times the gain, up to 38.5 mV at code 14 and 6.0 mV at code 0 in sample 1, and with the loop on it is set by the servos' own offsets, at most 3.4 mV at every code in the three samples:

| Sample (tt) | Loop off, code 0 / 7 / 14 (mV) | Loop on, code 0 / 7 / 14 (mV) |
|---|---|---|
| 1 | 5.96 / 6.25 / 38.49 | 2.73 / 2.67 / 2.91 |
| 2 | 4.89 / 5.28 / 32.30 | 2.64 / 2.68 / 3.43 |
| 3 | -1.21 / -2.13 / -18.49 | -0.24 / -0.13 / 0.42 |

At 1.3 MHz each servo leads by about 1.3 degrees at tt (by calculation from its corner), and the difference between the I and Q servos' corners adds to the pair's phase difference. Sample by sample over samples 1 to 10, the worst image rejection moved by -0.12 to +0.22 dB with the loop on (design review Q-5).

Start-up with DCOC_EN high (project row startup_dcoc_pass, every corner, run of 21a3fa5): both integrators stay within 0.006 mV (ff_cold) to 3.4 mV (ss_cold) of zero from the supply's arrival until the short is released, against a 10 mV bound, and the channel comes up live. Each stage's gain is read from the source step in two windows 100 to 300 ns after it and taken back to the step's edge, because the servos' droop alone moved it by 0.34 dB at ff_hot in one window.

### Run time

One run of each new bench at tt took, from deck to last log line in the sign-off run of 31aeafe with eight runs side by side: dcoc_ac 66 s (15 codes, an AC sweep with the loop off, one with it on and two or three loop-gain sweeps a code), dcoc_step 30 s, and a startup run with the loop on 26 s. Alone, three dcoc_step runs took 53 s of CPU. With the loop off, the servos add about 15% to every transient of a channel (the system bench's transient analysis took 28.2 s against 23.9 s without the servos, one ngspice run each) and 9% to iq_match (27.4 s against 25.2 s).

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow: slow and cold, fast and hot at the low supply, and the passives against the transistors. The corners are those of `benches/crossings.toml`, which adds them to the sign-off configuration, and each run was `signoff sim benches/crossings.toml BENCH --corner CORNER`, with `--samples 0` for offset and system, on the extracted core of commit 4a3c74a and without mismatch. The ac and stb benches also ran with the source common mode 0.1 V below and above VDD/2, as the input-range rows do. No block stopped working and no limit was missed, so no corner was added to CI. The later commit e54553f changed only the length of the logic NMOS, which moved the sign-off run's figures without mismatch by at most 0.02% apart from the tone residual, so the crossings were not run again.

| Corner | Steps (dB) | Bandwidth at VDD/2, at the low end of the input range (MHz) | Phase margin, CM margin, worst over the input range (deg) | Trim range, LSB (mV) | Residual at code 14, system bench (mV) | Supply (mA) | Tap switch, short (ohm) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss, 1.62 V, -40 C, res and cap high) | 2.91 to 2.99 | 8.71, 7.71 | 74.5, 65.6 | 18.03, 0.572 | 0.123 | 2.02 | 876, 27.6 |
| ff_hot_low_supply (ff, 1.62 V, 85 C, res and cap low) | 2.84 to 2.97 | 9.82, 9.54 | 62.5, 72.2 | 21.81, 0.692 | 0.123 | 2.13 | 347, 10.8 |
| ss_rc_low_cold (ss, 1.62 V, -40 C, res and cap low) | 2.87 to 2.99 | 11.98, 10.54 | 67.7, 64.6 | 18.97, 0.602 | 0.124 | 2.02 | 876, 27.6 |
| ss_rc_low_hot (ss, 1.62 V, 85 C, res and cap low) | 2.87 to 2.98 | 9.63, 8.98 | 64.0, 65.9 | 23.47, 0.745 | 0.153 | 2.10 | 544, 16.7 |
| ff_rc_high_cold (ff, 1.98 V, -40 C, res and cap high) | 2.91 to 2.99 | 9.49, 9.41 | 70.0, 85.1 | 16.61, 0.527 | 0.110 | 2.19 | 169, 5.5 |
| ff_rc_high_hot (ff, 1.98 V, 85 C, res and cap high) | 2.85 to 2.98 | 7.60, 7.55 | 68.8, 86.9 | 19.99, 0.635 | 0.121 | 2.23 | 209, 6.7 |

The trim range is read with the input short on, as the controller sees it, and the LSB is that range over 31.5 steps. The thinnest margins are the switches at slow and cold (the tap at 876 ohm against 1 kohm, the short at 27.6 ohm against 30 ohm), set by the transistors alone, and the largest LSB, 0.745 mV at slow transistors with low resistors and 85 C, where the residual is about a fifth of an LSB without mismatch. The earlier run of the same corners on the schematic core, before it was drawn, read LSBs about 15% smaller. The cause of that difference was not looked into, and the offset bench of the sign-off run reads the extracted core at the five corners.

## Drawn core

One stage's core, tramp_core (OTA, CMFB and compensation bank), is drawn in Magic by `make layout` from the scripts in `layout/`, which place the kit's own device generators and wire them. The cell is 104.1 um wide and 286.9 um tall (29,863 um2). The bank fills the lower 194 um, with its P half left of the axis of symmetry and the N half mirrored to the right, one row per branch and the fixed branch at the top. Each row holds the PMOS and NMOS switch and the MIM with its nulling resistor under it (in three pieces where it is long), and the fourteen inverters sit in one block on the axis. The OTA sits 3.5 um above the bank. Its input pair is drawn A B B A with a dummy at each end inside one substrate ring, the first-stage loads are A B B A in an n-well ring with the CMFB diode beside them, and the CMFB pair is A B B A in its own ring. The 100 um sense and reference resistors are twenty 20 um pieces in one array, so that the four match. The NMOS mirrors run at half the current density of the first drawing (see Input common-mode range), and the two 160/1 um sinks, 40 fingers each, fill the two lowest rows of the OTA. The bias diode has two 4/1 um fingers at 20 uA since the I/Q matching work, one finger more than before in the first-stage NMOS row, which kept the outline.

The configuration `signoff/tramp_core.toml` judges the drawn core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match (149 devices and 18 ports), and the row core_phase_margin from the bench `core`, which closes the core in res_high_po strings with 1 pF a side, at bank code 0 (0 dB) and code 7 (21 dB). Each string is 60 kohm a side with the contact heads counted (129.1 um a piece at code 0, 20.16 and 238.1 um at code 7), and the bench prints each string's resistance and the closed-loop gain at 1 kHz. At tt the strings read 60.02 and 60.03 kohm and the gains -0.03 and 20.80 dB, where the ratio of the drawn pieces gives 0 and 20.98 dB. Magic's extraction with capacitance only gives 1,989 fF of wiring capacitance (figure tramp_core.wiring_fF), and that extraction is what both stages of the whole amplifier simulate. The extraction adds about 4.5% of each MIM as extra plate-to-plate capacitance. The table is from `signoff run signoff/tramp_core.toml` in the same CI run as the Performance section.

| Corner | String (kohm) | Gain, code 0 and code 7 (dB) | Phase margin, code 0 (deg) | Crossover, code 0 (MHz) | Phase margin, code 7 (deg) | Crossover, code 7 (MHz) |
|---|---|---|---|---|---|---|
| tt | 60.0 | -0.03, 20.80 | 84.6 | 18.3 | 104.9 | 17.5 |
| ss_cold | 65.9 | -0.03, 20.82 | 94.1 | 19.4 | 111.1 | 18.6 |
| ss_hot | 70.1 | -0.04, 20.80 | 88.7 | 14.5 | 106.7 | 13.6 |
| ff_cold | 50.1 | -0.03, 20.79 | 80.9 | 23.9 | 102.9 | 23.1 |
| ff_hot | 53.3 | -0.05, 20.73 | 78.5 | 18.4 | 99.8 | 17.0 |

The margins of the core alone are higher than in the amplifier, because the bench's strings put no switch capacitance on the summing node and the comparator and the next stage do not load the output. They fell by 4 to 5 degrees at code 0 when the strings were drawn from 43.9 to 60 kohm, the only change to the bench, because a larger string resistance with the same summing-node capacitance lowers the feedback pole.

![Layout of tramp_core, OTA above the compensation bank](img/tramp_core_layout.png)

The picture is drawn by `scripts/plot_layout.py` from the built GDS.

## Controller flow

The controller tramp_ctrl is placed and routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts flow, with the setup in `flow/tramp_ctrl/` and the script `scripts/flow.sh` (`make flow`, or the command bench `flow`). Yosys reads the SystemVerilog through its built-in slang frontend. The flow times and repairs at two Liberty corners at once, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C). The SDC sets a 250 ns clock on CLK, a 5% derate on cells and nets (early 0.95, late 1.05), and port delays of at most 50 ns and at least 0 ns. The port delays count from the mean clock arrival at the registers, so the SDC is read again once the clock tree is built and timing is repaired after that with a 0.1 ns hold margin. OpenROAD runs on two threads and the KLayout DRC on one, and the whole flow takes about three minutes.

| Figure | Value |
|---|---|
| Die | 79.69 um x 79.69 um (6,350 um2) |
| Core | 4,848 um2 |
| Cells | 303, fill excluded (51 flip-flops) |
| Utilisation | 56.9% of the core |
| Worst setup slack | 197.15 ns (GAIN[1] to SEL2[6] at slow) |
| Worst hold slack | 0.20 ns (COMP_Q to TRIM_Q[4] at fast) |
| Violations after routing | 0 |

The floorplan is sized for 40% of the synthesised area, and the port and hold buffers added later bring it to 57%. The violations are the sum of three counts: the detailed router's DRC errors after its last iteration, the pins that OpenROAD's antenna check flags on the routed design, and the markers of the platform's KLayout DRC deck on the final GDS. All three are zero. The setup slack is large because the clock is only 4 MHz. The figures come from `signoff sim signoff/tramp.toml flow --corner tt`, which reads them from the flow's final metrics after extraction. The bench ignores the corner. The table is from that command on commit 8adf73a, the controller with the Q channel's comparator input and trim register, and the sign-off run of commit 9b7cd6d printed the same figures.

## Model

`rtl/tramp_model.sv` is a real-number model of the whole amplifier for system and logic simulation. It has the amplifier's logic pins, a real differential input (the source EMF) and real outputs at stage 1 (VMID) and at the output (VOUT), and runs at a fixed time step (1 ns by default). Each stage is the inverting ladder amplifier around one core. With tap fraction f, counted from the driving source, the summing node sees (1 - f) of the input and f of the output through the tap's resistance and the node's capacitance, so the ideal gain is -(1 - f)/f, and the core's open-loop gain closes the loop:

| Quantity | Model |
|---|---|
| Summing node | x = ((1 - f) vin + f y) / (1 + s rsum csum), with rsum the ladder's Thevenin resistance at the tap (tap switch included) and csum the node's capacitance |
| Core open-loop gain | A(s) = A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)), driven by the core's offsets less x |
| Gain at DC under load RL | A0 = a0_open RL / (RL + r_out), with RL of stage 1 its own string in parallel with stage 2's input (f2 times stage 2's string) |
| Dominant pole | p1 = gbw / A0, so that the Miller gain-bandwidth holds whatever the load |
| Output compression | y = vsat tanh(u / vsat), inside the loop, solved by Newton at every step |
| Offset servo, one a stage | a current I into the core's X nodes with dI/dt = K y - (K / G) I, which acts as -I / gm1 at the core's input, and I = 0 while SHORT is high or DCOC_EN is low |
| Trim, at core 1's input | trim_sign x LSB x (TRIM - trim_center + trim_half_lsb x HALF) |
| Input short | the input reaches stage 1 times short_pass while SHORT is high |
| Comparator | takes CMP_EN while CLK is low, decides VOUT + comp_offset > 0 on the rising edge, comp_delay later |

The bank setting (CC lines) picks the core's gbw, z and p2 and the servo's K and G, which also follow DCOC_FAST, and the tap (SEL lines) picks f, rsum and csum. Stage 1's core is loaded by stage 2's input, so its parameters follow the code (0 to 14) and not its bank setting alone. A select that is not one-hot leaves a stage open and is counted. Each stage is integrated by the trapezoidal rule and the servos by explicit steps, since their time constants are microseconds.

Every parameter comes from a block simulation of the leaves at the same corner, never from a figure of the whole circuit. The model bench (command bench `model`, `scripts/model_bench.py` with the decks in `benches/model/`) runs them through the extracted tramp_core and the leaves' netlists and writes the parameter file `tramp_model.params` in its run folder:

| Deck | Simulation | Parameters |
|---|---|---|
| `ladders.cir` | operating point of both ladders at every tap, stage 1 behind the 500 ohm source, output held at mid-supply, then with 1 uA into the summing nodes; then the input short at tap 7 | tap fractions, string resistances, rsum, short_pass |
| `summing.cir` | AC of each ladder with its ends held and its tap on a core's inputs, the core at its operating point through 1 GH, a differential current into the summing nodes at 10 MHz | csum at every tap |
| `core_offset.cir` | operating points of core 1 with the trim DAC on its X nodes and of core 2 alone, each in unity feedback by ideal sources, at TRIM 0, 32 and 63 and with HALF, then with 1 uA across each core's X nodes | core offsets, trim LSB, sign, centre and half step, gm1 |
| `comparator.cir` | transient of three decisions at plus and minus 1 mV | comp_delay (comp_offset is 0, since there is no mismatch) |
| `core_dc.cir` | DC sweep of both cores in a weak loop (1/50) under stage 1's load at code 14 and stage 2's load | A0 at the two loads, hence a0_open and r_out, and vsat fitted over plus and minus 0.6 V differential |
| `core_ac.cir` | open loop, closed at DC only through 1 GH: core 1 at every bank setting with stage 2's input at tap 0 (codes 0 to 7) and at bank setting 7 with stage 2's input at taps 1 to 7 (codes 8 to 14), core 2 at every bank setting under its string | gbw, z and p2 fitted to the response from 1 to 100 MHz |
| `dcoc.cir` | AC of tramp_dcoc alone at every code, normal and fast, biased from a copy of the core's bias diode at 20 uA, X held at VDD - 0.6 V, a differential drive on the sense inputs at VDD/2 | G, the transadmittance at 1 Hz, and K from one pole through G and the reading at 1 MHz |
| `gain.cir` | the whole amplifier on transistors with the servos off, codes 0 to 15: gain at 2.5 MHz and the -3 dB bandwidth below the gain at 100 kHz, as the ac bench reads it | none, this is the comparison |

The bench then runs the model in Icarus (`benches/model_tb.sv`). It reads the gain at 2.5 MHz at every code from a sine with a single-bin DFT, the -3 dB bandwidth at every code (the DC gain from two input levels, then a bisection on the period in whole model steps from 2.5 MHz up) and the gain at 2.5 MHz with the servos running against without. It prints each code's pairs, the worst gain difference (gain_err_db, row model_gain), the worst relative bandwidth difference (bw_err_pct, held to 10% by the project row model_bandwidth), the model's own smallest and largest step (model_step_min_db, held to 2.6 dB by the project row model_step_min), the servos' largest shift at 2.5 MHz (model_dcoc_shift_db) and the HD3 at 0.6 Vppd and code 14. A stage 1 segment drawn too short (`tests/faults/ladder_in_segment_model.patch`) reaches the model only through the ladder's simulation and takes its smallest step to 2.34 dB at tt while model_gain stays at 0.10 dB (fault check of the sign-off run of commit 9b7cd6d). Applied to a copy of commit bb74b4b, the same patch gives 2.33 dB, with model_gain at 0.047 dB and model_bandwidth at 8.0% (`signoff sim signoff/tramp.toml model --corner tt` on the copy).

Worst figures at each corner, from `signoff sim signoff/tramp.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on commit f83d2c7. The worst gain and bandwidth differences are both at code 14 at every corner.

| Corner | gain_err_db | bw_err_pct | Bandwidth at codes 0 and 14, model against transistors (MHz) | Model step, smallest to largest (dB) | Model HD3 (dBc) | Trim LSB at core 1 (mV) | a0_open, r_out | Comparator delay (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.048 | 8.0 | 16.83 / 16.61, 8.76 / 9.53 | 2.889 to 2.983 | -66.5 | 0.468 | 612, 4.21 kohm | 1.7 |
| ss_cold | 0.044 | 6.6 | 13.66 / 13.24, 8.29 / 8.87 | 2.912 to 2.992 | -64.3 | 0.432 | 690, 3.68 kohm | 3.6 |
| ss_hot | 0.073 | 7.4 | 11.92 / 11.74, 6.64 / 7.17 | 2.872 to 2.980 | -56.4 | 0.542 | 561, 4.43 kohm | 2.7 |
| ff_cold | 0.026 | 7.9 | 24.25 / 23.85, 12.11 / 13.14 | 2.869 to 2.984 | -75.1 | 0.398 | 668, 3.81 kohm | 1.1 |
| ff_hot | 0.016 | 7.8 | 20.01 / 19.90, 9.56 / 10.36 | 2.848 to 2.973 | -67.4 | 0.487 | 444, 4.46 kohm | 1.2 |

The run takes 6 CPU-minutes for the five corners, about 71 s a corner against 36 s before. At tt the transistors' gain and bandwidth deck takes 30 s of CPU (15 s for the gain alone) and the model in Icarus 17 s.

The model's HD3 is 17 to 18 dB above the transistors' at every corner (hd3 bench at 0.63 Vppd, -93.5 to -73.6 dBc) because the model compresses each core's output after both poles, while in the circuit the Miller capacitor's local loop holds the output stage's curvature down at 2.5 MHz. The fit itself is close: it leaves at most 0.83 mV rms over the fitted range (ss_hot), with vsat from 1.5 V (ss_hot) to 3.7 V (ff_cold). The model's HD3 is therefore an upper bound, and `signoff/pending` lists it.

### Bandwidth

Under a resistive load the core shows 100 to 110 degrees of phase margin at tt, because the nulling resistor's zero leads below the output pole, and a zero is what the model needed most. The first model fitted two poles at each loop crossover, found no second pole and put it three decades up. We evaluated that model's equations in the frequency domain with the bench's parameters at tt (a scratch script, not part of the bench). Its bandwidth came out from 28% below the transistors' at code 0 to 17% above them at code 14, and with the summing node's pole added it came out 28 to 50% above them at every code. The bench now fits the core's response from 1 to 100 MHz with one zero and two poles, which leaves at most 0.056 of rms log error (about 6%) at any corner, with z from 21 to 75 MHz and p2 from 68 to 194 MHz. Stage 1's core also needs its own load at every code, 15.8 kohm with stage 2 at tap 0 and 4.3 kohm with stage 2 at tap 7 (tt). The bench took the core's response under the heavier load for every code before, and the lighter load raises the model's bandwidth at codes 0 to 7 by 4 to 6% (the same scratch evaluation). With the zero, the summing node's pole and the load at every code, the model lies within 3.6% of the transistors at codes 0 to 7 and 6.6 to 8.0% below them at code 14, at every corner.

That remaining error follows the tap. The lumped rsum csum carries the summing node's own capacitance but not the strings'. At tap 7 the feedback reaches the summing node through 55 kohm of string (stage 2) with its own distributed capacitance, which delays the feedback more than the short segment from the input delays the input, and reduced feedback at high frequency widens the closed loop. Put into the scratch evaluation at tt, the ladders' transfer from each end, simulated with the core on the summing node, left the model 2.2 to 2.6% above the transistors at every code. This is the pole the model lacks, and it was not added, since the row holds with 2% to spare at every corner.

### Offset servos

Both servos are the same cell on the same bias, so the model takes one set of block figures for both. The integrator's amplifier has a finite gain, so the servo's transadmittance levels off below a few kHz at G, 1.54 mA/V at tt (1.23 to 1.90 mA/V over the corners), the same at every code and in both modes. Above that it integrates with the weight K. A stage's servo loop is then NG G / gm1 at DC, with NG = 1/f, and crosses unity at (K / G) sqrt((NG G / gm1)^2 - 1). At tt, with gm1 = 0.848 mS:

| Stage code k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| K, normal (A/V/s) | 78.4 | 65.8 | 53.6 | 42.4 | 32.8 | 24.9 | 18.5 | 13.7 |
| K, fast (A/V/s) | 638 | 573 | 502 | 426 | 352 | 282 | 221 | 171 |
| DC loop gain | 3.6 | 4.4 | 5.4 | 6.9 | 9.0 | 12.0 | 16.2 | 22.2 |
| Stage 1 loop unity, model's figures, normal and fast (kHz) | 28.3, 230 | 29.0, 252 | 29.6, 277 | 30.1, 302 | 30.5, 327 | 30.8, 350 | 31.0, 370 | 31.3, 392 |
| Stage 1 servo crossover on transistors, normal and fast (kHz) | 28.6, 232 | 29.3, 254 | 29.9, 279 | 30.2, 303 | 30.5, 327 | 30.7, 350 | 30.8, 369 | 30.9, 386 |

The transistors' crossovers are from `signoff sim signoff/tramp.toml dcoc_ac --corner tt` on commit 16a1c60, and stage 2's agree in the same way. The finite DC loop gain means that a stage keeps 1/(1 + NG G / gm1) of its output offset, a fifth at code 0 and a twenty-third at code 7. Over the corners the normal loop crosses from 15.7 kHz (ss_cold) to 44.4 kHz (ff_hot) and the fast one from 130 to 557 kHz.

With the servos running the model's gain at 2.5 MHz rises by 0.012 dB (code 0) to 0.027 dB (code 14) at tt and by 0.037 dB at worst (ff_hot), against 0.007 to 0.016 dB on the transistors (dcoc_ac's gain_shift at tt). The rise comes from the servo's current, in quadrature with the output, meeting the core's own quadrature loop gain at 2.5 MHz, which lowers the real part of the loop's denominator. The model has no servo offset, no limit on the servo's current, and servo figures that do not move with temperature within a run.

### Settling and drift with the servos

`make record-settling` (`scripts/record_settling.py` with `benches/record_settling_tb.sv`) first runs the model bench at CORNER. The controller then calibrates with 10 mV of DC at the source EMF (the end of the plan's range) and DCOC_EN high, holds the first code for 100 us, and GAIN steps by 12 dB. The output is sampled every 50 ns for 100 us after the step, once with DCOC_FAST as the controller drives it and once with DCOC_FAST held low at the model, and its final value is the mean over the last 5 us. The record runs at a 10 ns model step, and at tt a 5 ns step gave the same settling times to within one sample and the same largest errors to within 0.4 mV. The figures are from `make record-settling` and `make record-settling CORNER=ss_cold`, the corner with the slowest servos, on commit bb74b4b, about 1.5 CPU-minutes each. The tables of the error at 0.5 to 50 us are left in `build/records/settling_CORNER.md`.

| Code step | Largest error, tt (mV) | Within 10 mV after, fast and normal, tt (us) | Largest error, ss_cold (mV) | Within 10 mV after, fast and normal, ss_cold (us) |
|---|---|---|---|---|
| 0 to 4 | 15.2, 17.2 | 0.23, 1.48 | 16.4, 17.6 | 0.33, 2.52 |
| 4 to 0 | 7.0, 7.8 | 0, 0 | 7.7, 8.2 | 0, 0 |
| 5 to 9 | 21.8, 25.0 | 0.28, 2.38 | 25.5, 27.7 | 0.48, 4.42 |
| 9 to 5 | 7.2, 8.1 | 0, 0 | 8.5, 9.1 | 0, 0 |
| 10 to 14 | 11.8, 13.0 | 0.18, 1.43 | 16.7, 17.7 | 0.48, 5.03 |
| 14 to 10 | 3.8, 4.1 | 0, 0 | 5.3, 5.7 | 0, 0 |

Without the fast mode the output DC is within 10 mV of its final value 5.0 us after the step at worst (ss_cold, 10 to 14), inside the plan's 20 us, and with it 0.48 us, inside the plan's 2 us. The held servo currents keep their correction across the step, so only the residual that the leaky loops leave is multiplied by the new gain, and a step down never leaves the band. The error changes sign once before it settles, since the two stages' loops act in cascade. No plots were drawn, because matplotlib is not installed on this machine.

`make record-loop-drift` (`scripts/record_loop_drift.py` with `benches/record_loop_drift_tb.sv`) takes the 30 samples of the drift record (`make record-drift`, see Offset drift after calibration), which it makes first if its run is missing. For each sample the controller calibrates the model at code 14 and 27 C with the servos on. Core 1's offset is then set so that the input-referred residual is the sample's at 27 C, and moves straight to its value at -40 C, to its value at 85 C and back, in stairs of 0.5 C at 67 C per 50 us of model time with 50 us held at each end. The same residuals are then read with DCOC_EN low. The figures are from `make record-loop-drift` on commit bb74b4b, which read a drift record run by `make record-drift` on this branch with the circuit of commit 16a1c60 (worst residual -0.843 mV at -40 C and 0.571 mV at 85 C, both sample 14, 2 of 30 samples beyond 0.6 mV at -40 C), in about 3 CPU-minutes.

| Temperature | Servos off, worst output (mV) | Input-referred (uV) | Servos on, worst output (mV) | Input-referred (uV) |
|---|---|---|---|---|
| 27 C | 33.48 (sample 22) | 282.5 | 0.066 (sample 22) | 0.6 |
| -40 C | -99.94 (sample 14) | -843.2 | -0.193 (sample 14) | -1.6 |
| 85 C | 67.68 (sample 14) | 571.0 | 0.130 (sample 14) | 1.1 |

The servos take the worst output at code 14 from 99.9 mV to 0.19 mV, about 520 times less, close to the 540 that the two stages' loops give at code 7 (1 + 22.2 each, multiplied). While the temperature moves the output reaches 4.0 mV at worst (sample 14), but the model's ramp is about a million times faster than a die's temperature changes, so that lag bounds the real one from above. In the circuit the servos' own offsets, which the model does not have, will set the output DC that is left.

## Records on the model

The real-number model `rtl/tramp_model.sv` stands for the whole amplifier in Icarus. Each stage is its tap fraction closed around the core's open-loop gain, with two poles and a tanh output compression, and the trim, the input short and the comparator act as in the circuit. The model reads its parameters from a file that the model bench writes from block simulations of the leaves at one corner.

### Logic bench

The command bench `logic` (`scripts/logic_bench.sh` with the testbench `benches/logic_tb.sv`) runs tramp_ctrl around the model, so the controller drives the model and the model's comparator drives COMP, at a model step of 5 ns. It plants offsets whose null lies 0.05, 0.5 and 0.95 LSB above trim levels from 0 to 63, on both sides of mid-scale, and offsets beyond both ends of the range. For each it checks the final code and the residual read from the model's own output, which must lie within half a step inside the range and beyond it outside. Every calibration also checks its 38 clocks and six comparisons, and that GAIN, changed on every clock, is ignored until CAL_DONE. Eleven resets are asserted at points of the search (while waiting, on a trial edge, mid-bit with CMP_EN high, during a decision, on the edge that reads a bit, on the edge of CAL_DONE and after it), each followed by a fresh calibration at another offset, and every GAIN code is decoded after CAL_DONE, code 15 as 14. The controller drives two models, I and Q, whose offsets differ. In every case the Q channel sits at the mirrored position (63 - p) with the opposite comparator offset, and its code is checked as well. A further group puts one channel beyond either end of the range while the other is inside it, and holds each channel at one offset while the other sweeps from -40 to 103 LSB, so that each code is shown not to depend on the other channel. The reset test drives a second controller whose inputs (CLK, RST_N, GAIN, COMP and COMP_Q) are all unknown, asserts reset, and counts the output bits still X or Z, first with the clock stopped and then with it running.

The four servo currents (both stages of both models) are sampled half a model step after every step, and each must be exactly zero whenever SHORT is high or DCOC_EN is low, with one step allowed for a change of either line to reach the models. Every calibration checks that none of its samples was off zero, and every case run with DCOC_EN low checks the servos at zero after CAL_DONE. Three cases then calibrate with DCOC_EN high from reset, at offsets about 0.4 LSB off a level. Each must find the codes found with DCOC_EN low, all four servos must run one clock after CAL_DONE and must take both outputs' offsets below half their value at CAL_DONE within 40 clocks, and they must be back at zero a step after DCOC_EN falls and a step after a reset raises SHORT. At tt the outputs fall from 10 to 15 mV at CAL_DONE to 0.1 mV or less in magnitude.

The bench has no corner, so it drives the model over ranges wider than the model bench's figures at all five corners, read from `signoff sim signoff/tramp.toml model --corner CORNER` at tt, ss_cold, ss_hot, ff_cold and ff_hot. Its base file, `tests/cases/tramp_model_tt.params`, is the model bench's file at tt of commit 062533c, where the servos, the summing-node pole and the core's zero were added to the model, and each group of cases overrides the trim LSB and the comparator's offset or delay. LSB and offsets are at core 1's input, where the trim acts.

| Parameter | Driven | Model bench, five corners |
|---|---|---|
| Trim LSB | 0.25, 0.468 (base file) and 0.90 mV | 0.398 mV (ff_cold) to 0.542 mV (ss_hot), model bench on commit f83d2c7 |
| Core 1 offset | -71.3 to +71.7 LSB about the trim's centre, 2.3 times the trim range each way (plus or minus 18 mV at the smallest LSB, 64 mV at the largest) | 0 mV (no mismatch) |
| Comparator offset, at the output | -20, 0 and +20 mV | 0 mV |
| Comparator delay | 1.7 (tt) and 200 ns | 1.1 ns (ff_cold) to 3.6 ns (ss_cold), the same run |
| Trim sign | +1 | +1 |

The block simulations have no mismatch, so the corners' core and comparator offsets are zero. The untrimmed sigma from the offset bench is 2.2 mV at the input, about 2.0 mV at core 1's input, and the comparator's offset is driven to four times the 5 mV sigma of the residual budget. The controller is built for one trim sign, fixed by the DAC's wiring, so the bench runs +1 only and checks that its base file has it.

`signoff sim signoff/tramp.toml logic` on commit f83d2c7 runs 2,793 checks in 83 s of CPU and gives failures = 0 and reset_unknowns = 0 over the 47 output bits, where commit 16a1c60 ran 2,342. A scratch copy of the model whose servos ignore SHORT failed 10 of the new checks (not a planted fault of the project). On commit 8adf73a, with 1,736 checks, the planted fault `tests/faults/ctrl_comparator_polarity.patch` (the I channel's comparator polarity taken the wrong way round) gave failures = 329, and `tests/faults/ctrl_trim_q_from_comp_i.patch` (the Q trim register fed from COMP) failures = 294. The sign-off run's fault check applies both, and they were not run again with the servo checks.

### Calibration and spectrum

Two records run on the model outside CI, as `make record-calibration` and `make record-spectrum` with `CORNER=tt` unless another corner is given. Each first runs `signoff sim signoff/tramp.toml model --corner CORNER --out build/records/model_CORNER` for the parameters. The figures below come from those commands at tt and ss_hot on commit 8069b3e, whose model and model bench are those of the sign-off run. They were not taken again after the servos, the summing-node pole and the core's zero were added to the model. Both scripts draw their plots with matplotlib unconditionally, and matplotlib is not installed on this machine, so neither record runs here as it stands.

The calibration record (`scripts/record_calibration.py`, testbench `benches/record_calibration_tb.sv`) draws 1,000 input offsets from a normal distribution of 2.2 mV sigma with seed 1, plants each at core 1's input as the offset times (1 - tap1_7), lets the controller calibrate, and reads the residual at code 14 as the model's output over its DC gain. It runs at a 10 ns model step, which gave the same codes and residuals as 5 ns over 40 runs. The model has no comparator offset or noise, so the residual is the trim's quantization alone.

| Corner | Runs | Within 0.6 mV | Worst residual, input-referred |
|---|---|---|---|
| tt | 1,000 | 100% | 0.266 mV |
| ss_hot | 1,000 | 100% | 0.318 mV |

The spectrum record (`scripts/record_spectrum.py`, testbench `benches/record_spectrum_tb.sv`) lets the controller calibrate, holds code 14, and drives a 2.5 MHz tone sized for 0.6 Vppd at the output. After 16 periods of settling it takes 2,000 periods at a 1 ns step (800,000 samples, coherent, with no window).

| Corner | Output | HD3 | HD5 | Largest spur |
|---|---|---|---|---|
| tt | 0.600 Vppd | -66.7 dBc | -117.5 dBc | -66.7 dBc (HD3) |
| ss_hot | 0.600 Vppd | -56.5 dBc | -99.6 dBc | -56.5 dBc (HD3) |

The model's third harmonic lies 17 to 18 dB above the transistors' at the same corner (hd3 bench at 0.63 Vppd: -84.5 dBc at tt, -73.5 dBc at ss_hot), for the reason given under Model, so the record bounds the circuit's distortion from above. HD3 is the largest spur at both corners.

![Residuals of 1,000 calibrations on the model at tt](img/calibration_residuals.png)

![Spectrum of the model at code 14 at tt, floor clipped at -200 dBc](img/model_spectrum.png)

The plots are drawn by the record scripts from the runs at tt. Those at other corners are written under `build/records/`.

## Changes from the original design

Tramp ports the PGA of "A CMOS Programmable Gain Amplifier for 2.4-GHz-band IEEE 802.15.4 Standard" (appended paper of the thesis "Design of a Programmable Gain Amplifier for an IEEE 802.15.4 Receiver in 0.18 um CMOS Technology", Universidad de Las Palmas de Gran Canaria, 2016), sections III and IV and table 1. That design used two cascaded differential op-amps in 0.18 um CMOS at 1.4 V, switched feedback resistors, and a varactor for compensation.

| Original (0.18 um, 1.4 V) | Tramp (SKY130, 1.8 V) | Why |
|---|---|---|
| 1.4 V supply | 1.8 V, 1.62 to 1.98 V | At ss and -40 C a SKY130 nfet_01v8 at mid-rail has a threshold near 0.8 V with body effect, so neither the pair nor the mid-rail switches work from 1.4 V |
| Varactor compensation, phase margin 51 to 131 deg and bandwidth 8 to 20 MHz over the codes | Thermometer bank of seven switched MIM branches a side, Cc proportional to the feedback factor; each stage's crossover spreads by at most 14% over the sixteen codes (stage 2 at ff_cold, on the extracted core) | A MIM stays linear over bias and corners, and equal crossover makes every step droop alike at 2.5 MHz |
| Gain -0.69 to 42.82 dB, steps up to 0.7 dB off | 0 to 42 dB, steps within 0.16 dB over the corners | Taps are placed for exact ratios, stage 1's count the 500 ohm source, and the tap switch carries no signal current |
| Feedback resistors switched in and out | Fixed strings with transmission-gate tap switches that carry no signal current | The switch's on-resistance then sets neither the gain nor the distortion |
| No offset correction | 6-bit trim DAC, StrongARM comparator and a successive-approximation controller with a half-step cell | At 42 dB a few mV of input offset eat most of the output swing |
| CMFB by a differential pair against a reference | Continuous-time resistive-sense CMFB on the first-stage loads, reference from a res_high_po divider | The loads under CMFB also hold the trim DAC's common-mode current and avoid a latched state at start-up |
| 1.4 mA at 1.4 V for I and Q (1.96 mW) | 2.19 mA at 1.8 V for one path and 4.37 mA for the pair, comparators and trim DACs included (tt, extracted) | Lower noise (OTA 1 near 7 nV/rtHz), the trim, and bias mirrors sized for I/Q matching |

## Limits of this release

Only tramp_core is drawn. The ladders, the trim DAC, the comparator, the bias block, the pair's splitter and the offset servo are simulated from their schematics with estimated wire loads, and their switches, strings and long mirrors have no layout. The I/Q pair's image rejection misses its 40 dB stretch rows in the present sample set (39.40 dB at tt, 38.88 dB at the other corners), after meeting them by 0.86 dB in the set before the servos (see I/Q pair). The offset servo's gain change at 2.5 MHz reaches 0.041 dB at ff_hot against a 0.05 dB limit (see Continuous offset loop). The pair's system bench takes 2.5 times one channel's CPU, above the plan's twice. The model's HD3 is an upper bound on the transistors' (see Model), and the model has no mismatch or noise. Its bandwidth lies 6.6 to 8.0% below the transistors' at code 14, because the strings' own capacitance is not in it, and its servos have no offset, no current limit and one corner's figures within a run (see Model). The trim is held after one calibration, and a temperature change after it can take the residual above 0.6 mV (see Offset drift after calibration). OTA 1's tail leaves saturation at the low end of the input range at the slow corners (see Input common-mode range). `signoff/pending` lists what remains open.
