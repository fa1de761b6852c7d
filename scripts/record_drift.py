#!/usr/bin/env python3
"""Offset drift record: worst and sigma over the mismatch samples of the drift bench."""
import argparse
import math
import pathlib
import re
import statistics
import sys

# labels as the drift bench prints them, trim temperature first
TEMPERATURES = [("27c", 27), ("m40c", -40), ("85c", 85)]
START, START_CELSIUS = TEMPERATURES[0]
NAMES = (["trim_code"] + [f"residual_{label}_mv" for label, _ in TEMPERATURES]
         + [f"drift_{label}_uv_per_c" for label, _ in TEMPERATURES[1:]])

FIGURE = re.compile(r"^(\w+) =(.*)$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")

# A printed drift may differ from the one recomputed from the printed residuals only by their
# rounding to six digits.
DRIFT_TOLERANCE = 1e-3


class DriftError(Exception):
    pass


def read_log(path):
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name, text = match.groups()
        if name in found:
            raise DriftError(f"{path}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise DriftError(f"{path}: {name} is {text.strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise DriftError(f"{path}: {name} is {value}")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise DriftError(f"{path}: no {', '.join(missing)}")

    # printed drift against the printed residuals
    for label, celsius in TEMPERATURES[1:]:
        rise = found[f"residual_{label}_mv"] - found[f"residual_{START}_mv"]
        expected = rise / (celsius - START_CELSIUS) * 1e3
        printed = found[f"drift_{label}_uv_per_c"]
        if abs(printed - expected) > DRIFT_TOLERANCE * max(1.0, abs(expected)):
            raise DriftError(f"{path}: drift_{label}_uv_per_c is {printed:g}, but the residuals "
                             f"give {expected:g}")
    return found


def read_run(run, bench, samples):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise DriftError(f"no {bench} runs in {folder}")
    numbered = {}
    for entry in folder.iterdir():
        match = SAMPLE.match(entry.name)
        if match:
            numbered[int(match.group(2))] = entry
    if len(numbered) < 2:
        raise DriftError(f"{folder}: {len(numbered)} mismatch samples (folders CORNER_sample_N), "
                         "and a sigma needs two or more")
    if sorted(numbered) != list(range(1, len(numbered) + 1)):
        gaps = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
        raise DriftError(f"{folder}: sample {gaps[0]} is missing")
    if samples is not None and len(numbered) != samples:
        raise DriftError(f"{folder}: {len(numbered)} samples, {samples} expected")

    figures = []
    for number in sorted(numbered):
        log = numbered[number] / "run.log"
        if not log.is_file():
            raise DriftError(f"no log at {log}")
        figures.append(read_log(log))
    return figures


def spread(values):
    """Mean, sigma and the value of largest magnitude with its sample number (from 1)."""
    worst = max(range(len(values)), key=lambda index: abs(values[index]))
    return statistics.fmean(values), statistics.stdev(values), values[worst], worst + 1


def summarize(figures):
    results = {"samples": len(figures)}
    codes = [sample["trim_code"] for sample in figures]
    results["trim_code_min"] = min(codes)
    results["trim_code_max"] = max(codes)
    for label, _ in TEMPERATURES:
        names = [f"residual_{label}_mv"]
        if label != START:
            names.append(f"drift_{label}_uv_per_c")
        for name in names:
            stem, unit = name.split(f"_{label}_")
            mean, sigma, worst, sample = spread([sample[name] for sample in figures])
            results[f"{stem}_{label}_mean_{unit}"] = mean
            results[f"{stem}_{label}_sigma_{unit}"] = sigma
            results[f"{stem}_{label}_worst_{unit}"] = worst
            results[f"{stem}_{label}_worst_sample"] = sample
    return results


def table(results):
    lines = [
        "| Temperature | Residual mean (mV) | Residual sigma (mV) | Worst residual (mV) "
        "| Drift from 27 C, mean (uV/C) | Drift sigma (uV/C) | Worst drift (uV/C) |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, celsius in TEMPERATURES:
        row = [f"{celsius} C",
               f"{results[f'residual_{label}_mean_mv']:.3f}",
               f"{results[f'residual_{label}_sigma_mv']:.3f}",
               f"{results[f'residual_{label}_worst_mv']:.3f} (sample {results[f'residual_{label}_worst_sample']})"]
        if label == START:
            row += ["", "", ""]
        else:
            row += [f"{results[f'drift_{label}_mean_uv_per_c']:.2f}",
                    f"{results[f'drift_{label}_sigma_uv_per_c']:.2f}",
                    f"{results[f'drift_{label}_worst_uv_per_c']:.2f} "
                    f"(sample {results[f'drift_{label}_worst_sample']})"]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--bench", default="drift")
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    parser.add_argument("--table", help="Markdown table for the datasheet")
    args = parser.parse_args(argv)
    try:
        results = summarize(read_run(pathlib.Path(args.run), args.bench, args.samples))
    except DriftError as error:
        print(f"error: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if args.table:
        pathlib.Path(args.table).write_text(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
