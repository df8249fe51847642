import os
import subprocess
import sys

import pytest

from scripts import layout_summary
from scripts.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_pair_figures_are_read_by_name():
    figures = layout_summary.pair_figures(case("pair_report.json"))
    assert figures["slicer_pair.area_um2"] == pytest.approx(21034.5)
    assert figures["slicer_pair.wiring_fF"] == pytest.approx(812.25)


@pytest.mark.parametrize("name", ["pair_report_garbled.json", "pair_report_no_wiring.json", "missing.json"])
def test_bad_report_fails(name):
    with pytest.raises(MeasurementError):
        layout_summary.pair_figures(case(name))


def test_lane_rows_keep_value_unit_and_source():
    rows = layout_summary.lane_rows(case("lane_values_tt.csv"))
    assert rows["prbs_bits_tt"] == (140.0, "bits", "tt", "extracted")
    assert rows["eye_ss"][0] == pytest.approx(231.5)


@pytest.mark.parametrize("name", ["lane_values_no_bits.csv", "missing.csv"])
def test_lane_without_its_bits_fails(name):
    with pytest.raises(MeasurementError):
        layout_summary.lane_rows(case(name))


def test_script_prints_both_and_fails_on_a_bad_input():
    script = os.path.join(ROOT, "scripts", "layout_summary.py")
    good = subprocess.run([sys.executable, script, case("pair_report.json"), case("lane_values_tt.csv")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "area: 21034.5 um2" in good.stdout and "extracted wiring capacitance: 812.2 fF" in good.stdout
    assert "prbs_bits_tt: 140 bits at tt" in good.stdout
    bad = subprocess.run([sys.executable, script, case("pair_report_no_wiring.json"), case("lane_values_tt.csv")],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "wiring_fF" in bad.stderr
