# Tramp

Tramp is the baseband programmable-gain amplifier of a 2.4 GHz IEEE 802.15.4 low-IF receiver on SKY130. It amplifies the channel filter's differential output at a 2.5 MHz IF by 0 to 42 dB in 3 dB steps, set by a 4-bit code (code 15 repeats code 14), and nulls its own input offset at start-up. It runs from 1.8 V (1.62 to 1.98 V) over -40 to 85 C.

The signal passes two cascaded closed-loop stages of 0 to 21 dB. Each stage is a fully differential two-stage Miller OTA with continuous-time resistive-sense CMFB, inside a res_high_po string whose tap sets the gain. A thermometer bank of cap_mim_m3_1 capacitors follows each stage's code, so that every code crosses over near the same frequency. A signed 6-bit current-steering DAC trims stage 1's offset, a StrongARM comparator senses the output, and a SystemVerilog controller searches the trim code at start-up with the input shorted.

```
          500R               stage 1                          stage 2
 VSP --/\/\-- INP --+-- tramp_ladder_in --+-- tramp_core --+-- tramp_ladder --+-- tramp_core --+-- OUTP -- 1 pF
 VSN --/\/\-- INN --+   (input short)     |                                   |                +-- OUTN -- 1 pF
                                          +-- tramp_trim (on XN1, XP1)        |                +-- tramp_comp --> COMP
 IBIAS --> tramp_bias ---> both cores, trim DAC                                          CLK, CMP_EN --^
 tramp_ctrl: GAIN[3:0] RST_N CLK COMP --> SEL1 SEL2 CC1 CC2 TRIM HALF SHORT CMP_EN CAL_DONE
```

## Results

Both stages simulate the drawn tramp_core, extracted by Magic with capacitance only (view "extracted"); the ladders, the trim DAC, the comparator and the bias block are their hand-written netlists with junction areas and estimated wire loads. Every figure in the table comes from `make check` run by `.ci/run` on a clean clone of commit ed4a511 with an empty HOME: `signoff run signoff/tramp.toml` (five corners, fixed-seed mismatch where a row asks for it) and `signoff run signoff/tramp_core.toml`, whose tables are left in `build/signoff/*/spec/table.md`. Both ended in SIGNOFF PASS. The report of tramp.toml labels its analog rows "met on the schematic" while any leaf is simulated from its netlist, and its notes list those leaves, which do not include tramp_core.

| Row | Limit | Worst | Where | View | Run |
|---|---|---|---|---|---|
| gain_step_min, gain_step_max | 2.6 to 3.4 dB | 2.85 / 2.99 dB | ff_hot / ss_cold | extracted | ac bench, 5 corners |
| bandwidth | at least 4 MHz | 7.10 MHz | ss_hot | extracted | ac bench, 5 corners |
| bandwidth_stretch (printed only) | at least 6 MHz | 7.10 MHz, met | ss_hot | extracted | ac bench, 5 corners |
| phase_margin | at least 45 deg | 61.9 deg | ff_hot | extracted | stb bench, 5 corners |
| cm_phase_margin | at least 45 deg | 68.8 deg | ss_cold | extracted | stb bench, 5 corners |
| offset_residual | at most 0.6 mV | 0.26 mV | tt, worst of 30 samples | extracted | system bench, 30 mismatch samples |
| trim_range | at most 0.25 | 0.147 | ff_cold | extracted | offset bench, 30 samples at each corner |
| noise | at most 25 nV/rtHz | 14.6 nV/rtHz | ss_hot | extracted | noise bench, 5 corners |
| hd3, hd3_stretch, hd3_swing | -40 dBc (stretch -50) at 0.6 Vppd | -73.6 dBc at 0.63 Vppd | ss_hot | extracted | hd3 bench, 5 corners |
| supply_current | at most 4.5 mA | 2.15 mA | tt | extracted | system bench, tt |
| function_corners | at most 0.6 mV | 0.38 mV | ff_hot sample 1 | extracted | system bench, 3 samples at each corner |
| function_typical | at most 0.4 dB | 0.11 dB | tt | extracted | sweep bench, tt |
| code15_repeat | at most 0.1 dB | 0.000004 dB | tt | extracted | sweep bench, tt |
| model_gain | at most 0.3 dB | 0.17 dB | ss_hot | model against extracted | model bench, 5 corners |
| logic_bench | 0 failures | 0 of 1,070 checks | | model and RTL in Icarus | logic bench |
| logic_reset | 0 unknown outputs | 0 of 40 bits | | RTL in Icarus | logic bench |
| flow_routing | 0 violations | 0 | slow and fast | layout (sky130hd) | flow bench |
| flow_setup, flow_hold | slack at least 0 | 197.2 ns / 0.23 ns | slow / fast | layout (sky130hd) | flow bench |
| offset_residual_tone (project row) | at most 0.6 mV | 0.14 mV | tt | extracted | system_tone bench, tt and ss_cold |
| switch_tap_ron (project row) | at most 1 kohm | 876 ohm | ss_cold | schematic (ladders) | switch_ron bench, 5 corners |
| input_short_pass (project row) | at most 3% | 2.7% | ss_cold | schematic (ladder) | switch_ron bench, 5 corners |
| bandwidth_input_range (project row) | at least 4 MHz | 6.64 MHz | ss_hot, source 0.1 V low | extracted | ac bench, ss_cold and ss_hot, source 0.1 V below and above VDD/2 |
| bandwidth_input_range_stretch (project row, printed only) | at least 6 MHz | 6.64 MHz, met | ss_hot, source 0.1 V low | extracted | the same runs |
| phase_margin_input_range (project row) | at least 45 deg | 70.3 deg | ss_hot, source 0.1 V high | extracted | stb bench, ss_cold and ss_hot, source 0.1 V below and above VDD/2 |
| cm_phase_margin_input_range (project row) | at least 45 deg | 65.6 deg | ss_cold, source 0.1 V low | extracted | the same runs |
| residual_search, residual_search_corners (project rows) | at most 0.6 mV at code 14 | 0.26 mV (tt), 0.38 mV (other corners) | tt sample 16, ff_hot sample 1 | extracted | residual bench, 30 samples at tt, 3 elsewhere |
| model_step_min (project row) | at least 2.6 dB | 2.86 dB | ff_hot | model | model bench, 5 corners |
| noise_input_range (project row) | at most 25 nV/rtHz | 14.7 nV/rtHz | ss_hot, source 0.1 V low | extracted | noise bench, ss_cold and ss_hot, source 0.1 V below and above VDD/2 |
| residual_input_range (project row) | at most 0.6 mV at code 14 | 0.25 mV | ss_hot, source 0.1 V low, sample 3 | extracted | residual bench, the same corners and sources, 3 samples each |
| startup_pass (project row) | 1: settled, each stage's gain within 1 dB of nominal, supply current within 10% of the operating point | 1 | every corner, bias on time and 10 us late | extracted | startup bench, 5 corners, 2 bias cases |
| core_phase_margin (drawn core alone) | at least 45 deg | 78.5 deg | ff_hot | extracted | core bench in tramp_core.toml, 5 corners |
| tramp_core DRC and LVS | zero errors, match | 0 (KLayout and Magic), 149 devices and 18 ports match | | layout | tramp_core.toml |

The fault check of the same run caught all five planted faults: a stage 2 ladder segment drawn short (gain_step_min), a stage 1 ladder segment drawn short that reaches the model through its block simulation (model_step_min, with model_gain still met), the comparator's polarity taken the wrong way in the controller (logic_bench), stage 1's bias pin on a net that nothing drives (startup_pass, stage 1's gain -18 dB at every corner), and a missing via2 on the core's XN (LVS of tramp_core.toml). Every row that the earlier sign-off run of commit e54553f also had gave the same figure.

Reported figures, from the same run: the offset before calibration has a sigma of 2.5 to 2.6 mV over the corners as read with the input short on, and the residual with the trim held is worst at code 0 (10.0 mV, input-referred) and falls to 0.38 mV at code 14 (residual bench, worst over 30 samples at tt and 3 at each other corner; the datasheet has every code). The drawn core measures 104.1 by 286.9 um (29,863 um2) with 1,989 fF of extracted wiring capacitance. The controller places and routes in a 75.4 by 75.4 um die with 253 cells.

With the trim held from a calibration at 27 C, the residual at code 14 reaches 0.71 mV at -40 C and 0.65 mV at 85 C, so one of 30 samples at each end lies above the specification's 0.6 mV (drift record on commit ed4a511, `make record-drift`, 30 samples at tt). Its sigma is 0.27 mV at -40 C and 0.25 mV at 85 C, and the drift's sigma 3.7 and 3.3 uV/C. The specification's rows judge the residual after a calibration at each corner, and `signoff/pending` lists the drift as offset_drift.

The whole `.ci/run` of commit ed4a511 took 11.5 minutes on 8 cores, with 76.1 minutes of user and 2.9 minutes of system CPU time (79.1 CPU-minutes). That of commit 5cbe817, whose ac bench reads the tail on three device copies, gave the same tables in 12.3 minutes and 84.8 CPU-minutes (81.8 user, 3.0 system). The code before the start-up row and the input-range rows of noise and the residual (commit e54553f) took 61.8, 76.1 and 65.1 CPU-minutes in three runs on the machine of its landing. Timed one run at a time, the new rows add about 8 CPU-minutes: 158 s for the start-up bench's ten runs and as much again in the fault check, 123 s for the twelve residual runs, 30 s for the four noise runs and about 1 s a run of the ac bench. doc/failures.md says what was done to the run time before.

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
```

The three records are not part of `make check`. The two on the model first run the model bench at their corner for the model's parameters, which takes about three minutes. The drift record runs `benches/drift.toml` on two cores (`JOBS`) in about three CPU-minutes.

The project needs these tools on the path: `signoff` (the sign-off command, version 1.6 or later), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys with its built-in slang frontend, OpenROAD and OpenROAD-flow-scripts (its flow directory in `$FLOW_HOME`), GNU make and Python 3 with NumPy and pytest (the plots also need matplotlib, and the layout picture KLayout's Python module in `$PYTHON_EXE`). The PDK is SKY130 (sky130A) under `$PDK_ROOT`.

`signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI. While designing, one bench runs at one corner with `signoff sim signoff/tramp.toml BENCH --corner tt`, and `signoff extract signoff/tramp_core.toml tramp_core` checks the drawn core's LVS and writes its extraction in seconds.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaves `tramp_core` (including `tramp_ota` and `tramp_ccomp`), `tramp_ladder_in`, `tramp_ladder`, `tramp_trim`, `tramp_comp`, `tramp_bias`, and the levels above (`tramp_stage`, `tramp_pga`) |
| `layout/` | Magic scripts of the drawn core: `tramp_ota.tcl`, `tramp_ccomp.tcl` and `tramp_core.tcl`, which places both and writes the GDS |
| `rtl/` | The calibration controller `tramp_ctrl.sv`, its d_cosim wrapper and the real-number model `tramp_model.sv` |
| `benches/` | Plain ngspice decks, one a bench, the parts they share, the model bench's block decks in `model/`, `crossings.toml` (the configuration of the one-off runs at the crossings of the specification's ranges), `drift.toml` (the drift record's configuration), and the SystemVerilog testbenches of the model bench, the logic bench and the records on the model |
| `scripts/` | Measurement scripts run after a bench (sine fit, harmonics, noise breakdown), the command benches (model, logic, flow), the generator of the benches' static controls, the plot scripts, the records on the model and the drift record's summary |
| `signoff/` | The configurations `tramp.toml` (whole amplifier, kind models) and `tramp_core.toml` (drawn core, kind analog), their locked limits and the open items `pending` |
| `mk/` | Make rules for the co-simulation library and the layout |
| `flow/` | The controller's setup for the stock OpenROAD flow (configuration, SDC, the step after the clock tree) |
| `tests/` | Tests of the measurement scripts (`cases/` holds their inputs and the logic bench's model parameters), and planted faults in `faults/` |
| `doc/` | Datasheet, design review table and design failures |

The leaf netlists in `spice/` are not generated. Four bench files are made by `scripts/gen_static_controls.py` (`make controls`) and say so in their first line: `benches/static_controls.spice` (the static control lines), `benches/startup_controls.spice` (the same lines rising with the supply, for the start-up bench), `benches/code14_start.spice` and `benches/stb_nodesets.spice` (nodesets on the logic gates).
