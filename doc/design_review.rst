Design review
=============

The plan was reviewed before any design work, by reviewers who had only the specification and the plan and worked concrete cases by calculation, without simulation. A second reading of the plan added R2-1, the review of the first landing (the schematic at five corners) added RV-1 to RV-8, the review of the first sign-off added RV-9, RV-10 and Q-2, the review of the input-range repairs added RV-11 to RV-13, and the review of the plan for the Q channel and the offset loop added Q-1 and Q-3 to Q-6. The table keeps each finding with its failing case, its severity, the fix now in the design and the test or run that covers it. Every covering run of a built part is now built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - The search keeps a bit while OUTP > OUTN, so it ends on the largest level below the offset and leaves 0 to 1 LSB, one-sided. With 3.00 mV and a 0.476 mV LSB it holds code 37 and leaves 0.38 mV; a hot sample reaches 0.6 mV.
     - Blocks offset_residual and function_corners
     - A half-weight cell (HALF) shifts the trim half a step during the search and is released with CAL_DONE, so the held code is the nearest level.
     - The logic bench plants offsets at 0.05, 0.5 and 0.95 LSB above levels across the range, both signs, around the real-number model, and checks each final code and the model's residual (row logic_bench). The system bench prints ``trim_code``; rows offset_residual (30 samples at tt) and function_corners.
   * - DR-2
     - The trim is I/gm1 at the input and its units come from the fixed IBIAS. gm1 is 1.24 times its 27 C value at -40 C and 0.85 times at 85 C, so the range shrinks when cold and the LSB grows when hot.
     - Blocks the 4-sigma range at -40 C
     - Untrimmed sigma held to 2.5 mV, range 15.75 mV and LSB 0.5 mV at tt.
     - Offset bench with 30 samples at all five corners (row trim_range), printing ``cal_range_mv``. The model bench prints the trim's step at core 1's input (``trim_lsb_mv``) at every corner.
   * - DR-3
     - A 30-sample sigma has a 13% spread, so a design at 0.233 against 0.25 fails the fixed seeds about one time in four.
     - Blocks trim_range by chance
     - Ratio budget at most 0.16 at tt and 0.20 at -40 C.
     - Row trim_range at every corner, with the raw offset printed beside it (``raw_cal_mv``).
   * - DR-4
     - Read at code 14 with the short on, a full-scale trim asks for 2.25 V differential, beyond the output swing, so the range reads about 9 mV on a correct DAC and large offsets clip.
     - Breaks verification
     - The offset bench reads stage 1's output at code 14 and refers it to the input. It gives no figure if any reading exceeds 1 V differential.
     - Offset bench: ``largest_mid_v`` and a planted 3 mV input offset read back (``readback_mv``, ``readback_err_pct``, within 5%).
   * - DR-5
     - With the DAC's IOP on XP, more trim raises OUTP - OUTN after the inverting second stage, the controller keeps every bit and the output rails.
     - Blocks calibration
     - The sign is fixed at the pins: a larger TRIM moves OUTP - OUTN down, and IOP is wired to stage 1's XN.
     - The model bench prints ``trim_sign`` at every corner from the trim and core 1 simulated together (+1: a larger TRIM raises core 1's input offset, which moves OUTP - OUTN down through the two inverting stages). The logic bench covers both offset signs.
   * - DR-6
     - With SHORT on, stage 1's noise gain differs from its value in use, so the trim nulls OTA 2's offset at the wrong weight.
     - Erodes the residual budget
     - Budgeted in the residual (see R2-1 for the revised weight).
     - System bench prints ``out_before_mv`` and ``out_after_mv``, the output offset averaged just before and just after SHORT falls.
   * - DR-7
     - Stage 1's taps must count the 500 ohm source and stage 2's must not. One set of taps in both stages puts a step at 3.26 dB or 2.76 dB.
     - Erodes gain-step margin
     - Two ladder leaves, ``tramp_ladder_in`` (corrected taps and the short) and ``tramp_ladder`` (plain taps).
     - AC bench prints ``tap1_kK_err_db`` and ``tap2_kK_err_db`` for each tap at 100 kHz, stage 1's with stage 2 at 0 dB and stage 2's with stage 1 at 21 dB.
   * - DR-8
     - A fixed capacitor and three binary branches cannot follow beta, spreading the crossover by plus or minus 12% with a 26% jump between codes 6 and 7.
     - Erodes step and phase margin
     - A thermometer bank of seven branches (CC[6:0]), each sized for its own code.
     - Stability bench prints the crossover at every code of both stages (``fc1_cC_mhz``, ``fc2_cC_mhz``); AC steps at every corner.
   * - DR-9
     - At 1.62 V and -40 C a switch at VDD/2 has about 24 mV of overdrive with nfet_01v8, so on-resistance rises 5 to 10 times and moves the bank's zero and the code-0 gain.
     - Erodes noise, zero placement and steps
     - Low-threshold switch devices sized at ss_cold, and each bank branch with its own nulling resistor at least ten times the switch.
     - AC steps and stability at ss_cold in every CI run.
   * - DR-10
     - Holding OTA 1's flicker noise needs about 0.33 pF of gate, which with a 60 kohm string puts the code-0 feedback pole near the crossover at ff_cold.
     - Blocks phase_margin or erodes noise
     - Stage 1's string halved to about 33 kohm; flicker given its own budget line. The low-threshold input pair's flicker is low enough with about 94 fF of gate (1.7 nV/rtHz at ss_hot). Stage 2's feedback pole sits below the plan's four times the crossover at code 0 and ff_cold (near 1.8 times by calculation since the transmission gates), with 62.8 degrees of phase margin there on the extracted core (see Design failures).
     - Stability at code 0 and ff_cold (row phase_margin); noise bench prints OTA 1's flicker and thermal parts and the res_high_po thermal part (``vn_ota1_flicker_nv``, ``vn_ota1_thermal_nv``, ``vn_res_high_po_thermal_nv``) at every corner.
   * - DR-11
     - The core to be drawn was two leaves, so its extraction would replace no simulated netlist.
     - Breaks verification
     - ``tramp_core`` is the leaf; it includes the OTA and the bank files.
     - ``signoff/tramp.toml`` gives ``tramp_core`` its layout key, so every bench of the whole amplifier simulates its extraction, and ``signoff/tramp_core.toml`` (kind analog) judges it alone: DRC, LVS and row core_phase_margin.
   * - DR-12
     - The common-mode loop sees the same Miller capacitors without beta, so its crossover scales with 1/Cc and reaches about 28 degrees at code 7 if set at code 0.
     - Blocks cm_phase_margin
     - The common-mode loop is designed at code 7 and ff_cold.
     - Stability bench prints the common-mode phase margin at every code of both stages (``cmpm1_cC_deg``, ``cmpm2_cC_deg``), row cm_phase_margin at every corner.
   * - R2-1
     - A short of about 920 ohm across the inputs passes 48% of the source EMF. A 4.8 mVppd tone at 2.5 MHz during calibration then adds up to 1.2 mV at the input, a comparison near its peak keeps a wrong bit, and the residual reaches about 1 mV.
     - Blocks offset_residual with a live input
     - The short is sized below 30 ohm at every corner, so it passes under 3% of the EMF. The release term is budgeted at 0.016 of OTA 2's offset.
     - Bench ``system_tone``: the whole circuit calibrates with the tone present, row ``offset_residual_tone`` of the project's configuration.
   * - RV-1
     - Every tap switch of both ladders and the input short was a single nfet_01v8_lvt, while the specification names transmission gates. At ss_cold and 0.91 V common mode that switch reaches 4.95 kohm, and the short passes 13% of the source EMF.
     - Against the specification
     - Every tap switch and the short are an lvt NMOS and PMOS in parallel with complementary drive. The PMOS half is twice the NMOS width, because neither half conducts well near 0.85 to 0.9 V at ss_cold, and the pair is held near the least summing-node load that keeps the tap under 900 ohm.
     - Bench ``switch_ron`` sweeps the common mode over VDD/2 plus or minus 0.1 V at every corner in CI (rows switch_tap_ron and input_short_pass), and was run at the crossings, ff_hot with 1.62 V among them, outside CI (datasheet, Gain network). AC, stability and ``system_tone`` at their corners in CI.
   * - RV-2
     - The stability bench placed tramp_ota and tramp_ccomp as parts, so after drawing it would still simulate the schematic OTA and bank.
     - Breaks verification of phase_margin and cm_phase_margin
     - ``tramp_core`` has SENSEP and SENSEN ports, tied to the outputs in ``tramp_stage``. The stability bench places ``tramp_core`` itself with the probe between its outputs and the ladder and sense ports.
     - Rows phase_margin and cm_phase_margin at every corner, simulated on the extracted core (``tramp_core`` carries its layout key in ``signoff/tramp.toml``).
   * - RV-3
     - The residual at codes 0 to 13 was never measured, because the system bench holds code 14 and the sweep has no mismatch.
     - Against the specification (reported figure)
     - A bench runs the trim search at code 14 by operating points, as the controller does, then reads the input-referred offset at every code with that trim held.
     - Bench ``residual`` prints ``residual_cK_mv``, ``residual_worst_mv`` and ``trim_code`` in every run (30 samples at tt and 3 at every other corner, rows residual_search and residual_search_corners hold code 14 to 0.6 mV). The worst over samples and corners is in the README and the datasheet.
   * - RV-4
     - The review table did not say how the plan's cases were worked, nor that no simulation was run.
     - Wording
     - The table says "by calculation, without simulation".
     - This document.
   * - RV-5
     - A slip above the leaves moves no figure of the model, so it cannot show that the model takes its parameters from the block simulations.
     - Model fault untested
     - The model bench prints the model's own smallest and largest step and its trim step, from parameters that come only from the leaves' simulations. The project row model_step_min holds the model's smallest step to 2.6 dB at every corner.
     - The fault ``tests/faults/ladder_in_segment_model.patch`` (stage 1's segment between taps 6 and 5 drawn too short) fails model_step_min in the fault check.
   * - RV-6
     - A patch to the layout script changes no GDS unless the fault entry rebuilds it, and a broken centroid changes no DRC or LVS result.
     - Breaks the fault check
     - The layout fault leaves out the via2 that joins the input pair's XN drain track to its metal3 column, a slip that LVS sees, and its entry rebuilds the GDS with ``make layout``.
     - The fault check of ``signoff/tramp_core.toml``.
   * - RV-7
     - The logic bench has no corner, so the model inside it cannot take a corner's block figures.
     - Model parameters typed in
     - The logic bench drives the model over ranges wider than every corner's figures of the model bench (trim LSB, core 1 offset, comparator offset and delay), prints them, and the datasheet records them.
     - Command bench ``logic`` (row logic_bench, 1,070 checks) and the planted fault ``ctrl_comparator_polarity.patch``, which the fault check must see fail logic_bench.
   * - RV-8
     - A linear model shows nothing in a long spectrum.
     - Records on the model would be empty
     - Each stage of the model compresses its core's output as vsat tanh(u / vsat) inside the loop, with vsat fitted to the core's DC transfer under that stage's load at the same corner.
     - The model bench prints ``model_hd3_dbc`` at 0.6 Vppd at every corner; the long-spectrum record on the model (``make record-spectrum``) is in the datasheet.
   * - RV-9
     - The datasheet states an input common mode of VDD/2 plus or minus 0.1 V, but only the switch bench moved the source. With the source 0.1 V low, stage 1's summing node follows it and OTA 1's tail leaves saturation at ss, so the bandwidth fell from 6.76 to 6.03 MHz at ss_hot and from 8.33 to 6.93 MHz at ss_cold, and the common-mode margin to 55.5 degrees at ss_cold. The stability bench judged the output common mode against the source, so it gave no figures once the source moved.
     - Erodes bandwidth, trim LSB and common-mode margin at ss
     - Every NMOS mirror of the OTA runs at half its current density (bias diode 4/1 um, tail 88/1 um, sinks 160/1 um, CMFB tails 8/1 um), so the tail needs about 30% less headroom. The core is redrawn. The stability bench judges the output common mode against VDD/2.
     - Project rows bandwidth_input_range, bandwidth_input_range_stretch (6 MHz, printed only), phase_margin_input_range and cm_phase_margin_input_range run the ac and stb benches with the source 0.1 V below and above VDD/2 at ss_cold and ss_hot in CI. The crossings were run the same way once, outside CI (datasheet, Crossings).
   * - RV-10
     - The core bench's comments and the datasheet said that its strings are 60 kohm a side and that bank code 7 is 21 dB, but its resistor lengths ignored the contact heads and gave 43.9 kohm at code 0 and 20.4 dB at code 7.
     - Wrong figures in the datasheet
     - The strings are drawn to what the text says, counting the heads: 129.1 um a piece at code 0, and 20.16 and 238.1 um at code 7 (tap at 0.082 of the string).
     - The core bench prints each copy's string resistance and closed-loop gain (``string_c0_kohm``, ``string_c7_kohm``, ``gain_c0_db``, ``gain_c7_db``) at every corner of ``signoff/tramp_core.toml``.
   * - Q-2
     - The recorded CI runs of the last landing took 159 to 208 CPU-minutes, ten minutes of them in the stability bench at ff_cold, where every operating point fell back to gmin stepping, and the Q channel and the offset loop add benches. A 2-core machine must end CI within 120 minutes.
     - Blocks CI on a 2-core machine
     - Logic gates are started at their rails, and the NMOS of the static gates that set a state (the ladders' tap and short drivers, the trim DAC's gate drive and the bank's gate drive in the drawn core) are 0.18 um long, because at 0.15 um Newton two-cycles on them at ff and -40 C. The comparator's clocked gates stay at 0.15 um. No operating point of the ac, residual, noise, hd3, model or stability benches falls back at any corner. Benches save only the vectors they read, the noise breakdown uses a sorted lookup, and the hd3 bench settles for 4.0 us.
     - The whole ``.ci/run`` time, wall and CPU, in the README, and the CPU time of one run of each new bench in the datasheet (I/Q pair, Run time, and Continuous offset loop, Run time): iq_match 18.3 s, iq_system 54.5 s, startup_iq 34 and 52 s at tt. With the offset servos the run of commit 21a3fa5 took 214.4 CPU-minutes on this machine, above the 200 allowed, and the README says what part belongs to the machine and what to the servos. The pair's benches run 30 samples at tt and 3 elsewhere (iq_match) and 3 samples at tt with one plain run elsewhere (iq_system). The start-up benches (``startup``, ``startup_iq``) show the power-up at every corner from a supply ramp.
   * - Q-3
     - The servos sense the stage outputs and inject at the X nodes, inside tramp_pga. Kept outside with tramp_pga unchanged, the locked rows would judge a netlist that is not the channel that ships, and the stability bench, which builds its stages around bare cores, would never see the servo's load on X and on the outputs.
     - Rows judge another netlist
     - The servos sit inside tramp_pga, one on each stage, and tramp_pga and tramp_iq gain DCOC_EN and DCOC_FAST. Every bench of the amplifier runs that netlist, with DCOC_EN low for the locked rows. The stability bench and the drawn core's bench place a servo with DCOC_EN low on each stage or core, its sense on the outputs and its injector on X.
     - Every locked row in CI on the netlist with the servos (the report's notes list tramp_dcoc among the simulated cells), rows phase_margin, cm_phase_margin and core_phase_margin with the servos' loads.
   * - Q-4
     - With the injector switched by the CC lines, a 12 dB code change multiplies the held correction by about 3.2 and steps the output by about 80 mV, and a tenfold injector in fast mode drives stage 1's output near 1 V.
     - Output steps at every code change
     - The injector's transconductance is fixed. The corner follows the code through the integrator's input string, tapped by the CC lines at 37.5 kohm times the stage's noise gain, and the fast mode adds a parallel string of a thirteenth of it.
     - Project rows dcoc_gain_change (output DC 2 us after a 12 dB code change in fast mode, within 0.95 mV of its settled value at every corner, limit 10 mV), dcoc_step_code14 and dcoc_step_code0 (bench dcoc_step), and dcoc_low_corner, dcoc_gain_shift and the margins in both modes (bench dcoc_ac).
   * - RV-11
     - The start-up bench ran in no row, and it passed when MIDP, MIDN, OUTP and OUTN ended within 0.1 V of VDD/2. The ladders pull an unbiased stage's outputs to the source's VDD/2, so with stage 1's bias pin on a net that nothing drives it still printed startup_pass = 1 at tt (stage 1's common mode 0.917 V, differential 0.00001 mV). Its settling time was the supply ramp entering that band, and the bias always rose with the supply.
     - Start-up not shown
     - The bench powers up in the reset state, then releases the input short and steps the source by 1 mV differential. Each stage's output must move by its nominal 21 dB within 1 dB, and the supply current in the reset state must be within 10% of the operating point of the same state. Settling is counted from the moment the supply and the bias are both within 1% of their final values. A second case starts the bias 10 us after the supply is up.
     - Project row startup_pass at every corner with both bias cases. The planted fault ``tests/faults/pga_stage1_bias_open.patch`` (stage 1's bias pin on an undriven net, which the earlier bench passed) must fail it in the fault check.
   * - RV-12
     - With the source 0.1 V below VDD/2 at ss_cold, OTA 1's tail sits at 0.070 V against a saturation voltage of 0.104 V and carries 148 uA of its nominal 220 uA, inside triode, so gm1 falls. Only bandwidth and loop margins were judged at that end, and no bench printed the tail or the output common modes.
     - Erodes gm1, noise and the trim step at ss
     - The ac bench prints both stages' output common mode and OTA 1's tail voltage, saturation voltage, current and share of 220 uA at codes 0 and 14 for every source common mode it runs, and the OTA's comments and the datasheet state the tail's state as measured. A redesign that keeps the tail in saturation (wider input pair in its own p-well on the tail, 18-unit tail) was simulated on the schematic and not adopted in this release (datasheet, Input common-mode range).
     - Project rows noise_input_range and residual_input_range (three mismatch samples a corner) with the source 0.1 V below and above VDD/2 at ss_cold and ss_hot, beside the bandwidth and margin rows of RV-9.
   * - RV-13
     - Lesser findings. Q-2's line said that every static logic gate's NMOS is 0.18 um long, while the comparator's clocked gates are 0.15 um. Mismatch figures before and after a layout edit were presented as a change, although the extraction's new device order makes them different sample sets. Stage 2's output common mode sits 43 mV above VDD/2 at tt against 6 mV below for stage 1, with no bench printing it and no cause stated. The residual after calibration was given at the calibration temperature only.
     - Wording and missing figures
     - Q-2's line and the datasheet name the 0.18 um gates. The datasheet calls the mismatch figures across the redraw different sample sets. The cause of stage 2's common mode is stated in the datasheet and the system bench prints both stages' output common mode. A record outside CI (``make record-drift``) trims at 27 C and reads the residual at -40 and 85 C with the trim held.
     - System bench (``cm1_from_mid_mv``, ``cm2_from_mid_mv``) in every CI run. The drift record's worst and sigma are in the datasheet, and its result above the specification's 0.6 mV stands in ``signoff/pending`` as offset_drift.
   * - Q-1
     - The plan took res_high_po and cap_mim_m3_1 to have no mismatch. The kit gives res_high_po a body term of 2.06% um and a contact-head term and the MIM 0.47% um, so a ladder piece has about 1.3% sigma. A run of two channels, each on its own ideal 10 uA, gave the image rejection 32.0 dB at worst over 30 samples at tt, with the phase difference from each core's bias chain outweighing the gain difference.
     - Blocks the pair's image rejection
     - The row is IRR at 35 dB or more, with a 40 dB stretch. The bias chain was taken apart by simulation: tramp_bias's mirrors (4/2 and 8/2 um) were the largest contributor and are now long devices of much larger area, and each OTA's bias diode is two 4/1 um fingers at 20 uA. The splitter's PMOS outputs add 0.048 degrees of sigma. The phase difference's sigma at 3.7 MHz fell from 0.78 to 0.35 degrees and the worst IRR from 35.0 to 40.9 dB (datasheet, I/Q pair).
     - Project rows iq_image_rejection (30 samples at tt), iq_image_rejection_corners (3 samples at every corner) and their 40 dB stretch rows, bench iq_match, every device's mismatch in both channels and the splitter.
   * - Q-5
     - The plan measured the pair at 1.5 and 3.5 MHz, inside the signal's band of about 1.3 to 3.7 MHz, where the phase difference is largest at the upper edge, and with no servo.
     - Image rejection not shown at the band edges
     - iq_match runs at 1.3, 2.5 and 3.7 MHz at every code, with the loop off and, with DCOC_EN high, on. With the loop off the worst case falls at 3.7 MHz at 14 of the 15 codes. The servos' corners are 29 to 31 kHz a stage at tt, so each leads by about 1.3 degrees at 1.3 MHz.
     - The iq_match rows at every code and the three frequencies, and project row dcoc_iq_image_rejection (iq_match with DCOC_EN high, 10 samples at tt): 39.51 dB at worst against 39.40 dB with the loop off on the same samples.
   * - Q-6
     - The d_cosim wrapper presented two 20-bit output vectors, and the controller with a second trim register has 46 output bits. The shim builds its bit masks as int, so a vector wider than 31 bits reads the wrong bits.
     - Wrong trims in the pair's system bench
     - The wrapper presents 8 input bits and two 23-bit output vectors, and with DCOC_FAST two vectors of 23 and 24 bits.
     - iq_system reads each channel's trim back as its own code (27 and 28, 32 and 30, 30 and 37 in the three samples at tt), the logic bench checks both codes (2,793 checks with the servos' checks), and the planted fault ``ctrl_trim_q_from_comp_i.patch`` (the Q trim fed from COMP) must fail logic_bench.
