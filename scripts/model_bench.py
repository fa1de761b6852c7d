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


# Two poles from the loop crossover: |A| = 1 / f and the phase there, with A0 known
def fit_poles(rows, column, f, a0):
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
        raise BenchError(f"phase lag at the loop crossover is {math.degrees(lag):.1f} deg, outside two poles")

    # theta1 + theta2 = lag and a0 f cos(theta1) cos(theta2) = 1, solved by bisection on theta2.
    # Where the nulling resistor's zero leaves less lag than one pole alone would give, there is
    # no second pole to fit below the crossover, and it is put three decades above it.
    def mismatch(theta2):
        return a0 * f * math.cos(lag - theta2) * math.cos(theta2) - 1.0

    single = math.acos(min(1.0, 1.0 / (a0 * f)))
    if lag <= single:
        p2 = crossover * 1e3
        p1 = crossover / math.sqrt((a0 * f) ** 2 / (1.0 + 1e-6) - 1.0)
        return crossover, math.degrees(math.pi - lag), p1, p2

    # the dominant pole lags more, so theta2 lies between lag - 90 deg and lag / 2
    low = max(0.0, lag - math.pi / 2.0) + 1e-9
    high = lag / 2.0
    if mismatch(low) * mismatch(high) > 0.0:
        raise BenchError(f"no two-pole fit at the crossover (f = {f:.4f}, lag {math.degrees(lag):.1f} deg)")
    for _ in range(100):
        middle = (low + high) / 2.0
        if mismatch(low) * mismatch(middle) <= 0.0:
            high = middle
        else:
            low = middle
    theta2 = (low + high) / 2.0
    theta1 = lag - theta2
    p1 = crossover / math.tan(theta1)
    p2 = crossover / math.tan(theta2)
    return crossover, math.degrees(math.pi - lag), p1, p2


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

    # ladders: tap fractions, string loads and the input short
    ladders = run_spice(workdir, "ladders", blocks, {}, args.timeout)
    taps = {stage: [need(ladders, f"tap{stage}_{k}", "ladders") for k in range(8)] for stage in (1, 2)}
    strings = {stage: [need(ladders, f"string{stage}_{k}", "ladders") for k in range(8)] for stage in (1, 2)}
    short_pass = need(ladders, "short_pass", "ladders")
    string = {stage: sum(strings[stage]) / 8.0 for stage in (1, 2)}

    # Stage 1's core is loaded by its own string and stage 2's input, heaviest at code 14, and
    # stage 2's by its string alone. The two loads also give the core's output resistance.
    load = {1: 1.0 / (1.0 / string[1] + 1.0 / (taps[2][7] * string[2])), 2: string[2]}

    # core: offsets and trim step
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

    # core: open loop at every bank setting, poles fitted at each code's loop crossover
    ac = run_spice(workdir, "core_ac", blocks, {"rload1": load[1], "rload2": load[2]}, args.timeout)
    if need(ac, "ac_codes", "core_ac") != 8:
        raise BenchError("core_ac: not every bank setting was simulated")
    poles = {1: [], 2: []}
    for code in range(8):
        rows = read_columns(workdir / f"core_ac_{code}.txt", [0, 1, 3, 5, 7])
        for stage, column in ((1, 1), (2, 3)):
            poles[stage].append(fit_poles(rows, column, taps[stage][code], transfer[stage][0]))

    # output resistance from the gains at the two loads: A = a0_open RL / (RL + r_out)
    gain_1, gain_2 = transfer[1][0], transfer[2][0]
    r_out = (gain_2 - gain_1) / (gain_1 / load[1] - gain_2 / load[2])
    a0_open = gain_1 * (load[1] + r_out) / load[1]

    # parameter file
    lines = [f"# Tramp model parameters from block simulations at corner {corner}",
             "# written by scripts/model_bench.py"]
    for stage in (1, 2):
        for code in range(8):
            lines.append(f"tap{stage}_{code} = {taps[stage][code]:.9g}")
        for code in range(8):
            crossover, margin, p1, p2 = poles[stage][code]
            lines.append(f"gbw{stage}_{code} = {p1 * transfer[stage][0]:.9g}")
            lines.append(f"p2_{stage}_{code} = {p2:.9g}")
        lines.append(f"vsat_{stage} = {transfer[stage][3]:.9g}")
        lines.append(f"string{stage}_ohm = {string[stage]:.9g}")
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
        out[f"string{stage}_ohm"] = string[stage]
        for code in range(8):
            crossover, margin, p1, p2 = poles[stage][code]
            out[f"stage{stage}_k{code}_crossover_mhz"] = crossover / 1e6
            out[f"stage{stage}_k{code}_margin_deg"] = margin
            out[f"stage{stage}_k{code}_p2_mhz"] = p2 / 1e6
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

    if not args.params_only:
        # the whole amplifier on transistors
        gains = run_spice(workdir, "gain", blocks + [ROOT / "spice" / "tramp_pga.spice",
                                                     ROOT / "benches" / "static_controls.spice"],
                          {}, args.timeout)
        circuit = [need(gains, f"circuit_gain_c{code}_db", "gain") for code in range(16)]

        # the model
        model = run_model(workdir, params_path, args.timeout)
        modelled = [need(model, f"model_gain_c{code}_db", "model") for code in range(16)]
        if need(model, "model_select_faults", "model") != 0:
            raise BenchError("the model saw a select that is not one-hot")

        errors = [m - c for m, c in zip(modelled, circuit)]
        for code in range(16):
            out[f"gain_c{code}_model_db"] = modelled[code]
            out[f"gain_c{code}_circuit_db"] = circuit[code]
            out[f"gain_c{code}_err_db"] = errors[code]
        out["gain_err_db"] = max(abs(e) for e in errors)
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
