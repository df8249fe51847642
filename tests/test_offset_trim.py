import os

import numpy as np
import pytest

from scripts import offset_trim
from scripts.measure import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SLICERS = ["even_edge", "odd_edge", "even_plus", "odd_plus", "even_minus", "odd_minus"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# trip point

def test_trip_of_known_sweep():
    levels = np.linspace(-0.01, 0.01, 21)
    decisions = (levels > 0.0033).astype(int)
    trip = offset_trim.trip_point(levels, decisions)
    print(f"trip {trip * 1e3:.2f} mV")
    assert trip == pytest.approx(0.0035, abs=1e-9)


def test_trip_in_any_order():
    levels = np.array([0.0, -0.016, -0.008, -0.004, -0.006, -0.005])
    decisions = (levels > -0.0052).astype(int)
    assert offset_trim.trip_point(levels, decisions) == pytest.approx(-0.0055, abs=1e-9)
    assert offset_trim.trip_point(levels[::-1], decisions[::-1]) == pytest.approx(-0.0055, abs=1e-9)


def test_trip_sign_follows_decisions():
    levels = np.linspace(-0.01, 0.01, 21)
    assert offset_trim.trip_point(levels, (levels > 0.004).astype(int)) > 0
    assert offset_trim.trip_point(levels, (levels > -0.004).astype(int)) < 0


def test_trip_without_crossing_fails():
    levels = np.linspace(-0.01, 0.01, 11)
    with pytest.raises(MeasurementError):
        offset_trim.trip_point(levels, np.ones(11, dtype=int))
    with pytest.raises(MeasurementError):
        offset_trim.trip_point(levels, np.zeros(11, dtype=int))


def test_trip_of_garbled_samples_fails():
    with pytest.raises(MeasurementError):
        offset_trim.trip_point([0.0, 0.001], [0, 2])
    with pytest.raises(MeasurementError):
        offset_trim.trip_point([0.0, np.nan, 0.002], [0, 1, 1])
    with pytest.raises(MeasurementError):
        offset_trim.trip_point([0.0, 0.001, 0.002], [0, 1])


def test_conditional_trip_takes_the_mean():
    levels = np.linspace(-0.02, 0.02, 41)
    above = (levels > -0.006).astype(int)
    below = (levels > 0.002).astype(int)
    inputs = np.concatenate([levels, levels])
    decisions = np.concatenate([above, below])
    conditions = np.concatenate([np.ones(41, dtype=int), -np.ones(41, dtype=int)])
    trip, trips = offset_trim.conditional_trip(inputs, decisions, conditions)
    assert trips["above"] == pytest.approx(-0.0055, abs=1e-9)
    assert trips["below"] == pytest.approx(0.0025, abs=1e-9)
    assert trip == pytest.approx(-0.0015, abs=1e-9)


def test_conditional_trip_needs_both_conditions():
    levels = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(MeasurementError):
        offset_trim.conditional_trip(levels, (levels > 0).astype(int), np.ones(41, dtype=int))


# referral to the CTLE output

def test_residual_of_known_gain():
    # gain 0.35: 20 mV at the driver moves the CTLE output from 1 mV to 8 mV
    value = offset_trim.residual(0.01, 0.001, 0.008, 0.02)
    assert value == pytest.approx(0.0035, rel=1e-9)
    assert offset_trim.residual(-0.01, 0.001, 0.008, 0.02) == pytest.approx(-0.0035, rel=1e-9)


def test_residual_ignores_the_zero_output_offset():
    assert offset_trim.residual(0.01, 0.005, 0.012, 0.02) == pytest.approx(0.0035, rel=1e-9)


def test_residual_of_bad_inputs_fails():
    with pytest.raises(MeasurementError):
        offset_trim.residual(np.nan, 0.0, 0.007, 0.02)
    with pytest.raises(MeasurementError):
        offset_trim.residual(0.01, 0.0, 0.007, 0.0)
    with pytest.raises(MeasurementError):
        offset_trim.residual(0.01, 0.007, 0.0, 0.02)


# worst of six

def test_worst_picks_the_largest_magnitude_in_both_orders():
    residuals = {"even_plus": 0.003, "odd_minus": -0.009, "even_edge": 0.0}
    assert offset_trim.worst(residuals) == ("odd_minus", -0.009)
    reverse = dict(reversed(list(residuals.items())))
    assert offset_trim.worst(reverse) == ("odd_minus", -0.009)
    residuals = {"even_plus": 0.009, "odd_minus": -0.003}
    assert offset_trim.worst(residuals) == ("even_plus", 0.009)
    assert offset_trim.worst(dict(reversed(list(residuals.items())))) == ("even_plus", 0.009)


def test_worst_of_missing_values_fails():
    with pytest.raises(MeasurementError):
        offset_trim.worst({})
    with pytest.raises(MeasurementError):
        offset_trim.worst({"even_plus": 0.001, "odd_plus": np.nan})
    with pytest.raises(MeasurementError):
        offset_trim.worst({"even_plus": 0.001, "odd_plus": None})


# decisions and clock edges

def test_decision_over_a_window():
    time = np.linspace(0, 2e-9, 201)
    signal = np.where(time > 1e-9, 1.8, 0.0)
    assert offset_trim.decision(time, signal, 1.2e-9, 1.4e-9, 0.9) == 1
    assert offset_trim.decision(time, signal, 0.2e-9, 0.4e-9, 0.9) == 0
    with pytest.raises(MeasurementError):
        offset_trim.decision(time, signal, 1.9e-9, 2.1e-9, 0.9)


def test_one_rising_edge_in_a_window():
    time = np.linspace(0, 3e-9, 3001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    assert offset_trim.rising_crossing(time, clock, 0.9, 0.8e-9, 1.2e-9) == pytest.approx(1e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        offset_trim.rising_crossing(time, clock, 0.9, 0.2e-9, 0.6e-9)
    with pytest.raises(MeasurementError):
        offset_trim.rising_crossing(time, clock, 0.9, 0.5e-9, 2.5e-9)


# codes and the control log

def test_sign_magnitude_as_the_logic_writes_it():
    assert offset_trim.sign_magnitude(5) == [1, 0, 0, 1, 0, 1]
    assert offset_trim.sign_magnitude(-5) == [0, 0, 0, 1, 0, 1]
    assert offset_trim.sign_magnitude(0) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(MeasurementError):
        offset_trim.sign_magnitude(-32)


def test_parse_log_of_a_run():
    codes, levels, windows, repeats = offset_trim.parse_log(read_case("offset_log.txt"), SLICERS)
    assert codes == {"even_edge": 3, "odd_edge": -2, "even_plus": -1, "odd_plus": 0, "even_minus": 7,
                     "odd_minus": -31}
    assert levels[0] == ("plus", pytest.approx(8.16917e-08), 0.0, 1)
    assert levels[1] == ("plus", pytest.approx(8.36917e-08), pytest.approx(-0.024), -1)
    assert len(levels) == 4
    assert windows["zero"] == (pytest.approx(7.68417e-08), pytest.approx(7.78417e-08))
    assert repeats == 1


def test_parse_log_without_a_code_fails():
    text = "\n".join(line for line in read_case("offset_log.txt").splitlines()
                     if not line.startswith("trim_code odd_minus"))
    with pytest.raises(MeasurementError):
        offset_trim.parse_log(text, SLICERS)


def test_parse_garbled_log_fails():
    with pytest.raises(MeasurementError):
        offset_trim.parse_log(read_case("offset_log_garbled.txt"), SLICERS)


def test_read_waves_of_garbled_file_fails():
    with pytest.raises(MeasurementError):
        offset_trim.read_waves(os.path.join(CASES, "offset_log_garbled.txt"), ["ctlep", "ctlen"])
    with pytest.raises(MeasurementError):
        offset_trim.read_waves(os.path.join(CASES, "no_such_file.txt"), ["ctlep"])


# solver counts

def test_solver_counts_of_a_run():
    counts = offset_trim.solver_counts(read_case("offset_rusage.txt"))
    print(f"solver counts {counts}")
    assert counts == {"accepted": 12872, "rejected": 1243, "iterations": 63716}


def test_solver_counts_without_a_line_fail():
    text = "\n".join(line for line in read_case("offset_rusage.txt").splitlines()
                     if not line.startswith("Accepted timepoints"))
    with pytest.raises(MeasurementError):
        offset_trim.solver_counts(text)
    with pytest.raises(MeasurementError):
        offset_trim.solver_counts("")


def test_garbled_solver_counts_fail():
    with pytest.raises(MeasurementError):
        offset_trim.solver_counts(read_case("offset_rusage_garbled.txt"))


# check passes and brackets

PASSES = [("plus", ["even_plus", "odd_plus"], 1), ("edge", ["even_edge", "odd_edge"], 1),
          ("minus", ["even_minus", "odd_minus"], 0)]


def test_pass_lead_follows_the_place_in_the_pass():
    leads = {slicer: offset_trim.pass_lead(PASSES, slicer, 0.45e-9, 0.5e-9) for slicer in SLICERS}
    print(f"leads {leads}")
    for slicer in ("even_plus", "even_edge", "even_minus"):
        assert leads[slicer] == pytest.approx(0.45e-9)
    for slicer in ("odd_plus", "odd_edge", "odd_minus"):
        assert leads[slicer] == pytest.approx(0.95e-9)


def test_pass_lead_of_an_unknown_slicer_fails():
    with pytest.raises(MeasurementError):
        offset_trim.pass_lead(PASSES, "even_h1", 0.45e-9, 0.25e-9)
    with pytest.raises(MeasurementError):
        offset_trim.pass_lead([], "even_plus", 0.45e-9, 0.25e-9)


def test_brackets_of_a_run():
    brackets = offset_trim.check_brackets(read_case("offset_log.txt"), SLICERS, 0.003)
    assert brackets[("even_plus", "above")] == (pytest.approx(-0.0285), pytest.approx(-0.0265))
    assert brackets[("odd_minus", "below")] == (pytest.approx(0.015), pytest.approx(0.017))
    assert len(brackets) == 12


def test_bracket_wider_than_the_resolution_fails():
    text = read_case("offset_log.txt").replace("check_bracket odd_edge below 0.003 0.005",
                                               "check_bracket odd_edge below 0.003 0.007")
    assert "0.007" in text
    with pytest.raises(MeasurementError):
        offset_trim.check_brackets(text, SLICERS, 0.003)
    assert offset_trim.check_brackets(text, SLICERS, 0.005)[("odd_edge", "below")][1] == pytest.approx(0.007)


def test_missing_or_garbled_bracket_fails():
    lines = read_case("offset_log.txt").splitlines()
    text = "\n".join(line for line in lines if not line.startswith("check_bracket even_edge above"))
    with pytest.raises(MeasurementError):
        offset_trim.check_brackets(text, SLICERS, 0.003)
    text = "\n".join(lines).replace("check_bracket even_edge above -0.011 -0.009",
                                    "check_bracket even_edge above -0.011 low")
    with pytest.raises(MeasurementError):
        offset_trim.check_brackets(text, SLICERS, 0.003)
    text = "\n".join(lines).replace("check_bracket even_edge above -0.011 -0.009",
                                    "check_bracket even_edge above -0.009 -0.011")
    with pytest.raises(MeasurementError):
        offset_trim.check_brackets(text, SLICERS, 0.003)
