#!/usr/bin/env python3
"""Tramp model bench: block simulations, model parameters, and the model against the transistors."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIT_SWING = 0.6
SLOPE_SWING = 0.15
FIT_BAND_HZ = (1e6, 100e6)
FIT_RMS_LIMIT = 0.2
SERVO_PHASE_LIMIT_DEG = 10.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff, or set it in the environment")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_spice(workdir, name, includes, params, timeout):
    """Runs one block deck and returns what it printed as name = value."""
    deck = workdir / f"{name}.sp"
    lines = [f"Tramp model block {name}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += [f".include {BLOCKS / (name + '.cir')}", ".end", ""]
    deck.write_text("\n".join(lines))
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish in {timeout} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line.lower():
            raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return figures(result.stdout)


def need(found, key, deck):
    if key not in found or not math.isfinite(found[key]):
        raise BenchError(f"{deck}: {key} was not printed")
    return found[key]


def read_columns(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            values = [float(parts[c]) for c in columns]
        except (IndexError, ValueError):
            raise BenchError(f"{path.name}: cannot read line {number}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


# DC transfer: slope at the crossing for A0, then vsat of vsat * tanh(A0 (v - v0) / vsat)
def fit_transfer(points):
    for index in range(len(points) - 1):
        (v_a, y_a), (v_b, y_b) = points[index], points[index + 1]
        if y_a <= 0.0 < y_b or y_a >= 0.0 > y_b:
            v0 = v_a - y_a * (v_b - v_a) / (y_b - y_a)
            break
    else:
        raise BenchError("the core's DC transfer does not cross zero in the swept range")

    peak = max(abs(p[1]) for p in points)
    near = [p for p in points if abs(p[1]) < SLOPE_SWING]
    if len(near) < 3:
        raise BenchError("too few DC points near the crossing for the slope")
    mean_v = sum(p[0] for p in near) / len(near)
    mean_y = sum(p[1] for p in near) / len(near)
    slope = (sum((p[0] - mean_v) * (p[1] - mean_y) for p in near)
             / sum((p[0] - mean_v) ** 2 for p in near))
    a0 = abs(slope)
    sign = 1.0 if slope > 0 else -1.0

    # Least squares by golden-section search on vsat, over the points within 0.6 V differential:
    # twice the 0.3 V peak at which HD3 is specified, so the cubic term fits the range in use
    # rather than the clipping far outside it.
    used = [p for p in points if abs(p[1]) < min(0.95 * peak, FIT_SWING)]

    def error(vsat):
        return sum((sign * vsat * math.tanh(a0 * (p[0] - v0) / vsat) - p[1]) ** 2 for p in used)

    low, high = 0.05, 5.0
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    vsat = (low + high) / 2.0
    residual = math.sqrt(error(vsat) / len(used))
    return a0, sign, v0, vsat, residual


# Loop crossover of A f read from the response: |A| = 1 / f, and the phase margin there
def loop_crossover(rows, column, f):
    response = [(row[0], complex(row[column], row[column + 1])) for row in rows]
    target = 1.0 / f
    for (f_a, a_a), (f_b, a_b) in zip(response, response[1:]):
        if abs(a_a) >= target > abs(a_b):
            weight = (math.log(abs(a_a)) - math.log(target)) / (math.log(abs(a_a)) - math.log(abs(a_b)))
            crossover = math.exp(math.log(f_a) + weight * (math.log(f_b) - math.log(f_a)))
            phase_a = math.atan2(a_a.imag, a_a.real)
            phase_b = math.atan2(a_b.imag, a_b.real)
            if phase_b - phase_a > math.pi:
                phase_b -= 2.0 * math.pi
            if phase_a - phase_b > math.pi:
                phase_b += 2.0 * math.pi
            phase = phase_a + weight * (phase_b - phase_a)
            break
    else:
        raise BenchError(f"the open-loop gain never falls through 1/f = {target:.3g}")

    # The dominant pole has already turned the lowest point by about 90 deg, so the DC phase is
    # the multiple of 180 deg nearest to it plus 90 deg; only the lag past the DC phase counts.
    lowest = math.atan2(response[0][1].imag, response[0][1].real)
    dc_phase = math.pi * round((lowest + math.pi / 2.0) / math.pi)
    lag = (dc_phase - phase) % (2.0 * math.pi)
    if not 0.0 < lag < math.pi:
        raise BenchError(f"phase lag at the loop crossover is {math.degrees(lag):.1f} deg, outside 0 to 180")
    return crossover, math.degrees(math.pi - lag)


# The core's open loop as A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)), A0 known, fitted by damped
# Gauss-Newton on the log of the response over the band where the stages' loops cross over. The
# nulling resistor's zero leads below the output pole, so the core shows more than 90 deg of
# margin under a resistive load, and a zero is needed to follow it.
def fit_core(rows, column, a0):
    band = [(row[0], complex(row[column], row[column + 1])) for row in rows
            if FIT_BAND_HZ[0] <= row[0] <= FIT_BAND_HZ[1]]
    if len(band) < 10:
        raise BenchError("too few points of the core's response in the fitted band")
    frequency = np.array([point[0] for point in band])
    measured = np.array([point[1] for point in band])
    if np.any(measured == 0.0):
        raise BenchError("the core's response is zero inside the fitted band")

    def residual(log_poles):
        p1, zero, p2 = np.exp(log_poles)
        s = 1j * frequency
        error = np.log(a0 * (1.0 + s / zero) / ((1.0 + s / p1) * (1.0 + s / p2)) / measured)
        return np.concatenate([error.real, error.imag])

    # start: p1 from the gain-bandwidth at the band's lower end, zero and p2 near the band's top
    start_p1 = frequency[0] / math.sqrt(max((a0 / abs(measured[0])) ** 2 - 1.0, 1e-6))
    log_poles = np.log([start_p1, FIT_BAND_HZ[1] / 2.0, FIT_BAND_HZ[1] * 2.0])
    error = residual(log_poles)
    damping = 1e-3
    for _ in range(200):
        jacobian = np.empty((error.size, 3))
        for j in range(3):
            shifted = log_poles.copy()
            shifted[j] += 1e-6
            jacobian[:, j] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        try:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = residual(log_poles + step)
        except np.linalg.LinAlgError:
            step, trial = None, None
        if step is not None and np.all(np.isfinite(trial)) and trial @ trial < error @ error:
            log_poles = log_poles + step
            error = trial
            damping = max(damping / 10.0, 1e-9)
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10.0
            if damping > 1e9:
                break
    p1, zero, p2 = (float(value) for value in np.exp(log_poles))
    rms = float(np.sqrt(np.mean(error ** 2)))
    if not rms < FIT_RMS_LIMIT:
        raise BenchError(f"the core's response leaves {rms:.3f} rms of log error to one zero and two poles")
    return p1, zero, p2, rms


def run_model(workdir, params_path, timeout):
    build = workdir / "model_tb.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), "-s", "model_tb",
                               str(ROOT / "rtl" / "tramp_model.sv"), str(ROOT / "benches" / "model_tb.sv")],
                              capture_output=True, text=True)
    (workdir / "model_compile.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise BenchError(f"the model did not compile, see {workdir / 'model_compile.log'}")
    try:
        result = subprocess.run(["vvp", "-n", str(build), f"+tramp_params={params_path}"], cwd=workdir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model did not finish in {timeout} s")
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError(f"the model run failed, see {workdir / 'model.log'}")
    return figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true",
                        help="stop after writing the model's parameter file")
    parser.add_argument("--timeout", type=int, default=900, help="seconds allowed for each simulation")
    args = parser.parse_args()

    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    workdir = Path(env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    blocks = [header, netlist]
    out = {}

    # ladders: tap fractions, string loads, Thevenin resistance at each tap and the input short
    ladders = run_spice(workdir, "ladders", blocks, {}, args.timeout)
    taps = {stage: [need(ladders, f"tap{stage}_{k}", "ladders") for k in range(8)] for stage in (1, 2)}
    strings = {stage: [need(ladders, f"string{stage}_{k}", "ladders") for k in range(8)] for stage in (1, 2)}
    rsum = {stage: [need(ladders, f"rsum{stage}_{k}", "ladders") for k in range(8)] for stage in (1, 2)}
    short_pass = need(ladders, "short_pass", "ladders")
    string = {stage: sum(strings[stage]) / 8.0 for stage in (1, 2)}

    # Stage 1's core is loaded by its own string and stage 2's input, which follows stage 2's tap,
    # and stage 2's by its string alone. The heaviest load, at code 14, and stage 2's load give
    # the core's output resistance.
    stage1_loads = [1.0 / (1.0 / string[1] + 1.0 / (taps[2][k] * string[2])) for k in range(8)]
    load = {1: stage1_loads[7], 2: string[2]}

    # core: offsets, trim step and the input-referred weight of a current at X
    offsets = run_spice(workdir, "core_offset", blocks, {"rload1": load[1], "rload2": load[2]}, args.timeout)
    low = need(offsets, "core1_t0_h0", "core_offset")
    high = need(offsets, "core1_t63_h0", "core_offset")
    middle = need(offsets, "core1_t32_h0", "core_offset")
    middle_half = need(offsets, "core1_t32_h1", "core_offset")
    # Without mismatch both cores have the same offset, so core 2's gives core 1's own and the
    # trim's centre follows from core 1's reading at code 32.
    trim_step = (high - low) / 63.0
    trim_sign = 1.0 if trim_step > 0 else -1.0
    trim_lsb = abs(trim_step)
    offset2 = need(offsets, "core2_t32_h0", "core_offset")
    offset1 = offset2
    trim_center = 32.0 - (middle - offset1) / trim_step
    half_step = (middle_half - middle) / trim_step
    gm1 = {stage: abs(need(offsets, f"core{stage}_gm1", "core_offset")) for stage in (1, 2)}
    for stage in (1, 2):
        if not 1e-5 < gm1[stage] < 1e-1:
            raise BenchError(f"core_offset: core {stage} reads gm1 = {gm1[stage]:.3g} S")

    # comparator: decisions of both signs at 1 mV, and the delay from the clock edge
    comparator = run_spice(workdir, "comparator", blocks, {}, args.timeout)
    first_high = need(comparator, "comp_first_high", "comparator")
    delay_high = need(comparator, "comp_delay_high_ns", "comparator")
    delay_low = need(comparator, "comp_delay_low_ns", "comparator")
    if first_high != 1 or not (0.0 < delay_high < 125.0 and 0.0 < delay_low < 125.0):
        raise BenchError("comparator: Q did not follow 1 mV of each sign within half a clock")
    comp_delay = max(delay_high, delay_low)

    # core: DC transfer under each stage's load
    dc = run_spice(workdir, "core_dc", blocks, {"rload1": load[1], "rload2": load[2]}, args.timeout)
    need(dc, "dc_points", "core_dc")
    rows = read_columns(workdir / "core_dc.txt", [1, 3, 5, 7])
    transfer = {}
    for stage, column in ((1, 0), (2, 2)):
        transfer[stage] = fit_transfer(sorted((row[column], row[column + 1]) for row in rows))

    # output resistance from the gains at the two loads: A = a0_open RL / (RL + r_out)
    gain_1, gain_2 = transfer[1][0], transfer[2][0]
    r_out = (gain_2 - gain_1) / (gain_1 / load[1] - gain_2 / load[2])
    a0_open = gain_1 * (load[1] + r_out) / load[1]

    def loaded_gain(resistance):
        return a0_open * resistance / (resistance + r_out)

    # core: open loop at every bank setting, stage 1 under its load at every code. Stage 1's
    # parameters follow the code (0 to 14), stage 2's its own bank setting (0 to 7).
    params = {f"rload1_{k}": stage1_loads[k] for k in range(8)}
    params["rload2"] = load[2]
    ac = run_spice(workdir, "core_ac", blocks, params, args.timeout)
    if need(ac, "ac_codes", "core_ac") != 8 or need(ac, "ac_loads", "core_ac") != 8:
        raise BenchError("core_ac: not every bank setting and load was simulated")
    cores = {1: [], 2: []}
    for code in range(15):
        bank, tap2 = min(code, 7), code - min(code, 7)
        if tap2 == 0:
            rows = read_columns(workdir / f"core_ac_{bank}.txt", [0, 1, 3])
        else:
            rows = read_columns(workdir / f"core_ac_load_{tap2}.txt", [0, 1, 3])
        a0 = loaded_gain(stage1_loads[tap2])
        cores[1].append((loop_crossover(rows, 1, taps[1][bank]), a0, fit_core(rows, 1, a0)))
    for bank in range(8):
        rows = read_columns(workdir / f"core_ac_{bank}.txt", [0, 5, 7])
        a0 = loaded_gain(load[2])
        cores[2].append((loop_crossover(rows, 1, taps[2][bank]), a0, fit_core(rows, 1, a0)))

    # summing nodes: capacitance at every tap, with the core's input and the tap switches
    summing = run_spice(workdir, "summing", blocks, {"rload1": stage1_loads[0], "rload2": load[2]},
                        args.timeout)
    if need(summing, "summing_taps", "summing") != 8:
        raise BenchError("summing: not every tap was simulated")
    csum = {stage: [need(summing, f"csum{stage}_{k}", "summing") for k in range(8)] for stage in (1, 2)}
    for stage in (1, 2):
        for k in range(8):
            if not (0.0 < csum[stage][k] < 1e-10 and rsum[stage][k] > 0.0):
                raise BenchError(f"summing node of stage {stage} at tap {k}: {rsum[stage][k]:.4g} ohm, "
                                 f"{csum[stage][k]:.4g} F")

    # offset servo: DC transadmittance G and weight K at every code, normal and fast
    servo = run_spice(workdir, "dcoc", blocks, {}, args.timeout)
    if need(servo, "dcoc_modes", "dcoc") != 2:
        raise BenchError("dcoc: not both modes were simulated")
    dcoc = {}
    for mode in ("", "fast_"):
        for k in range(8):
            g = need(servo, f"dcoc_g_{mode}{k}", "dcoc")
            weight = need(servo, f"dcoc_k_{mode}{k}", "dcoc")
            phase = need(servo, f"dcoc_phase_{mode}{k}", "dcoc")
            if abs(abs(phase) - 90.0) > SERVO_PHASE_LIMIT_DEG or not (g > 0.0 and weight > 0.0):
                raise BenchError(f"dcoc: at code {k}{' fast' if mode else ''} the servo is not an integrator "
                                 f"at 1 MHz (G {g:.3g} A/V, K {weight:.3g} A/V/s, {phase:.1f} deg)")
            dcoc[f"dcoc_g_{mode}{k}"] = g
            dcoc[f"dcoc_k_{mode}{k}"] = weight

    # parameter file
    lines = [f"# Tramp model parameters from block simulations at corner {corner}",
             "# written by scripts/model_bench.py"]
    for stage, count in ((1, 15), (2, 8)):
        for k in range(8):
            lines.append(f"tap{stage}_{k} = {taps[stage][k]:.9g}")
            lines.append(f"rsum{stage}_{k} = {rsum[stage][k]:.9g}")
            lines.append(f"csum{stage}_{k} = {csum[stage][k]:.9g}")
        for index in range(count):
            crossing, a0, (p1, zero, p2, rms) = cores[stage][index]
            lines.append(f"gbw{stage}_{index} = {p1 * a0:.9g}")
            lines.append(f"zero{stage}_{index} = {zero:.9g}")
            lines.append(f"p2_{stage}_{index} = {p2:.9g}")
        lines.append(f"vsat_{stage} = {transfer[stage][3]:.9g}")
        lines.append(f"string{stage}_ohm = {string[stage]:.9g}")
        lines.append(f"gm1_{stage} = {gm1[stage]:.9g}")
    lines += [f"{key} = {value:.9g}" for key, value in dcoc.items()]
    lines += [f"a0_open = {a0_open:.9g}", f"r_out_ohm = {r_out:.9g}",
              f"offset1_v = {offset1:.9g}", f"offset2_v = {offset2:.9g}", f"trim_lsb_v = {trim_lsb:.9g}",
              f"trim_sign = {trim_sign:.0f}", f"trim_center = {trim_center:.9g}",
              f"trim_half_lsb = {half_step:.9g}", "comp_offset_v = 0", f"comp_delay_ns = {comp_delay:.6g}",
              f"short_pass = {short_pass:.9g}"]
    params_path = workdir / "tramp_model.params"
    params_path.write_text("\n".join(lines) + "\n")

    # block figures
    for stage in (1, 2):
        a0, sign, v0, vsat, residual = transfer[stage]
        out[f"core{stage}_a0"] = a0
        out[f"core{stage}_vsat_v"] = vsat
        out[f"core{stage}_fit_rms_mv"] = residual * 1e3
        out[f"core{stage}_gm1_ms"] = gm1[stage] * 1e3
        out[f"string{stage}_ohm"] = string[stage]
        for k in range(8):
            out[f"stage{stage}_k{k}_rsum_ohm"] = rsum[stage][k]
            out[f"stage{stage}_k{k}_csum_ff"] = csum[stage][k] * 1e15
            out[f"stage{stage}_k{k}_sum_pole_mhz"] = 1.0 / (2.0 * math.pi * rsum[stage][k] * csum[stage][k]) / 1e6
        label = "c" if stage == 1 else "k"
        for index in range(15 if stage == 1 else 8):
            (crossover, margin), a0, (p1, zero, p2, rms) = cores[stage][index]
            out[f"stage{stage}_{label}{index}_crossover_mhz"] = crossover / 1e6
            out[f"stage{stage}_{label}{index}_margin_deg"] = margin
            out[f"stage{stage}_{label}{index}_zero_mhz"] = zero / 1e6
            out[f"stage{stage}_{label}{index}_p2_mhz"] = p2 / 1e6
            out[f"stage{stage}_{label}{index}_fit_rms"] = rms
    out["core_a0_open"] = a0_open
    out["core_r_out_ohm"] = r_out
    out["trim_lsb_mv"] = trim_lsb * 1e3
    out["trim_sign"] = trim_sign
    out["trim_half_step_lsb"] = half_step
    out["trim_center"] = trim_center
    out["comp_delay_ns"] = comp_delay
    out["offset1_mv"] = offset1 * 1e3
    out["offset2_mv"] = offset2 * 1e3
    out["short_pass_pct"] = short_pass * 100.0

    # Each servo's loop is the noise gain times G / (1 + s G / K) over gm1, so its DC gain and
    # unity-gain frequency follow from the block figures alone.
    for mode in ("", "fast_"):
        for k in range(8):
            out[f"dcoc_g_{mode}{k}_ua_per_mv"] = dcoc[f"dcoc_g_{mode}{k}"] * 1e3
            out[f"dcoc_k_{mode}{k}"] = dcoc[f"dcoc_k_{mode}{k}"]
    for stage in (1, 2):
        for k in range(8):
            for mode, name in (("", "servo"), ("fast_", "servo_fast")):
                g, weight = dcoc[f"dcoc_g_{mode}{k}"], dcoc[f"dcoc_k_{mode}{k}"]
                dc_loop = g / (taps[stage][k] * gm1[stage])
                unity = weight / g * math.sqrt(dc_loop ** 2 - 1.0) if dc_loop > 1.0 else 0.0
                out[f"{name}{stage}_k{k}_unity_khz"] = unity / (2.0 * math.pi) / 1e3
                if not mode:
                    out[f"servo{stage}_k{k}_dc_loop"] = dc_loop

    if not args.params_only:
        # the whole amplifier on transistors
        gains = run_spice(workdir, "gain", blocks + [ROOT / "spice" / "tramp_pga.spice",
                                                     ROOT / "benches" / "static_controls.spice"],
                          {}, args.timeout)
        circuit = [need(gains, f"circuit_gain_c{code}_db", "gain") for code in range(16)]
        circuit_bw = [need(gains, f"circuit_bw_c{code}_mhz", "gain") for code in range(16)]

        # the model
        model = run_model(workdir, params_path, args.timeout)
        modelled = [need(model, f"model_gain_c{code}_db", "model") for code in range(16)]
        modelled_bw = [need(model, f"model_bw_c{code}_mhz", "model") for code in range(16)]
        shifts = [need(model, f"model_dcoc_shift_c{code}_db", "model") for code in range(16)]
        if need(model, "model_select_faults", "model") != 0:
            raise BenchError("the model saw a select that is not one-hot")
        for code in range(16):
            if not (circuit_bw[code] > 0.0 and modelled_bw[code] > 0.0):
                raise BenchError(f"no -3 dB bandwidth at code {code}: transistors {circuit_bw[code]:g} MHz, "
                                 f"model {modelled_bw[code]:g} MHz")

        errors = [m - c for m, c in zip(modelled, circuit)]
        bw_errors = [100.0 * (m / c - 1.0) for m, c in zip(modelled_bw, circuit_bw)]
        for code in range(16):
            out[f"gain_c{code}_model_db"] = modelled[code]
            out[f"gain_c{code}_circuit_db"] = circuit[code]
            out[f"gain_c{code}_err_db"] = errors[code]
            out[f"bw_c{code}_model_mhz"] = modelled_bw[code]
            out[f"bw_c{code}_circuit_mhz"] = circuit_bw[code]
            out[f"bw_c{code}_err_pct"] = bw_errors[code]
            out[f"dcoc_shift_c{code}_db"] = shifts[code]
        out["gain_err_db"] = max(abs(e) for e in errors)
        out["bw_err_pct"] = max(abs(e) for e in bw_errors)
        out["model_dcoc_shift_db"] = max(abs(e) for e in shifts)
        steps = [modelled[k + 1] - modelled[k] for k in range(14)]
        out["model_step_min_db"] = min(steps)
        out["model_step_max_db"] = max(steps)
        out["model_hd3_dbc"] = need(model, "model_hd3_dbc", "model")
        out["model_vout_vppd"] = need(model, "model_vout_vppd", "model")

    for key, value in out.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}")
        sys.exit(1)
