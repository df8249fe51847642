"""Slicer pair layout summary"""

import argparse
import csv
import json
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.measure import MeasurementError  # noqa: E402

PAIR_FIGURES = [("slicer_pair.area_um2", "area", "um2"), ("slicer_pair.wiring_fF", "extracted wiring capacitance", "fF")]
LANE_ROWS = ["prbs_errors_tt", "prbs_bits_tt", "edge_alignment", "eye_ss", "model_agreement", "energy_tt"]


def pair_figures(path):
    """Area and wiring capacitance of the drawn pair from a signoff report."""
    try:
        with open(path) as handle:
            figures = json.load(handle)["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no figures ({error})")
    values = {}
    for key, _, _ in PAIR_FIGURES:
        value = figures.get(key)
        if not isinstance(value, (int, float)):
            raise MeasurementError(f"{path}: {key} is missing or not a number")
        values[key] = float(value)
    return values


def lane_rows(path):
    """Rows of a lane run at one corner, from the values.csv that signoff writes."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                rows[record["row"]] = (float(record["value"]), record["unit"], record["where"], record["netlist"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})")
    missing = [row for row in ("prbs_errors_tt", "prbs_bits_tt") if row not in rows]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} row")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Print the drawn pair's figures and the lane's rows.")
    parser.add_argument("report")
    parser.add_argument("values")
    args = parser.parse_args()
    try:
        pair = pair_figures(args.report)
        lane = lane_rows(args.values)
    except MeasurementError as error:
        sys.exit(f"layout_summary: {error}")

    print("slicer pair layout")
    for key, words, unit in PAIR_FIGURES:
        print(f"  {words}: {pair[key]:.1f} {unit}")
    # signoff labels a lane run by its other cells, which stay schematic
    print("lane with the extracted pair")
    for row in LANE_ROWS:
        if row in lane:
            value, unit, where, _ = lane[row]
            print(f"  {row}: {value:g} {unit} at {where}")


if __name__ == "__main__":
    main()
