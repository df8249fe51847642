import numpy as np
import pytest

from scripts import lane_codes
from scripts.measure import MeasurementError


def test_pulse_cursors_of_known_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    launch = 1e-9
    peak = launch + 2.3e-9
    response = 0.14 * np.exp(-((time - peak) / 0.4e-9) ** 2)
    cursors = lane_codes.pulse_cursors(time, response, launch)
    assert cursors["peak_delay_ps"] == pytest.approx(2300, abs=1)
    assert cursors["main"] == pytest.approx(0.14, rel=1e-6)
    assert cursors["h1"] == pytest.approx(0.14 * np.exp(-(0.5 / 0.4) ** 2), rel=1e-3)
    assert cursors["pre"] == pytest.approx(cursors["h1"], rel=1e-3)


def test_pulse_cursors_post_not_pre():
    time = np.arange(0, 10e-9, 1e-12)
    response = np.interp(time, [0, 2e-9, 3e-9, 3.5e-9, 6e-9], [0, 0, 0.1, 0.04, 0])
    cursors = lane_codes.pulse_cursors(time, response, 1e-9)
    assert cursors["h1"] == pytest.approx(0.04, abs=1e-4)
    assert cursors["pre"] == pytest.approx(0.05, abs=1e-4)


def test_pulse_without_peak_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError):
        lane_codes.pulse_cursors(time, -np.ones_like(time), 1e-9)


def test_trip_point_of_clean_and_noisy_sweeps():
    inputs = np.linspace(-0.05, 0.05, 101)
    assert lane_codes.trip_point(inputs, inputs > 0.012) == pytest.approx(0.0125, abs=1e-3)
    noisy = (inputs > -0.02).astype(int)
    noisy[[20, 25]] = 1
    noisy[[60]] = 0
    assert lane_codes.trip_point(inputs, noisy) == pytest.approx(-0.0205, abs=1e-3)


def test_trip_point_in_the_middle_of_a_hysteresis_band():
    inputs = np.linspace(-0.03, 0.03, 41)
    band = np.abs(inputs) < 0.0074
    decisions = (inputs > 0).astype(int)
    decisions[band] = np.arange(band.sum()) % 2
    assert lane_codes.trip_point(inputs, decisions) == pytest.approx(0.0, abs=1.6e-3)
    assert lane_codes.trip_point(inputs + 0.01, decisions) == pytest.approx(0.01, abs=1.6e-3)


def test_trip_point_needs_a_crossing():
    inputs = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MeasurementError):
        lane_codes.trip_point(inputs, np.ones(101))
    with pytest.raises(MeasurementError):
        lane_codes.trip_point(inputs[::-1], inputs[::-1] > 0)


def test_code_bits_sign_magnitude():
    assert lane_codes.code_bits(5) == [1, 0, 0, 1, 0, 1]
    assert lane_codes.code_bits(-5) == [0, 0, 0, 1, 0, 1]
    assert lane_codes.code_bits(-31) == [0, 1, 1, 1, 1, 1]


# Gray code pins

def test_gray_of_known_codes():
    assert [lane_codes.gray(code) for code in (0, 1, 2, 3, 4, 31, 32, 63)] == [0, 1, 3, 2, 6, 16, 48, 32]


def test_gray_steps_change_one_pin():
    for code in range(64):
        step = lane_codes.gray(code) ^ lane_codes.gray((code + 1) % 64)
        assert bin(step).count("1") == 1


def test_gray_round_trip():
    assert [lane_codes.binary(lane_codes.gray(code)) for code in range(64)] == list(range(64))
    assert lane_codes.binary(48) == 32


def test_pin_bits_are_gray_code5_first():
    assert lane_codes.pin_bits(32) == [1, 1, 0, 0, 0, 0]
    assert lane_codes.pin_bits(5) == [0, 0, 0, 1, 1, 1]
    assert lane_codes.pin_bits(0) == [0] * 6


def test_gray_rejects_codes_out_of_range():
    for value in (-1, 64, 2.0, True, None):
        with pytest.raises(MeasurementError):
            lane_codes.gray(value)
    with pytest.raises(MeasurementError):
        lane_codes.binary(64)
