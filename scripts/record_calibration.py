#!/usr/bin/env python3
"""Calibration record: the controller trims the model over seeded random offsets."""

import argparse
import math
import random
import sys
from pathlib import Path

from model_system import RecordError, run_bench

LIMIT_MV = 0.6


def simulate(args, work):
    # seeded offsets, input-referred
    draw = random.Random(args.seed)
    offsets = [draw.gauss(0.0, args.sigma_mv * 1e-3) for _ in range(args.runs)]
    (work / "offsets.txt").write_text("".join(f"{value:.9e}\n" for value in offsets))

    run_bench("record_calibration_tb", args.params, work, {"STEP_NS": args.step_ns},
              {"offsets": work / "offsets.txt", "results": work / "results.txt",
               "waveform": work / "waveform.txt"})
    return offsets


def read_results(work, offsets):
    rows = []
    for number, line in enumerate((work / "results.txt").read_text().splitlines(), 1):
        parts = line.split()
        try:
            rows.append((int(parts[0]), float(parts[1]), int(parts[2]), int(parts[3]), float(parts[4])))
        except (IndexError, ValueError):
            raise RecordError(f"results.txt: cannot read line {number}")
    if len(rows) != len(offsets):
        raise RecordError(f"{len(rows)} results for {len(offsets)} offsets")
    late = [row[0] for row in rows if row[2] < 0]
    if late:
        raise RecordError(f"{len(late)} runs never reached CAL_DONE, the first is run {late[0]}")
    return rows


def read_waveform(work):
    time_us, vout, trim, done = [], [], [], []
    for number, line in enumerate((work / "waveform.txt").read_text().splitlines(), 1):
        parts = line.split()
        try:
            time_us.append(float(parts[0]) * 1e-3)
            vout.append(float(parts[1]))
            trim.append(int(parts[2]))
            done.append(int(parts[3]))
        except (IndexError, ValueError):
            raise RecordError(f"waveform.txt: cannot read line {number}")
    if not time_us:
        raise RecordError("waveform.txt is empty")
    return time_us, vout, trim, done


def plot(args, rows, waveform):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    residuals = [row[4] * 1e3 for row in rows]
    figure, axis = plt.subplots(figsize=(5, 2.6))
    axis.hist(residuals, bins=40, color="tab:blue")
    for limit in (-LIMIT_MV, LIMIT_MV):
        axis.axvline(limit, color="gray", linestyle="--")
    axis.set_xlabel("residual offset at code 14, input-referred (mV)")
    axis.set_ylabel("runs")
    axis.set_title(f"{len(rows)} calibrations on the model, {args.corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.histogram, dpi=100)
    plt.close(figure)

    if args.waveform:
        time_us, vout, trim, done = waveform
        figure, axes = plt.subplots(3, 1, figsize=(5, 4), sharex=True,
                                    gridspec_kw={"height_ratios": [2, 2, 1]})
        axes[0].plot(time_us, vout, linewidth=0.8)
        axes[0].set_ylabel("VOUT (V)")
        axes[1].step(time_us, trim, where="post", linewidth=0.8)
        axes[1].set_ylabel("TRIM")
        axes[2].step(time_us, done, where="post", linewidth=0.8)
        axes[2].set_ylabel("CAL_DONE")
        axes[2].set_yticks([0, 1])
        axes[2].set_xlabel("time from reset release (us)")
        for axis in axes:
            axis.grid(True, alpha=0.3)
        axes[0].set_title(f"Calibration of 3 mV input offset on the model, {args.corner}", fontsize=9)
        figure.tight_layout()
        figure.savefig(args.waveform, dpi=100)
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file written by the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--runs", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sigma-mv", type=float, default=2.2, help="untrimmed input-referred sigma")
    parser.add_argument("--step-ns", type=float, default=10.0, help="model time step")
    parser.add_argument("--work", required=True)
    parser.add_argument("--histogram", required=True)
    parser.add_argument("--waveform", help="PNG of the example run")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    offsets = simulate(args, work)
    rows = read_results(work, offsets)
    waveform = read_waveform(work)
    plot(args, rows, waveform)

    residuals = [abs(row[4]) * 1e3 for row in rows]
    worst = max(range(len(rows)), key=lambda index: residuals[index])
    print(f"worst run: {rows[worst][0]}, offset {rows[worst][1] * 1e3:.3f} mV, TRIM {rows[worst][3]}")
    print(f"runs = {len(rows)}")
    print(f"within_limit_pct = {100.0 * sum(value <= LIMIT_MV for value in residuals) / len(rows):.2f}")
    print(f"worst_residual_mv = {residuals[worst]:.4f}")
    print(f"untrimmed_sigma_mv = {statistics_sigma(offsets) * 1e3:.4f}")
    return 0


def statistics_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"error: {error}")
        sys.exit(1)
