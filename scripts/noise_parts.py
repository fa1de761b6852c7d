#!/usr/bin/env python3
"""Breaks the noise bench's output noise at 2.5 MHz into input-referred parts by block and kind."""
import argparse
import bisect
import math
import os
import pathlib
import sys

# Instance paths of the blocks, as the noise bench's netlist names them.
BLOCKS = [
    ("ota1", ".xstage1.xcore."),
    ("ladder1", ".xstage1.xladder."),
    ("stage2", ".xstage2."),
    ("trim", ".xtrim."),
    ("bias", ".xbias."),
    ("comparator", ".xcomp."),
]


class RawError(Exception):
    pass


def read_ascii_raw(path):
    """Reads a one-point ngspice ASCII raw file into {name: value}."""
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{path}: not an ngspice ASCII raw file") from None
    if points != 1:
        raise RawError(f"{path}: expected one frequency point, found {points}")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != count + 1:
        raise RawError(f"{path}: expected {count} values, found {len(numbers) - 1}")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError:
        raise RawError(f"{path}: a value is not a number") from None
    return dict(zip(names, values))


def leaf_generators(table):
    """Output-noise densities of single generators, leaving out per-device totals."""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]

    # A device's total is a name that another name extends. Comparing every pair of the 15000
    # names took 50 s, so the search runs on a sorted copy. The leaves keep the raw file's order,
    # so that the sums below add up in the same order as before.
    ordered = sorted(names)

    def extended(prefix):
        index = bisect.bisect_left(ordered, prefix)
        return index < len(ordered) and ordered[index].startswith(prefix)

    return {name: table[name] for name in names if not (extended(name + ".") or extended(name + "_"))}


def parts(table):
    """Input-referred noise parts in nV/rtHz, as (name, value) pairs."""
    for required in ("onoise_spectrum", "passband_gain"):
        if required not in table:
            raise RawError(f"{required} is missing")
    gain = table["passband_gain"]
    if gain <= 0:
        raise RawError("passband gain is not positive")
    power = {}
    for name, density in leaf_generators(table).items():
        block = next((label for label, marker in BLOCKS if marker in name), "other")
        kind = "flicker" if name.endswith("1overf") else "thermal"
        power[(block, kind)] = power.get((block, kind), 0.0) + density ** 2
        if "rbody_thermal" in name or "rhead_thermal" in name:
            power[("res_high_po", "thermal")] = power.get(("res_high_po", "thermal"), 0.0) + density ** 2
    if not power:
        raise RawError("no noise generators in the raw file; run .noise with a summary point count")
    total = table["onoise_spectrum"] ** 2
    listed = sum(value for (block, _), value in power.items() if block != "res_high_po")
    result = [(f"vn_{block}_{kind}_nv", math.sqrt(value) / gain * 1e9)
              for (block, kind), value in sorted(power.items())]
    result.append(("vn_parts_total_nv", math.sqrt(listed) / gain * 1e9))
    result.append(("parts_over_total", math.sqrt(listed / total) if total > 0 else float("nan")))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", default="noise.raw",
                        help="ASCII raw file of the noise plot; relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.raw)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        result = parts(read_ascii_raw(path))
    except RawError as error:
        print(f"error: {error}")
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
