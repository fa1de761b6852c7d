#!/usr/bin/env python3
"""Gain per code from the sweep bench's record: prints step_err_db and repeat_db."""
import argparse
import math
import os
import pathlib
import sys

import numpy


class RecordError(Exception):
    pass


def read_columns(path, expected):
    """Reads ngspice wrdata output with `expected` vectors, each written beside its own time column."""
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * expected:
            raise RecordError(f"{path}:{number}: expected {2 * expected} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 16:
        raise RecordError(f"{path}: only {len(rows)} samples")
    table = numpy.array(rows)
    times = table[:, 0]
    for column in range(2, 2 * expected, 2):
        if not numpy.allclose(table[:, column], times, rtol=0, atol=1e-15):
            raise RecordError(f"{path}: the vectors do not share one time axis")
    return times, [table[:, column] for column in range(1, 2 * expected, 2)]


def tone_amplitude(times, values, frequency):
    """Least-squares amplitude of a sine of known frequency plus an offset."""
    phase = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones_like(times)])
    weights = numpy.gradient(times)
    solution, *_ = numpy.linalg.lstsq(basis * weights[:, None] ** 0.5,
                                      values * weights ** 0.5, rcond=None)
    return math.hypot(solution[0], solution[1])


def gains_per_code(times, output, source, code, calibrated, frequency, settle):
    """Gain in dB for each code 0..15 held after calibration, fitted over whole periods."""
    period = 1 / frequency
    gains = {}
    for value in range(16):
        held = (numpy.abs(code - value) < 0.25) & (calibrated > 0.5)
        if not numpy.any(held):
            raise RecordError(f"code {value} never held after calibration")
        indices = numpy.flatnonzero(held)
        if numpy.any(numpy.diff(indices) != 1):
            raise RecordError(f"code {value} is held in more than one interval")
        start = times[indices[0]] + settle
        periods = math.floor((times[indices[-1]] - start) / period + 1e-9)
        if periods < 2:
            raise RecordError(f"code {value} is held for less than two periods after settling")
        window = (times >= start) & (times <= start + periods * period)
        out_amplitude = tone_amplitude(times[window], output[window], frequency)
        in_amplitude = tone_amplitude(times[window], source[window], frequency)
        if in_amplitude <= 0 or out_amplitude <= 0:
            raise RecordError(f"no tone at code {value}")
        gains[value] = 20 * math.log10(out_amplitude / in_amplitude)
    return gains


def step_figures(gains):
    """Largest deviation from 3 dB over adjacent codes 0..14, and the 15 against 14 difference."""
    steps = [gains[value + 1] - gains[value] for value in range(14)]
    step_error = max(abs(step - 3.0) for step in steps)
    repeat = abs(gains[15] - gains[14])
    return steps, step_error, repeat


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default="sweep_output.dat",
                        help="wrdata file of vout, vsource, code, cal_done; relative to $SIGNOFF_DIR when set")
    parser.add_argument("--frequency", type=float, default=2.5e6)
    parser.add_argument("--settle", type=float, default=0.8e-6, help="seconds skipped after each code change")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.record)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        times, (output, source, code, calibrated) = read_columns(path, 4)
        gains = gains_per_code(times, output, source, code, calibrated, args.frequency, args.settle)
    except RecordError as error:
        print(f"error: {error}")
        return 1
    steps, step_error, repeat = step_figures(gains)
    for value, gain in gains.items():
        print(f"sweep_gain_c{value}_db = {gain:.5g}")
    for value, step in enumerate(steps):
        print(f"sweep_step_c{value}_db = {step:.5g}")
    print(f"step_err_db = {step_error:.5g}")
    print(f"repeat_db = {repeat:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
