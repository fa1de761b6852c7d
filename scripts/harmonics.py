#!/usr/bin/env python3
"""Harmonic distortion of a transient record: prints vout_vppd and hd3_dbc for the hd3 bench."""
import argparse
import math
import os
import pathlib
import sys

import numpy


class RecordError(Exception):
    pass


def read_record(path):
    """Reads ngspice wrdata output (time, value) and returns the two columns."""
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise RecordError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
    if len(times) < 16:
        raise RecordError(f"{path}: only {len(times)} samples")
    return numpy.array(times), numpy.array(values)


def harmonic_amplitudes(times, values, frequency, periods, count=5):
    """Amplitudes of harmonics 1..count over the last whole periods of a uniform record."""
    steps = numpy.diff(times)
    if numpy.any(steps <= 0):
        raise RecordError("time does not increase")
    if numpy.ptp(steps) > 1e-3 * numpy.mean(steps):
        raise RecordError("record is not uniformly sampled")
    window = periods / frequency
    if times[-1] - times[0] < window * (1 - 1e-9):
        raise RecordError(f"record is shorter than {periods} periods")
    keep = times >= times[-1] - window * (1 + 1e-9)
    span_times = times[keep][:-1]
    span_values = values[keep][:-1]
    samples = len(span_times)
    if samples < 8 * count:
        raise RecordError("too few samples per period")
    phase = 2 * math.pi * frequency * (span_times - span_times[0])
    amplitudes = []
    for order in range(1, count + 1):
        cosine = numpy.sum(span_values * numpy.cos(order * phase)) * 2 / samples
        sine = numpy.sum(span_values * numpy.sin(order * phase)) * 2 / samples
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default="hd3_output.dat",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--frequency", type=float, default=2.5e6)
    parser.add_argument("--periods", type=int, default=8)
    args = parser.parse_args(argv)
    path = pathlib.Path(args.record)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        times, values = read_record(path)
        amplitudes = harmonic_amplitudes(times, values, args.frequency, args.periods)
    except RecordError as error:
        print(f"error: {error}")
        return 1
    fundamental = amplitudes[0]
    if fundamental <= 0:
        print("error: no fundamental in the record")
        return 1
    print(f"vout_vppd = {2 * fundamental:.6g}")
    for order in (2, 3, 5):
        level = 20 * math.log10(max(amplitudes[order - 1], 1e-30) / fundamental)
        print(f"hd{order}_dbc = {level:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
