#!/usr/bin/env python3
"""Violations, worst slacks and area of the controller from the OpenROAD flow's final metrics and reports."""
import argparse
import json
import math
import pathlib
import sys
import xml.etree.ElementTree as ElementTree


class FlowError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"no metrics at {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a metrics object")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    # OpenSTA reports an unconstrained design as a slack of about 1e30.
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{path}: {key} is {value}, so nothing was timed")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is {value}, not a count")
    return int(value)


def klayout_drc_count(reports):
    """The flow's own count of the KLayout deck's markers, checked against the marker database."""
    count_path = reports / "6_drc_count.rpt"
    database_path = reports / "6_drc.lyrdb"
    if not count_path.is_file():
        raise FlowError(f"no KLayout DRC count at {count_path}")
    text = count_path.read_text().strip()
    if not text.isdigit():
        raise FlowError(f"{count_path}: {text!r} is not a count")
    if not database_path.is_file():
        raise FlowError(f"no KLayout DRC database at {database_path}")
    try:
        root = ElementTree.parse(database_path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{database_path}: not a marker database ({error})") from None
    if root.tag != "report-database" or not root.findall("./categories/category"):
        raise FlowError(f"{database_path}: no rule categories, so the deck did not run")
    items = len(root.findall("./items/item"))
    if (int(text) == 0) != (items == 0):
        raise FlowError(f"{count_path} gives {text} but {database_path} holds {items} markers")
    return int(text)


def check_corners(log_path, corners):
    if not log_path.is_file():
        raise FlowError(f"no final log at {log_path}")
    text = log_path.read_text()
    for corner in corners:
        if f"read_liberty -corner {corner} " not in text:
            raise FlowError(f"{log_path}: the {corner} corner's Liberty was not read")


def figures(work, platform, design, variant, corners):
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    route_drc = count(route, "detailedroute__route__drc_errors", route_path)
    antenna_pins = count(route, "detailedroute__antenna__violating__pins", route_path)

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    check_corners(logs / "6_report.log", corners)

    klayout_drc = klayout_drc_count(reports)

    return {
        "violations": route_drc + antenna_pins + klayout_drc,
        "route_drc_errors": route_drc,
        "antenna_pins": antenna_pins,
        "klayout_drc_markers": klayout_drc,
        "setup_slack_ns": number(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": number(final, "finish__timing__hold__ws", final_path),
        "die_area_um2": number(final, "finish__design__die__area", final_path),
        "core_area_um2": number(final, "finish__design__core__area", final_path),
        "cell_count": count(final, "finish__design__instance__count__stdcell", final_path),
        "utilisation_pct": 100 * number(final, "finish__design__instance__utilization", final_path),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="tramp_ctrl")
    parser.add_argument("--variant", default="base")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)
    try:
        found = figures(pathlib.Path(args.work), args.platform, args.design, args.variant, args.corners)
    except FlowError as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
