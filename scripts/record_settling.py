#!/usr/bin/env python3
"""Settling record: the model's output DC after 12 dB GAIN steps, with and without the servos' fast mode."""

import argparse
import math
import shutil
import sys
from pathlib import Path

from model_system import RecordError, run_bench

BAND_MV = 10.0
FINAL_US = 5.0
TIMES_US = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
STEPS = ((0, 4), (4, 0), (5, 9), (9, 5), (10, 14), (14, 10))


def read_waveform(path, cases):
    """Per case, the samples (time from the step in us, output in V, DCOC_FAST) in time order."""
    if not path.is_file():
        raise RecordError(f"{path.name} was not written")
    waveforms = {case: [] for case in range(cases)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        try:
            if len(parts) != 4 or parts[3] not in ("0", "1", "x", "z"):
                raise ValueError
            case, time_us, vout = int(parts[0]), float(parts[1]) * 1e-3, float(parts[2])
        except ValueError:
            raise RecordError(f"{path.name}: cannot read line {number}")
        if case not in waveforms or not math.isfinite(vout):
            raise RecordError(f"{path.name}: line {number} holds case {case} and output {vout}")
        samples = waveforms[case]
        if samples and time_us <= samples[-1][0]:
            raise RecordError(f"{path.name}: line {number} goes back in time")
        samples.append((time_us, vout, parts[3]))
    for case, samples in waveforms.items():
        if not samples or samples[0][0] > 0.0 or samples[-1][0] < 2.0 * FINAL_US:
            raise RecordError(f"{path.name}: case {case} does not span the step and {2.0 * FINAL_US:g} us after it")
    return waveforms


def settling(samples, band_v, final_us=FINAL_US):
    """Final value (the mean over the last final_us), the largest error after the step and the time
    from the step after which the error stays within band_v."""
    end = samples[-1][0]
    tail = [vout for time_us, vout, _ in samples if time_us >= end - final_us]
    final = sum(tail) / len(tail)
    if max(abs(vout - final) for vout in tail) > band_v / 10.0:
        raise RecordError(f"the output still moves by more than {band_v / 10.0 * 1e3:g} mV over the last "
                          f"{final_us:g} us, so it has no final value")
    after = [(time_us, vout) for time_us, vout, _ in samples if time_us >= 0.0]
    peak = max(abs(vout - final) for _, vout in after)
    settled = 0.0
    for index, (time_us, vout) in enumerate(after):
        if abs(vout - final) > band_v:
            if index + 1 >= len(after):
                raise RecordError("the output leaves the band at the record's last sample")
            settled = after[index + 1][0]
    return final, peak, settled


def error_at(samples, final, time_us):
    for sample_us, vout, _ in samples:
        if sample_us >= time_us:
            return vout - final
    raise RecordError(f"no sample at {time_us:g} us")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file written by the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--source-mv", type=float, default=10.0, help="DC of the source EMF")
    parser.add_argument("--before-us", type=float, default=100.0, help="time at the first code")
    parser.add_argument("--after-us", type=float, default=100.0, help="time recorded after the step")
    parser.add_argument("--step-ns", type=float, default=10.0, help="model time step")
    parser.add_argument("--work", required=True)
    parser.add_argument("--table", help="Markdown table of the results")
    parser.add_argument("--plot", help="PNG of the output error after each step, drawn if matplotlib is installed")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    cases = [(first, second, fast) for first, second in STEPS for fast in (1, 0)]
    (work / "cases.txt").write_text("".join(f"{first} {second} {fast} {args.source_mv * 1e-3:.9e}\n"
                                            for first, second, fast in cases))
    run_bench("record_settling_tb", args.params, work, {"STEP_NS": args.step_ns},
              {"cases": work / "cases.txt", "waveform": work / "waveform.txt", "before_us": args.before_us,
               "after_us": args.after_us})
    waveforms = read_waveform(work / "waveform.txt", len(cases))

    rows = []
    worst = {1: 0.0, 0: 0.0}
    for index, (first, second, fast) in enumerate(cases):
        samples = waveforms[index]
        final, peak, settled = settling(samples, BAND_MV * 1e-3)
        before = samples[0][1]
        errors = [error_at(samples, final, time_us) for time_us in TIMES_US]
        mode = "fast" if fast else "normal"
        name = f"c{first}_c{second}_{mode}"
        print(f"settle_{name}_us = {settled:.4f}")
        print(f"peak_{name}_mv = {peak * 1e3:.4f}")
        print(f"final_{name}_mv = {final * 1e3:.4f}")
        worst[fast] = max(worst[fast], settled)
        rows.append([f"{first} to {second}", mode, f"{before * 1e3:.1f}", f"{final * 1e3:.2f}",
                     f"{peak * 1e3:.1f}"] + [f"{error * 1e3:.2f}" for error in errors] + [f"{settled:.2f}"])
    print(f"settle_fast_max_us = {worst[1]:.4f}")
    print(f"settle_normal_max_us = {worst[0]:.4f}")

    if args.table:
        header = (["Code step", "Mode", "Output DC before (mV)", "Final (mV)", "Largest error (mV)"]
                  + [f"Error at {time_us:g} us (mV)" for time_us in TIMES_US] + [f"Within {BAND_MV:g} mV after (us)"])
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        Path(args.table).write_text("\n".join(lines) + "\n")

    if args.plot:
        try:
            import matplotlib
        except ImportError:
            print("plot: matplotlib is not installed, so no plot was drawn")
            return 0
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
        for index, (first, second, fast) in enumerate(cases):
            samples = [sample for sample in waveforms[index] if sample[0] > 0.0]
            final = settling(waveforms[index], BAND_MV * 1e-3)[0]
            axis = axes[0 if fast else 1]
            axis.plot([sample[0] for sample in samples], [(sample[1] - final) * 1e3 for sample in samples],
                      linewidth=0.8, label=f"{first} to {second}")
        for axis, title in zip(axes, ("fast mode", "normal mode")):
            axis.set_xscale("log")
            axis.axhspan(-BAND_MV, BAND_MV, color="gray", alpha=0.2)
            axis.set_xlabel("time after the GAIN step (us)")
            axis.set_title(f"{title}, {args.corner}", fontsize=9)
            axis.grid(True, alpha=0.3)
        axes[0].set_ylabel("output DC error (mV)")
        axes[1].legend(fontsize=7)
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
