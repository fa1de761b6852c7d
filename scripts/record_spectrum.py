#!/usr/bin/env python3
"""Spectrum record: a long coherent 2.5 MHz tone through the model at code 14."""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from model_system import RecordError, run_bench

TONE_HZ = 2.5e6


def simulate(args, work):
    run_bench("record_spectrum_tb", args.params, work, {"STEP_NS": args.step_ns, "PERIODS": args.periods},
              {"samples": work / "samples.txt"})


def read_samples(work, periods):
    path = work / "samples.txt"
    with path.open() as handle:
        header = handle.readline().split()
        try:
            step_ns = float(header[header.index("step_ns") + 1])
            per_period = int(header[header.index("steps_per_period") + 1])
        except (ValueError, IndexError):
            raise RecordError("samples.txt: cannot read the header line")
        try:
            samples = np.loadtxt(handle, ndmin=1)
        except ValueError as error:
            raise RecordError(f"samples.txt: {error}")
    if samples.size != periods * per_period or not np.all(np.isfinite(samples)):
        raise RecordError(f"samples.txt holds {samples.size} finite samples, expected {periods * per_period}")
    return step_ns, samples


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file written by the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--periods", type=int, default=2000)
    parser.add_argument("--step-ns", type=float, default=1.0, help="model time step")
    parser.add_argument("--work", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    simulate(args, work)
    step_ns, samples = read_samples(work, args.periods)

    # Coherent record: the tone sits exactly in bin `periods`, so no window is needed.
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / samples.size
    frequency_mhz = np.fft.rfftfreq(samples.size, step_ns * 1e-9) / 1e6
    tone = args.periods
    if abs(frequency_mhz[tone] - TONE_HZ / 1e6) > 1e-9:
        raise RecordError(f"the tone is not in bin {tone} ({frequency_mhz[tone]} MHz)")
    fundamental = spectrum[tone]
    relative = 20.0 * np.log10(np.maximum(spectrum, 1e-300) / fundamental)
    others = relative.copy()
    others[0] = -np.inf
    others[tone] = -np.inf
    spur = int(np.argmax(others))

    hd3 = relative[3 * tone]
    hd5 = relative[5 * tone]
    harmonic = spur / tone if spur % tone == 0 else None
    where = f"harmonic {spur // tone}" if harmonic else "not a harmonic"
    print(f"largest spur at {frequency_mhz[spur]:.4f} MHz ({where})")
    print(f"periods = {args.periods}")
    print(f"vout_vppd = {2.0 * fundamental:.4f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"hd5_dbc = {hd5:.2f}")
    print(f"spur_dbc = {relative[spur]:.2f}")
    print(f"spur_mhz = {frequency_mhz[spur]:.4f}")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = frequency_mhz <= 30.0
    floor = max(np.min(relative[shown][1:]), -200.0)
    figure, axis = plt.subplots(figsize=(5, 2.6))
    axis.plot(frequency_mhz[shown][1:], np.maximum(relative[shown][1:], floor), linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Model at code 14, {2.0 * fundamental:.2f} Vppd at 2.5 MHz, {args.periods} periods, "
                   f"{args.corner}", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"error: {error}")
        sys.exit(1)
