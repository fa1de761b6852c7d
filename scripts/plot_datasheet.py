#!/usr/bin/env python3
"""Draws the datasheet's plots in doc/img from the logs of a sign-off run (build/signoff/tramp by default)."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def figures(log_path):
    """The `name = number` lines of a bench's run.log."""
    if not log_path.is_file():
        raise SystemExit(f"error: no log at {log_path}")
    values = {}
    for line in log_path.read_text().splitlines():
        match = re.match(r"^([A-Za-z0-9_]+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def series(values, pattern, count):
    result = []
    for index in range(count):
        name = pattern.format(index)
        if name not in values:
            raise SystemExit(f"error: {name} is missing from the log")
        result.append(values[name])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/tramp/spec")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    codes = list(range(16))

    figure, (gain_axis, step_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        values = figures(run / "ac" / corner / "run.log")
        gains = series(values, "gain_c{}_db", 16)
        steps = series(values, "step_c{}_db", 14)
        gain_axis.plot(codes, gains, marker=".", label=corner)
        step_axis.plot(range(14), steps, marker=".", label=corner)
    gain_axis.set_xlabel("code")
    gain_axis.set_ylabel("gain at 2.5 MHz (dB)")
    gain_axis.grid(True, alpha=0.3)
    step_axis.axhline(2.6, color="gray", linestyle="--")
    step_axis.axhline(3.4, color="gray", linestyle="--")
    step_axis.set_xlabel("step from code")
    step_axis.set_ylabel("step (dB)")
    step_axis.set_ylim(2.5, 3.5)
    step_axis.grid(True, alpha=0.3)
    step_axis.legend(fontsize=7)
    figure.suptitle("Gain and steps, extracted core, ac bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "gain_steps.png", dpi=90)

    figure, (bandwidth_axis, margin_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        values = figures(run / "ac" / corner / "run.log")
        bandwidth_axis.plot(codes, series(values, "bw_c{}_mhz", 16), marker=".", label=corner)
        margins = figures(run / "stb" / corner / "run.log")
        margin_axis.plot(codes, series(margins, "pm1_c{}_deg", 16), marker=".", label=corner + " stage 1")
        margin_axis.plot(codes, series(margins, "pm2_c{}_deg", 16), marker="x", linestyle=":", label=corner + " stage 2")
    bandwidth_axis.axhline(4, color="gray", linestyle="--")
    bandwidth_axis.set_xlabel("code")
    bandwidth_axis.set_ylabel("-3 dB bandwidth (MHz)")
    bandwidth_axis.grid(True, alpha=0.3)
    bandwidth_axis.legend(fontsize=7)
    margin_axis.axhline(45, color="gray", linestyle="--")
    margin_axis.set_xlabel("code")
    margin_axis.set_ylabel("phase margin (deg)")
    margin_axis.grid(True, alpha=0.3)
    figure.suptitle("Bandwidth (ac bench) and loop phase margin (stb bench; solid stage 1, dotted stage 2), extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "bandwidth_margin.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
