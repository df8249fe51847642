import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_blocks  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

# rusage all after the pulse deck at tt, schematic
CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "rusage_pulse_tt.log")


def case_text():
    with open(CASE) as handle:
        return handle.read()


def write(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return str(path)


def test_counts_of_the_pulse_run():
    print("reading the counts of the pulse run at tt")
    counts = model_blocks.transient_counts(CASE)
    assert counts["points"] == 1624
    assert counts["accepted"] == 1623
    assert counts["rejected"] == 1
    assert counts["iterations"] == 3349
    assert counts["analysis_s"] == pytest.approx(29.0985)
    assert counts["load_s"] == pytest.approx(20.9925)


def test_iterations_of_the_last_point_and_of_the_op_are_not_taken(tmp_path):
    text = case_text().replace("Total iterations = 3388", "Total iterations = 99999")
    text = text.replace("Transient iterations for the last time point = 0", "Transient iterations for the last time point = 7")
    assert model_blocks.transient_counts(write(tmp_path, text))["iterations"] == 3349


def test_missing_line_fails(tmp_path):
    text = case_text().replace("Transient timepoints = 1624\n", "")
    with pytest.raises(MeasurementError, match="Transient timepoints"):
        model_blocks.transient_counts(write(tmp_path, text))


def test_log_without_rusage_fails(tmp_path):
    with pytest.raises(MeasurementError, match="printed no"):
        model_blocks.transient_counts(write(tmp_path, "No. of Data Rows : 1625\nngspice-45 done\n"))


def test_garbled_value_fails(tmp_path):
    text = case_text().replace("Transient iterations = 3349", "Transient iterations = 33x49")
    with pytest.raises(MeasurementError, match="garbled"):
        model_blocks.transient_counts(write(tmp_path, text))


def test_line_printed_twice_fails(tmp_path):
    text = case_text() + "Transient timepoints = 10\n"
    with pytest.raises(MeasurementError, match="twice"):
        model_blocks.transient_counts(write(tmp_path, text))


def test_counts_that_do_not_add_up_fail(tmp_path):
    text = case_text().replace("Accepted timepoints = 1623", "Accepted timepoints = 16")
    with pytest.raises(MeasurementError, match="do not add up"):
        model_blocks.transient_counts(write(tmp_path, text))
    text = case_text().replace("Transient iterations = 3349", "Transient iterations = 1000")
    with pytest.raises(MeasurementError, match="do not add up"):
        model_blocks.transient_counts(write(tmp_path, text))


def test_control_block_prints_the_counts_after_the_analysis():
    lines = model_blocks.control("tran 5p 16n 0 10p", ["v(a)"], "out.txt")
    assert lines.index("rusage all") == lines.index("tran 5p 16n 0 10p") + 1
