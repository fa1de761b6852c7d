# Tramp

Tramp is the baseband programmable-gain amplifier of a 2.4 GHz IEEE 802.15.4 low-IF receiver on SKY130. It amplifies the channel filter's differential output at a 2.5 MHz IF by 0 to 42 dB in 3 dB steps, set by a 4-bit code (code 15 repeats code 14), and nulls its own input offset at start-up. It runs from 1.8 V (1.62 to 1.98 V) over -40 to 85 C. The top level tramp_iq pairs two identical channels (I and Q) on one bias splitter, with one controller that calibrates both, for the receiver's two paths.

The signal passes two cascaded closed-loop stages of 0 to 21 dB. Each stage is a fully differential two-stage Miller OTA with continuous-time resistive-sense CMFB, inside a res_high_po string whose tap sets the gain. A thermometer bank of cap_mim_m3_1 capacitors follows each stage's code, so that every code crosses over near the same frequency. A signed 6-bit current-steering DAC trims stage 1's offset, a StrongARM comparator senses the output, and a SystemVerilog controller searches the trim code at start-up with the input shorted. A continuous offset loop, enabled by DCOC_EN, puts a servo on each stage that integrates the stage's output DC and corrects it at its core's X nodes, with a fast mode (DCOC_FAST) that the controller raises after every gain change.

```
          500R               stage 1                          stage 2
 VSP --/\/\-- INP --+-- tramp_ladder_in --+-- tramp_core --+-- tramp_ladder --+-- tramp_core --+-- OUTP -- 1 pF
 VSN --/\/\-- INN --+   (input short)     |                                   |                +-- OUTN -- 1 pF
                                          +-- tramp_trim (on XN1, XP1)        |                +-- tramp_comp --> COMP
 IBIAS --> tramp_bias ---> both cores, trim DAC                                          CLK, CMP_EN --^
 tramp_dcoc (one a stage): stage output --> integrator --> injector into the core's X nodes; DCOC_EN, DCOC_FAST
 tramp_ctrl: GAIN[3:0] RST_N CLK COMP COMP_Q --> SEL1 SEL2 CC1 CC2 TRIM TRIM_Q HALF SHORT CMP_EN CAL_DONE DCOC_FAST

 tramp_iq:  IBIAS --> tramp_bias_iq --> IBIAS_I --> tramp_pga (I): INP_I INN_I --> OUTP_I OUTN_I, COMP_I, TRIM_I[5:0]
                                   --> IBIAS_Q --> tramp_pga (Q): INP_Q INN_Q --> OUTP_Q OUTN_Q, COMP_Q, TRIM_Q[5:0]
            SEL1 SEL2 CC1 CC2 HALF SHORT CLK CMP_EN shared by both channels
```

The datasheet (doc/datasheet.md) has the pins, the figures per corner and the I/Q pair's matching.

## Results

Both stages of every channel simulate the drawn tramp_core, extracted by Magic with capacitance only (view "extracted"); the ladders, the trim DAC, the comparator and the bias blocks are their hand-written netlists with junction areas and estimated wire loads. Every figure in the table comes from `make check` run by `.ci/run` on a clean clone of commit 21a3fa5 with an empty HOME: `signoff run signoff/tramp.toml` (five corners, fixed-seed mismatch where a row asks for it) and `signoff run signoff/tramp_core.toml`, whose tables are left in `build/signoff/*/spec/table.md`. Both ended in SIGNOFF PASS. The report of tramp.toml labels its analog rows "met on the schematic" while any leaf is simulated from its netlist, and its notes list those leaves, which do not include tramp_core.

| Row | Limit | Worst | Where | View | Run |
|---|---|---|---|---|---|
| gain_step_min, gain_step_max | 2.6 to 3.4 dB | 2.85 / 2.99 dB | ff_hot / ss_cold | extracted | ac bench, 5 corners |
| bandwidth | at least 4 MHz | 7.18 MHz | ss_hot | extracted | ac bench, 5 corners |
| bandwidth_stretch (printed only) | at least 6 MHz | 7.18 MHz, met | ss_hot | extracted | ac bench, 5 corners |
| phase_margin | at least 45 deg | 61.8 deg | ff_hot | extracted | stb bench, 5 corners, servos' loads on X and the outputs |
| cm_phase_margin | at least 45 deg | 67.0 deg | ss_cold | extracted | stb bench, 5 corners, servos' loads on X and the outputs |
| offset_residual | at most 0.6 mV | 0.33 mV | tt, worst of 30 samples | extracted | system bench, 30 mismatch samples |
| trim_range | at most 0.25 | 0.195 | ff_cold | extracted | offset bench, 30 samples at each corner |
| noise | at most 25 nV/rtHz | 14.5 nV/rtHz | ss_hot | extracted | noise bench, 5 corners |
| hd3, hd3_stretch, hd3_swing | -40 dBc (stretch -50) at 0.6 Vppd | -73.3 dBc at 0.63 Vppd | ss_hot | extracted | hd3 bench, 5 corners |
| supply_current | at most 4.5 mA | 2.19 mA | tt | extracted | system bench, tt |
| function_corners | at most 0.6 mV | 0.33 mV | tt sample 1 | extracted | system bench, 3 samples at each corner |
| function_typical | at most 0.4 dB | 0.11 dB | tt | extracted | sweep bench, tt |
| code15_repeat | at most 0.1 dB | 0.000004 dB | tt | extracted | sweep bench, tt |
| model_gain | at most 0.3 dB | 0.077 dB | ss_hot | model against extracted | model bench, 5 corners |
| logic_bench | 0 failures | 0 of 2,793 checks | | model and RTL in Icarus | logic bench, I and Q models with their servos |
| logic_reset | 0 unknown outputs | 0 of 47 bits | | RTL in Icarus | logic bench |
| flow_routing | 0 violations | 0 | slow and fast | layout (sky130hd) | flow bench |
| flow_setup, flow_hold | slack at least 0 | 195.6 ns / 0.23 ns | slow / fast | layout (sky130hd) | flow bench |
| offset_residual_tone (project row) | at most 0.6 mV | 0.13 mV | tt | extracted | system_tone bench, tt and ss_cold |
| switch_tap_ron (project row) | at most 1 kohm | 876 ohm | ss_cold | schematic (ladders) | switch_ron bench, 5 corners |
| input_short_pass (project row) | at most 3% | 2.7% | ss_cold | schematic (ladder) | switch_ron bench, 5 corners |
| bandwidth_input_range (project row) | at least 4 MHz | 6.70 MHz | ss_hot, source 0.1 V low | extracted | ac bench, ss_cold and ss_hot, source 0.1 V below and above VDD/2 |
| bandwidth_input_range_stretch (project row, printed only) | at least 6 MHz | 6.70 MHz, met | ss_hot, source 0.1 V low | extracted | the same runs |
| phase_margin_input_range (project row) | at least 45 deg | 70.2 deg | ss_hot, source 0.1 V high | extracted | stb bench, ss_cold and ss_hot, source 0.1 V below and above VDD/2 |
| cm_phase_margin_input_range (project row) | at least 45 deg | 63.4 deg | ss_cold, source 0.1 V low | extracted | the same runs |
| residual_search, residual_search_corners (project rows) | at most 0.6 mV at code 14 | 0.28 mV (tt), 0.30 mV (3 samples a corner) | tt sample 22, ff_hot sample 1 | extracted | residual bench, 30 samples at tt, 3 elsewhere |
| model_step_min (project row) | at least 2.6 dB | 2.85 dB | ff_hot | model | model bench, 5 corners |
| model_bandwidth (project row) | at most 10% | 8.07% | tt, code 14 | model against extracted | model bench, 5 corners |
| noise_input_range (project row) | at most 25 nV/rtHz | 14.7 nV/rtHz | ss_hot, source 0.1 V low | extracted | noise bench, ss_cold and ss_hot, source 0.1 V below and above VDD/2 |
| residual_input_range (project row) | at most 0.6 mV at code 14 | 0.24 mV | ss_cold, source 0.1 V low, sample 1 | extracted | residual bench, the same corners and sources, 3 samples each |
| startup_pass (project row) | 1: settled, each stage's gain within 1 dB of nominal, supply current within 10% of the operating point | 1 | every corner, bias on time and 10 us late | extracted | startup bench, 5 corners, 2 bias cases |
| iq_image_rejection, iq_image_rejection_corners (project rows) | at least 35 dB, codes 0 to 14 at 1.3, 2.5 and 3.7 MHz | 39.4 dB (tt), 38.9 dB (3 samples a corner) | tt sample 1, ss_cold sample 1 | extracted | iq_match bench, 30 samples at tt, 3 elsewhere |
| iq_image_rejection_stretch, iq_image_rejection_corners_stretch (project rows, printed only) | at least 40 dB | 39.4 dB and 38.9 dB, missed | tt sample 1, ss_cold sample 1 | extracted | the same runs, a new sample set (see below) |
| iq_residual, iq_residual_corners (project rows) | at most 0.6 mV at code 14, larger of the two channels | 0.21 mV (tt), 0.15 mV (other corners) | tt sample 3, ss_hot | extracted | iq_system bench, 3 samples at tt, one plain run elsewhere |
| iq_supply_current (project row) | at most 4.5 mA, the pair | 4.36 mA | tt sample 3 | extracted | iq_system bench, 3 samples at tt |
| startup_iq_pass (project row) | 1: both channels settled and live from the shared bias, the pair's supply current within 10% of the operating point | 1 | every corner, bias on time and 10 us late | extracted | startup_iq bench, 5 corners, 2 bias cases |
| dcoc_low_corner (project row) | at most 100 kHz, codes 0 to 14 | 79.0 kHz | ff_hot | extracted | dcoc_ac bench, 5 corners, loop on |
| dcoc_gain_shift (project row) | at most 0.05 dB at 2.5 MHz, loop on against off | 0.041 dB | ff_hot, code 14 | extracted | dcoc_ac bench, 5 corners |
| dcoc_phase_margin, dcoc_fast_phase_margin (project rows) | at least 60 deg, each servo at its stage's codes | 91.8 / 89.7 deg | ff_hot | extracted | dcoc_ac bench, 5 corners |
| dcoc_step_code14, dcoc_step_code0 (project rows) | at most 10 mV output DC with a 10 mV source step | 2.66 mV / 0.66 mV | ss_cold / ss_cold | extracted | dcoc_step bench, 5 corners |
| dcoc_gain_change (project row) | at most 10 mV from the settled DC, 2 us after a 12 dB change in fast mode | 0.94 mV | ss_cold | extracted | dcoc_step bench, 5 corners |
| dcoc_output_dc (project row) | at most 10 mV at every code, loop on, trim held | 3.43 mV | tt sample 2 | extracted | residual bench, 3 samples at tt, DCOC_EN high |
| dcoc_noise, dcoc_hd3, dcoc_iq_image_rejection (project rows) | noise change at most 1 nV/rtHz, HD3 at most -40 dBc, IRR at least 35 dB | 0.14 nV/rtHz, -79.1 dBc, 39.5 dB | tt (IRR sample 1) | extracted | noise, hd3 and iq_match benches at tt with DCOC_EN high, iq_match on 10 samples |
| startup_dcoc_pass (project row) | 1: the start-up checks with DCOC_EN high, both integrators within 10 mV of zero until the short is released | 1 | every corner | extracted | startup bench, 5 corners |
| core_phase_margin (drawn core alone) | at least 45 deg | 78.5 deg | ff_hot | extracted | core bench in tramp_core.toml, 5 corners |
| tramp_core DRC and LVS | zero errors, match | 0 (KLayout and Magic), 149 devices and 18 ports match | | layout | tramp_core.toml |

The fault check of the same run caught all eight planted faults: a stage 2 ladder segment drawn short (gain_step_min), a stage 1 ladder segment drawn short that reaches the model through its block simulation (model_step_min, with model_gain still met), the comparator's polarity taken the wrong way in the controller (logic_bench), the Q channel's trim register fed from the I channel's comparator (logic_bench), stage 1's bias pin on a net that nothing drives (startup_pass), the Q channel's bias pin on a net that nothing drives in tramp_iq (startup_iq_pass), the offset servo's injector drains swapped between the X nodes, which makes the loop positive (dcoc_step_code14), and a missing via2 on the core's XN (LVS of tramp_core.toml).

This release adds the continuous offset loop: a servo tramp_dcoc on each stage of each channel, inside tramp_pga, the pins DCOC_EN and DCOC_FAST, the controller's DCOC_FAST window, the model's servos and summing-node pole, and the benches dcoc_ac and dcoc_step with the loop-on cases of the noise, hd3, iq_match, residual and startup benches (datasheet, Continuous offset loop). Every locked row runs the channel with the servos in it and DCOC_EN low. Against the run of commit 9b7cd6d the rows without mismatch moved by at most 0.5 degrees in a margin (cm_phase_margin, 67.5 to 67.0) and 0.01 MHz in bandwidth, and the supply stayed at 2.19 mA. The servos come last in each channel, so a single channel's devices draw as before (its residual moved from 0.32 to 0.33 mV with the servos' loads), while the pair's Q channel draws a new set: its image rejection reads 39.4 dB at tt and 38.9 dB at the other corners at worst, and misses the 40 dB stretch rows, which gate nothing.

Reported figures, from the same run: the drawn core measures 104.1 by 286.9 um (29,863 um2) with 1,990 fF of extracted wiring capacitance. The controller places and routes in a 86.0 by 86.0 um die with 368 cells. The pair's supply is 4.36 mA at tt at most (sample 3), and each channel's servos draw 0.17 mA at tt with the loop on.

With the trim held from a calibration at 27 C and the loop off, the residual at code 14 leaves the specification's 0.6 mV in 2 of 30 samples once the temperature has moved: 0.71 mV at -40 C and 0.65 mV at 85 C on commit ed4a511, and -0.84 mV at -40 C on the circuit with the servos (`make record-drift`, 30 samples at tt). The specification's rows judge the residual after a calibration at each corner, and `signoff/pending` lists the drift as offset_drift. With DCOC_EN high the loop takes the output DC at code 14 from 99.9 mV to 0.19 mV at -40 C on the model (`make record-loop-drift`).

The whole `.ci/run` of commit 21a3fa5 took 36.3 minutes on 8 cores, with 209.0 minutes of user and 5.4 minutes of system CPU time (214.4 CPU-minutes), and that of commit 4b07b94, before the servo's input isolation, 209.8 CPU-minutes. That is above the 130 CPU-minutes aimed at and above the 200 allowed. Part of it is this machine: the same deck of the system bench without the servos took 30.5 s of CPU here against 21.8 s on the machine of the last landing (commit 9b7cd6d, 113.4 CPU-minutes), so the run would be near 155 to 170 CPU-minutes there, a measure by one deck and not a run. The rest is the servos: with DCOC_EN low they added 21% to the system bench's deck and 41% to the hd3 bench's (one ngspice run each at tt, against the same decks without the servos) and about 10% to iq_match, and the new rows add about 17 CPU-minutes (dcoc_ac 5 runs of about 40 s, dcoc_step 5 of about 26 s and 5 more in the fault check, 5 start-up runs, 10 iq_match, 3 residual and one noise and one hd3 run with the loop on). doc/failures.md says what was done to the servo's cost; the run time is not yet within its bounds.

What remains open is listed in `signoff/pending`, which CI prints: the model's HD3 and the offset drift after calibration.

## Use

Two commands do all the set-up and checking on a fresh machine:

```
make          # builds the controller's co-simulation library and the drawn core, then simulates the whole amplifier at tt
make check    # script tests, then the whole sign-off run of both configurations, the controller's logic bench included; prints signoff/pending
```

`.ci/run` installs the Python packages that the checks use, checks that every tool is present and calls `make check`. Other targets:

```
make layout   # builds build/gds/tramp_core.gds from the Magic scripts in layout/
make plots    # redraws the datasheet's plots from the last sign-off run and the built GDS (needs matplotlib)
make flow     # places and routes the controller with the stock OpenROAD flow under build/flow, prints its violations and slacks
make record-calibration   # 1,000 seeded calibrations on the model at CORNER (tt unless given), histogram and waveform plots
make record-spectrum      # long coherent spectrum of the model at code 14, 0.6 Vppd at 2.5 MHz
make record-drift         # offset drift on the transistors: 30 mismatch samples at tt, trimmed at 27 C, residual at code 14 read at 27, -40 and 85 C
make record-settling      # output DC of the model after 12 dB GAIN steps with the offset servos, with and without the fast mode
make record-loop-drift    # the drift record's residuals on the model after a calibration at 27 C, offset servos on and off
```

The five records are not part of `make check`. The four on the model first run the model bench at their corner for the model's parameters, which takes about 70 s of CPU, and record-loop-drift runs record-drift first if its run is missing. The drift record runs `benches/drift.toml` on two cores (`JOBS`) in about three CPU-minutes. The pair's bias chain record is one command, `signoff sim benches/bias_chain.toml bias_chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` (add `--samples 100` for the I/Q difference), and takes seconds.

The project needs these tools on the path: `signoff` (the sign-off command, version 1.6 or later), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys with its built-in slang frontend, OpenROAD and OpenROAD-flow-scripts (its flow directory in `$FLOW_HOME`), GNU make and Python 3 with NumPy and pytest (the plots also need matplotlib, and the layout picture KLayout's Python module in `$PYTHON_EXE`). The PDK is SKY130 (sky130A) under `$PDK_ROOT`.

`signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI. While designing, one bench runs at one corner with `signoff sim signoff/tramp.toml BENCH --corner tt`, and `signoff extract signoff/tramp_core.toml tramp_core` checks the drawn core's LVS and writes its extraction in seconds.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaves `tramp_core` (including `tramp_ota` and `tramp_ccomp`), `tramp_ladder_in`, `tramp_ladder`, `tramp_trim`, `tramp_comp`, `tramp_bias`, `tramp_bias_iq` (the pair's splitter), `tramp_dcoc` (the offset servo), and the levels above (`tramp_stage`, `tramp_pga`, `tramp_iq`) |
| `layout/` | Magic scripts of the drawn core: `tramp_ota.tcl`, `tramp_ccomp.tcl` and `tramp_core.tcl`, which places both and writes the GDS |
| `rtl/` | The calibration controller `tramp_ctrl.sv`, its d_cosim wrapper and the real-number model `tramp_model.sv` |
| `benches/` | Plain ngspice decks, one a bench, the parts they share, the model bench's block decks in `model/`, `crossings.toml` (the configuration of the one-off runs at the crossings of the specification's ranges), `drift.toml` (the drift record's configuration), `bias_chain.toml` (the pair's bias chain record), and the SystemVerilog testbenches of the model bench, the logic bench and the records on the model |
| `scripts/` | Measurement scripts run after a bench (sine fit, harmonics, noise breakdown), the command benches (model, logic, flow), the generator of the benches' static controls, the plot scripts, the records on the model and the drift record's summary |
| `signoff/` | The configurations `tramp.toml` (whole amplifier, kind models) and `tramp_core.toml` (drawn core, kind analog), their locked limits and the open items `pending` |
| `mk/` | Make rules for the co-simulation library and the layout |
| `flow/` | The controller's setup for the stock OpenROAD flow (configuration, SDC, the step after the clock tree) |
| `tests/` | Tests of the measurement scripts (`cases/` holds their inputs and the logic bench's model parameters), and planted faults in `faults/` |
| `doc/` | Datasheet, design review table and design failures |

The leaf netlists in `spice/` are not generated. Eight bench files are made by `scripts/gen_static_controls.py` (`make controls`) and say so in their first line: `benches/static_controls.spice` (the static control lines), `benches/startup_controls.spice` (the same lines rising with the supply, for the start-up bench), `benches/code14_start.spice` and `benches/stb_nodesets.spice` (nodesets on the logic gates), for the I/Q pair `benches/iq_controls.spice`, `benches/startup_iq_controls.spice` and `benches/iq_code14_start.spice`, and for the offset loop's step bench `benches/dcoc_step_controls.spice`.
