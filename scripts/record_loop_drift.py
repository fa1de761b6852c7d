#!/usr/bin/env python3
"""Drift record on the model: the transistors' residual drift after a calibration at 27 C, with the servos on and off."""

import argparse
import math
import shutil
import sys
from pathlib import Path

import record_drift
from model_system import RecordError, run_bench

# columns of the bench's results, temperatures in the drift record's order (27, -40, 85 C)
LABELS = [label for label, _ in record_drift.TEMPERATURES]
CELSIUS = [celsius for _, celsius in record_drift.TEMPERATURES]
COLUMNS = (["sample"] + [f"residual_{label}" for label in LABELS] + [f"off_{label}" for label in LABELS]
           + [f"on_{label}" for label in LABELS] + ["on_peak", "dc_gain"])


def read_results(path, samples):
    """The bench's line per sample, as dicts of the columns above (volts, gain as a ratio)."""
    if not path.is_file():
        raise RecordError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        try:
            if len(parts) != len(COLUMNS):
                raise ValueError
            values = [int(parts[0])] + [float(part) for part in parts[1:]]
        except ValueError:
            raise RecordError(f"{path.name}: cannot read line {number}")
        if not all(math.isfinite(value) for value in values[1:]) or not values[-1] > 1.0:
            raise RecordError(f"{path.name}: line {number} holds a value that is not finite or a gain under 1")
        rows.append(dict(zip(COLUMNS, values)))
    if [row["sample"] for row in rows] != samples:
        raise RecordError(f"{path.name} holds samples {[row['sample'] for row in rows]}, expected {samples}")
    return rows


def summarize(rows):
    """Worst output and its input-referred value per temperature, servos off and on, and the worst
    output on the servos while the temperature moves."""
    results = {"samples": len(rows)}
    for label in LABELS:
        for mode in ("off", "on"):
            worst = max(rows, key=lambda row: abs(row[f"{mode}_{label}"]))
            results[f"{mode}_{label}_worst_mv"] = worst[f"{mode}_{label}"] * 1e3
            results[f"{mode}_{label}_worst_input_uv"] = worst[f"{mode}_{label}"] / worst["dc_gain"] * 1e6
            results[f"{mode}_{label}_worst_sample"] = worst["sample"]
    worst = max(rows, key=lambda row: row["on_peak"])
    results["on_moving_worst_mv"] = worst["on_peak"] * 1e3
    results["on_moving_worst_sample"] = worst["sample"]
    results["dc_gain"] = rows[0]["dc_gain"]
    return results


def table(results):
    lines = ["| Temperature | Servos off, worst output (mV) | Input-referred (uV) | Servos on, worst output (mV) "
             "| Input-referred (uV) |", "|---|---|---|---|---|"]
    for label, celsius in zip(LABELS, CELSIUS):
        cells = [f"{celsius} C"]
        for mode in ("off", "on"):
            cells += [f"{results[f'{mode}_{label}_worst_mv']:.3f} (sample {results[f'{mode}_{label}_worst_sample']})",
                      f"{results[f'{mode}_{label}_worst_input_uv']:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file written by the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--drift-run", required=True, help="the --out folder of the drift record's signoff sim")
    parser.add_argument("--samples", type=int, default=30, help="number of samples the drift run must hold")
    parser.add_argument("--ramp-us", type=float, default=50.0, help="model time for 67 C of temperature change")
    parser.add_argument("--hold-us", type=float, default=50.0, help="model time held at each end")
    parser.add_argument("--step-ns", type=float, default=10.0, help="model time step")
    parser.add_argument("--work", required=True)
    parser.add_argument("--table", help="Markdown table of the results")
    args = parser.parse_args(argv)

    try:
        drift = record_drift.read_run(Path(args.drift_run), "drift", args.samples)
    except record_drift.DriftError as error:
        raise RecordError(str(error))

    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "samples.txt").write_text("".join(
        f"{number} " + " ".join(f"{figures[f'residual_{label}_mv'] * 1e-3:.9e}" for label in LABELS) + "\n"
        for number, figures in enumerate(drift, 1)))

    run_bench("record_loop_drift_tb", args.params, work, {"STEP_NS": args.step_ns},
              {"samples": work / "samples.txt", "results": work / "results.txt", "ramp_us": args.ramp_us,
               "hold_us": args.hold_us})
    results = summarize(read_results(work / "results.txt", list(range(1, len(drift) + 1))))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if args.table:
        Path(args.table).write_text(table(results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"error: {error}")
        sys.exit(1)
