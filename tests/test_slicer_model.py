import re

import numpy as np
import pytest

from scripts import slicer_model
from scripts.measure import MeasurementError

# bit weights of a DAC with 8 mV a code, a weak top bit and a lower side 10% stronger
WEIGHTS = {1: 0.008, 2: 0.016, 4: 0.032, 8: 0.064, 16: 0.125}
LOWER = {-code: -1.1 * value for code, value in WEIGHTS.items()}


def summed(weights, code):
    return sum(value for weight, value in weights.items() if abs(code) & abs(weight))


def measured(plus31=None, minus31=None, expansion=0.0):
    """Shifts of an ideal DAC at the weights and the checked codes, growing by expansion x (code/31)^2."""
    shifts = {code: [value] for code, value in {**WEIGHTS, **LOWER}.items()}
    for code in (15, 24, 31):
        for sign, weights in ((1, WEIGHTS), (-1, LOWER)):
            shifts[sign * code] = [summed(weights, code) * (1 + expansion * (code / 31) ** 2)]
    if plus31 is not None:
        shifts[31] = [plus31]
    if minus31 is not None:
        shifts[-31] = [minus31]
    return shifts


# noise integration

def test_white_noise_over_a_band():
    frequency = np.logspace(2, 11, 451)
    density = np.full(frequency.size, 10e-9)
    # 10 nV/rtHz over 1 GHz is 316 uV
    assert slicer_model.noise_rms(frequency, density, 1e3, 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3),
                                                                                  rel=1e-3)


def test_flicker_noise_grows_with_the_log_of_the_band():
    frequency = np.logspace(2, 11, 451)
    density = 1e-6 * np.sqrt(1e3 / frequency)
    # 1 uV/rtHz at 1 kHz falling as 1/f in power gives 1e-9 V^2 a neper
    expected = np.sqrt(1e-9 * np.log(1e9 / 1e3))
    assert slicer_model.noise_rms(frequency, density, 1e3, 1e9) == pytest.approx(expected, rel=1e-3)


def test_wider_band_gives_more_noise_and_halving_the_band_is_seen():
    frequency = np.logspace(2, 11, 451)
    density = np.full(frequency.size, 10e-9)
    full = slicer_model.noise_rms(frequency, density, 1e3, 2e9)
    half = slicer_model.noise_rms(frequency, density, 1e3, 1e9)
    assert full / half == pytest.approx(np.sqrt(2), rel=1e-3)


def test_band_outside_the_record_or_empty_fails():
    frequency = np.logspace(3, 9, 61)
    density = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasurementError, match="outside"):
        slicer_model.noise_rms(frequency, density, 1e2, 1e9)
    with pytest.raises(MeasurementError, match="empty"):
        slicer_model.noise_rms(frequency, density, 1e6, 1e5)


def test_garbled_noise_record_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        slicer_model.noise_rms(frequency, np.full(60, 1e-9), 1e4, 1e8)
    with pytest.raises(MeasurementError):
        slicer_model.noise_rms(frequency[::-1], np.full(61, 1e-9), 1e4, 1e8)
    density = np.full(61, 1e-9)
    density[5] = np.nan
    with pytest.raises(MeasurementError):
        slicer_model.noise_rms(frequency, density, 1e4, 1e8)


def test_noise_band_from_run_length_and_integration():
    low, high = slicer_model.noise_band(0.7e-3, 100e-12)
    assert low == pytest.approx(1 / 0.7e-3)
    assert high == pytest.approx(5e9)
    with pytest.raises(MeasurementError):
        slicer_model.noise_band(0.0, 100e-12)


# integration window

def window_record(delay, vdd=1.8):
    """Clock rising at 1 ns, latch nodes falling linearly from vdd at 1 V/ns from 1 ns + delay."""
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where(time > 1e-9, vdd, 0.0)
    latch = np.where(time > 1e-9 + delay, vdd - (time - 1e-9 - delay) * 1e9, vdd)
    integration = np.where(time > 1e-9, vdd - (time - 1e-9) * 2e9, vdd)
    return time, clock, latch, integration


def test_integration_window_of_known_record():
    time, clock, latch, integration = window_record(100e-12)
    length, level = slicer_model.integration_window(time, clock, latch, integration, 1.8)
    # the clock crosses half-way through its 1 ps step; the latch falls 0.45 V in 450 ps after 100 ps
    assert length == pytest.approx(550e-12, abs=2e-12)
    # integration nodes fall 2 V/ns, so their mean over 550 ps is 0.55 V below vdd
    assert level == pytest.approx(1.8 - 0.55, abs=0.01)


def test_integration_window_without_a_fall_fails():
    time, clock, latch, integration = window_record(100e-12)
    with pytest.raises(MeasurementError, match="do not fall"):
        slicer_model.integration_window(time, clock, np.full(time.size, 1.8), integration, 1.8)
    with pytest.raises(MeasurementError, match="no rising clock"):
        slicer_model.integration_window(time, np.zeros(time.size), latch, integration, 1.8)


# DAC table

def test_dac_table_adds_the_bit_weights_of_each_sign():
    table, weights, expansion = slicer_model.dac_table(measured())
    assert table[31] == 0.0
    assert expansion == {1: pytest.approx(0.0), -1: pytest.approx(0.0)}
    assert slicer_model.applied_shift(table, 5) == pytest.approx(0.008 + 0.032)
    assert slicer_model.applied_shift(table, -5) == pytest.approx(-1.1 * (0.008 + 0.032))
    assert slicer_model.applied_shift(table, 31) == pytest.approx(sum(WEIGHTS.values()))
    assert weights[-16] == pytest.approx(-0.1375)


def test_dac_table_meets_every_measured_code():
    # 3% more than the summed weights at +-31, growing with the square of the code
    shifts = measured(expansion=0.03)
    table, _, expansion = slicer_model.dac_table(shifts)
    for code in (15, 24, 31, -15, -24, -31, 2, -16):
        assert slicer_model.applied_shift(table, code) == pytest.approx(shifts[code][0])
    assert expansion[1] * 961 == pytest.approx(0.03 * sum(WEIGHTS.values()))
    # linear between 24 and 31
    assert slicer_model.applied_shift(table, 27) == pytest.approx(
        shifts[24][0] + 3 / 7 * (shifts[31][0] - shifts[24][0]))
    # a factor of 2 at one code is carried, not smoothed away
    shifts[24] = [2 * shifts[24][0]]
    shifts[31] = [2.2 * shifts[31][0]]
    table, _, _ = slicer_model.dac_table(shifts)
    assert slicer_model.applied_shift(table, 24) == pytest.approx(shifts[24][0])


def test_dac_table_takes_the_mean_of_repeated_shifts():
    shifts = measured()
    shifts[2] = [0.015, 0.017]
    shifts[31] = [shifts[31][0] - 0.002, shifts[31][0] + 0.002]
    table, _, _ = slicer_model.dac_table(shifts)
    assert slicer_model.applied_shift(table, 2) == pytest.approx(0.016)
    assert slicer_model.applied_shift(table, 31) == pytest.approx(sum(WEIGHTS.values()))


def test_swapped_sign_is_carried_reversed():
    print("building the table of a DAC with its sign swapped")
    shifts = {code: [-value[0]] for code, value in measured().items()}
    table, weights, _ = slicer_model.dac_table(shifts)
    assert slicer_model.applied_shift(table, 5) == pytest.approx(-(0.008 + 0.032))
    assert slicer_model.applied_shift(table, -5) == pytest.approx(1.1 * (0.008 + 0.032))
    assert slicer_model.applied_shift(table, 0) == 0.0
    assert weights[16] == pytest.approx(-0.125)
    assert slicer_model.falling_codes(table) == list(range(-31, 31))


def test_one_reversed_bit_folds_the_table():
    shifts = measured()
    shifts[4] = [-0.032]
    table, _, _ = slicer_model.dac_table(shifts)
    assert slicer_model.applied_shift(table, 4) == pytest.approx(-0.032)
    # linear between the measured codes 2 and 4
    assert slicer_model.applied_shift(table, 3) == pytest.approx(-0.008)
    assert slicer_model.falling_codes(table) == [2, 3]


def test_weak_top_bit_falls_from_15_and_is_carried():
    shifts = measured()
    shifts[16] = [0.100]
    for code in (24, 31):
        shifts[code] = [summed({**WEIGHTS, 16: 0.100}, code)]
    table, _, _ = slicer_model.dac_table(shifts)
    assert slicer_model.applied_shift(table, 16) == pytest.approx(0.100)
    assert slicer_model.falling_codes(table) == [15]


def test_rising_table_has_no_falling_codes():
    table, _, _ = slicer_model.dac_table(measured(expansion=0.03))
    assert slicer_model.falling_codes(table) == []


@pytest.mark.parametrize("code", [8, -24])
def test_garbled_shift_fails(code):
    shifts = measured()
    shifts[code] = [float("nan")]
    with pytest.raises(MeasurementError, match=re.escape(f"code {code:+d}")):
        slicer_model.dac_table(shifts)
    shifts[code] = [[0.064, 0.065]]
    with pytest.raises(MeasurementError, match=re.escape(f"code {code:+d}")):
        slicer_model.dac_table(shifts)


def test_missing_code_fails():
    shifts = measured()
    del shifts[-8]
    with pytest.raises(MeasurementError, match="-8"):
        slicer_model.dac_table(shifts)
    shifts = measured()
    del shifts[24]
    with pytest.raises(MeasurementError, match="\\+24"):
        slicer_model.dac_table(shifts)


def test_shifts_against_each_slicers_own_zero():
    trips = {("even_plus", 2): 0.020, ("odd_plus", -2): -0.014}
    zero = {"even_plus": 0.004, "odd_plus": 0.002}
    assert slicer_model.shifts(trips, zero) == {2: [pytest.approx(0.016)], -2: [pytest.approx(-0.016)]}
    with pytest.raises(MeasurementError):
        slicer_model.shifts({("odd_edge", 1): 0.01}, zero)


def test_applied_shift_range():
    table, _, _ = slicer_model.dac_table(measured())
    with pytest.raises(MeasurementError):
        slicer_model.applied_shift(table, 32)
    with pytest.raises(MeasurementError):
        slicer_model.applied_shift(table, 2.5)


# trip search

def search(trip, centre=0.0, half_span=0.010, steps=8):
    """Decisions of an ideal slicer met by the successive-approximation search."""
    level, step, decisions = centre, half_span / 2, []
    for _ in range(steps):
        decisions.append(int(level > trip))
        level += -step if decisions[-1] else step
        step /= 2
    return decisions


@pytest.mark.parametrize("trip", [0.0031, -0.0072, 0.0099 - 0.0001])
def test_search_finds_a_known_trip(trip):
    found = slicer_model.search_trip(0.0, 0.010, search(trip))
    # eight steps over 20 mV leave a bracket of 78 uV
    assert found == pytest.approx(trip, abs=0.010 / 128)


def test_search_about_a_centre_and_both_signs():
    assert slicer_model.search_trip(0.248, 0.072, search(0.231, 0.248, 0.072)) == pytest.approx(0.231, abs=6e-4)
    assert slicer_model.search_trip(-0.248, 0.072, search(-0.262, -0.248, 0.072)) == pytest.approx(-0.262, abs=6e-4)


def test_search_against_an_end_fails():
    with pytest.raises(MeasurementError, match="below"):
        slicer_model.search_trip(0.0, 0.010, search(-0.02))
    with pytest.raises(MeasurementError, match="above"):
        slicer_model.search_trip(0.0, 0.010, search(0.02))


def test_garbled_search_fails():
    with pytest.raises(MeasurementError):
        slicer_model.search_trip(0.0, 0.010, [1, 0, 2, 1])
    with pytest.raises(MeasurementError):
        slicer_model.search_trip(0.0, 0.010, [1])
    with pytest.raises(MeasurementError):
        slicer_model.search_side([1, 0, 2, 1])
    with pytest.raises(MeasurementError):
        slicer_model.search_side([])


def test_side_of_a_trip_outside_its_range():
    assert slicer_model.search_side(search(0.031, 0.016, 0.014)) == 1
    assert slicer_model.search_side(search(-0.015, 0.016, 0.014)) == -1
    assert slicer_model.search_side(search(0.020, 0.016, 0.014)) == 0


def test_range_mirrored_only_for_a_trip_across_zero():
    # code +2 searches 16 +- 14 mV, so a trip below it lies toward the other sign
    assert slicer_model.mirrored_range(0.016, 0.014, -1) == (-0.016, 0.014)
    assert slicer_model.mirrored_range(-0.016, 0.014, 1) == (0.016, 0.014)
    # beyond the expected shift, inside the range, or at code 0 there is nothing to mirror
    assert slicer_model.mirrored_range(0.016, 0.014, 1) is None
    assert slicer_model.mirrored_range(-0.016, 0.014, -1) is None
    assert slicer_model.mirrored_range(0.016, 0.014, 0) is None
    assert slicer_model.mirrored_range(0.0, 0.010, -1) is None


@pytest.mark.parametrize("code, trip", [(2, -0.0151), (-16, 0.1343), (31, -0.2494)])
def test_reversed_trip_found_in_the_mirrored_range(code, trip):
    print(f"searching a reversed trip of {trip * 1e3:.1f} mV at code {code:+d}")
    centre, half_span = 0.008 * code, 0.010 + 0.002 * abs(code)
    side = slicer_model.search_side(search(trip, centre, half_span))
    other = slicer_model.mirrored_range(centre, half_span, side)
    assert other == (pytest.approx(-centre), pytest.approx(half_span))
    found = slicer_model.search_trip(*other, search(trip, *other))
    assert found == pytest.approx(trip, abs=half_span / 128)
