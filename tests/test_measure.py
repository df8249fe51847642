import numpy as np
import pytest

from scripts import measure
from scripts.prbs import prbs7


# bit comparison

def test_known_latency_and_errors():
    sent = prbs7(200)
    received = sent[13:13 + 150].copy()
    received[[5, 40, 99]] ^= 1
    errors, bits, offset = measure.compare_bits(sent, received, 40)
    assert (errors, bits, offset) == (3, 150, 13)


def test_error_free_at_zero_latency():
    sent = prbs7(160)
    assert measure.compare_bits(sent, sent[:140], 10) == (0, 140, 0)


def test_inverted_stream_is_all_errors():
    sent = prbs7(160)
    errors, bits, _ = measure.compare_bits(sent, 1 - sent[4:134], 10)
    assert errors > bits // 3


def test_comparison_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits([0, 1, 1], [], 2)
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits([0, 1, 1], [0, 2], 2)


# edge alignment

def test_aligned_edges_have_no_errors():
    data = prbs7(127)
    edges = data[:-1].copy()
    assert measure.edge_errors(data, edges)[0] == 0


def test_slipped_edge_stream_is_caught():
    data = prbs7(127)
    slipped = data[1:].copy()
    slipped = np.concatenate([slipped[1:], [0]])
    errors, equal_pairs, _ = measure.edge_errors(data, slipped)
    assert equal_pairs > 50
    assert errors > 10


def test_edges_at_transitions_are_not_judged():
    data = np.array([0, 1, 0, 1, 1])
    edges = np.array([1, 0, 0, 1])
    assert measure.edge_errors(data, edges) == (0, 1, 0)
    assert measure.edge_errors(data, np.array([1, 0, 0, 0])) == (1, 1, 0)


def test_edge_record_length_checked():
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors([0, 1, 1], [0, 1, 1])


def test_transitions_judged_by_level_sign():
    data = np.array([0, 1, 0, 1, 1])
    levels = np.array([0.05, -0.01, 0.2, 0.3])
    assert measure.edge_errors(data, [1, 0, 1, 1], levels) == (0, 1, 2)
    assert measure.edge_errors(data, [0, 1, 1, 1], levels) == (1, 1, 2)
    assert measure.edge_errors(data, [1, 0, 0, 0], levels) == (2, 1, 2)


def test_edge_levels_garbled():
    data = np.array([0, 1, 0, 1, 1])
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(data, [1, 0, 1, 1], [0.05, 0.1])
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(data, [1, 0, 1, 1], [0.05, np.nan, 0.2, 0.3])
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(data, [1, 0, 2, 1], [0.05, 0.1, 0.2, 0.3])


# edge clock placement on a synthetic CTLE output

EDGE_UI = 500e-12
# cursors at half-UI offsets from -1.5 UI to +2 UI, so the crossings move with the bits around them
EDGE_PULSE = [0.0, 0.01, 0.03, 0.10, 0.20, 0.12, 0.06, 0.05, 0.02, 0.0]
EDGE_KNOTS = (np.arange(len(EDGE_PULSE)) - 4) * EDGE_UI / 2 - EDGE_UI / 2


def synthetic_lane(bits):
    time = np.arange(-4 * EDGE_UI, (len(bits) + 4) * EDGE_UI, 2e-12)
    signal = np.zeros_like(time)
    for index, bit in enumerate(bits):
        signal += (2 * bit - 1) * np.interp(time - index * EDGE_UI, EDGE_KNOTS + EDGE_UI / 2, EDGE_PULSE)
    return time, signal


def edge_check(bits, clock_offset, slicer_offset=0.0):
    """Edge errors with the edge clock clock_offset from its place and the slicer slicer_offset after it."""
    time, signal = synthetic_lane(bits)
    data_instants = np.arange(len(bits)) * EDGE_UI
    phases = np.arange(len(bits)) % 2
    crossings = [data_instants[phase::2] + EDGE_UI / 2 + clock_offset for phase in (0, 1)]
    instants, offsets = measure.edge_instants(data_instants, phases, crossings)
    levels = measure.sample(time, signal, instants)
    edges = (measure.sample(time, signal, instants + slicer_offset) > 0).astype(int)
    return measure.edge_errors(bits, edges, levels, 0.04, np.abs(offsets) > EDGE_UI / 4)


def test_edge_clock_in_place_passes():
    bits = prbs7(127)
    errors, equal_pairs, transitions = edge_check(bits, 0.0)
    assert errors == 0
    assert equal_pairs > 50
    assert transitions > 10


def test_edge_clock_half_a_ui_off_fails():
    bits = prbs7(127)
    assert edge_check(bits, EDGE_UI / 2)[0] > 100
    assert edge_check(bits, -EDGE_UI / 2)[0] > 100


def test_edge_clock_slightly_off_passes():
    bits = prbs7(127)
    assert edge_check(bits, 20e-12)[0] == 0


def test_edge_slicer_on_another_clock_fails():
    bits = prbs7(127)
    assert edge_check(bits, 0.0, EDGE_UI / 2)[0] > 5
    assert edge_check(bits, 0.0, -EDGE_UI / 2)[0] > 5


def test_misplaced_edge_samples_count_once():
    data = np.array([0, 1, 0, 1, 1])
    misplaced = np.array([False, True, False, True])
    assert measure.edge_errors(data, [1, 0, 1, 0], None, 0.04, misplaced) == (2, 1, 0)
    with pytest.raises(measure.MeasurementError):
        measure.edge_errors(data, [1, 0, 1, 0], None, 0.04, misplaced[:3])


def test_edge_instants_pick_the_phase_of_each_pair():
    data_instants = np.array([0.0, 500.0, 1000.0, 1500.0])
    clocks = [np.array([240.0, 1240.0]), np.array([760.0, 1760.0])]
    instants, offsets = measure.edge_instants(data_instants, [0, 1, 0, 1], clocks)
    assert instants.tolist() == [240.0, 760.0, 1240.0]
    assert offsets.tolist() == [-10.0, 10.0, -10.0]
    instants, _ = measure.edge_instants(data_instants, [1, 0, 1, 0], clocks[::-1])
    assert instants.tolist() == [240.0, 760.0, 1240.0]


def test_edge_instants_need_a_crossing_near_each_pair():
    data_instants = np.array([0.0, 500.0, 1000.0])
    with pytest.raises(measure.MeasurementError):
        measure.edge_instants(data_instants, [0, 1, 0], [np.array([250.0]), np.array([])])
    with pytest.raises(measure.MeasurementError):
        measure.edge_instants(data_instants, [0, 1, 0], [np.array([250.0]), np.array([5000.0])])
    with pytest.raises(measure.MeasurementError):
        measure.edge_instants(data_instants[::-1], [0, 1, 0], [np.array([250.0]), np.array([750.0])])


# eye

def synthetic_channel(bits, main, h1, other, offset=0.0):
    symbols = 2.0 * bits - 1.0
    samples = main * symbols + offset
    samples[1:] += h1 * symbols[:-1]
    samples[2:] += other * symbols[:-2]
    return samples


def test_eye_of_known_channel():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    assert measure.dfe_eye(samples, bits, 0.060) == pytest.approx(2 * (0.140 - 0.020), abs=1e-9)


def test_eye_without_dfe_is_smaller():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    assert measure.dfe_eye(samples, bits, 0.0) == pytest.approx(2 * (0.140 - 0.080), abs=1e-9)


def test_eye_with_wrong_sign_of_h1_closes():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    assert measure.dfe_eye(samples, bits, -0.060) == pytest.approx(2 * (0.140 - 0.140), abs=1e-9)


def test_eye_scales_with_signal():
    bits = prbs7(127)
    small = measure.dfe_eye(synthetic_channel(bits, 0.1, 0.03, 0.0), bits, 0.03)
    large = measure.dfe_eye(synthetic_channel(bits, 0.2, 0.06, 0.0), bits, 0.06)
    assert large == pytest.approx(2 * small)


def test_postcursor_fit():
    bits = prbs7(127)
    main, h1, offset = measure.first_postcursor(synthetic_channel(bits, 0.14, 0.06, 0.0, 0.01), bits)
    assert (main, h1, offset) == pytest.approx((0.14, 0.06, 0.01), abs=1e-9)


def test_threshold_eye_of_known_channel():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    eye = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], 0.060, -0.060)
    assert eye == pytest.approx(2 * (0.140 - 0.020), abs=1e-9)
    half = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], 0.030, -0.030)
    assert half == pytest.approx(2 * (0.140 - 0.030 - 0.020), abs=1e-9)


def test_threshold_eye_ignores_a_common_offset():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    eye = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], 0.075, -0.045)
    assert eye == pytest.approx(2 * (0.140 - 0.020), abs=1e-9)


def test_swapped_thresholds_shrink_the_eye():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    right = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], 0.060, -0.060)
    swapped = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], -0.060, 0.060)
    assert swapped == pytest.approx(2 * (0.140 - 0.120 - 0.020), abs=1e-9)
    assert swapped < right - 0.2


def test_threshold_eye_without_dfe():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    eye = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], 0.010, 0.010)
    assert eye == pytest.approx(2 * (0.140 - 0.060 - 0.020), abs=1e-9)


def test_threshold_eye_takes_the_worst_in_either_order():
    samples = np.array([0.20, 0.05, -0.15, -0.03])
    bits = np.array([1, 1, 0, 0])
    previous = np.array([0, 1, 1, 0])
    forward = measure.threshold_eye(samples, bits, previous, 0.0, 0.0)
    backward = measure.threshold_eye(samples[::-1], bits[::-1], previous[::-1], 0.0, 0.0)
    assert forward == pytest.approx(0.08) and backward == pytest.approx(0.08)


def test_threshold_eye_with_each_phase_its_own_thresholds():
    bits = prbs7(127)
    samples = synthetic_channel(bits, 0.140, 0.060, 0.020)
    # the odd phase's +h1 slicer sits 30 mV high, which costs its ones 30 mV
    odd = np.arange(bits.size - 1) % 2 == 1
    plus = np.where(odd, 0.090, 0.060)
    eye = measure.threshold_eye(samples[1:], bits[1:], bits[:-1], plus, -0.060)
    assert eye == pytest.approx(2 * (0.140 - 0.020) - 0.030, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_eye(samples[1:], bits[1:], bits[:-1], plus[:-1], -0.060)


def test_threshold_eye_rejects_garbled_input():
    bits = np.array([1, 0, 1, 0])
    with pytest.raises(measure.MeasurementError):
        measure.threshold_eye([0.1, -0.1, 0.1], bits, bits, 0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_eye([0.1, -0.1, 0.1, -0.1], bits, [1, 0, 2, 0], 0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_eye([0.1, -0.1, np.nan, -0.1], bits, bits, 0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_eye([0.1, 0.1, 0.1, 0.1], np.ones(4, dtype=int), bits, 0.0, 0.0)


def test_eye_needs_both_values():
    with pytest.raises(measure.MeasurementError):
        measure.dfe_eye(np.ones(10), np.ones(10, dtype=int), 0.0)


# sampling helpers

def test_rising_and_falling_crossings():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time % 1e-9) < 0.5e-9, 1.8, 0.0)
    rising = measure.crossings(time, clock, 0.9, rising=True)
    falling = measure.crossings(time, clock, 0.9, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_sampling_outside_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# energy

def test_energy_of_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 10e-3)
    energy = measure.energy_per_bit(time, current, 1.8, 10e-9, 60e-9, 100)
    assert energy == pytest.approx(1.8 * 10e-3 * 50e-9 / 100)


def test_energy_window_is_respected():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 0.0, 20e-3)
    assert measure.energy_per_bit(time, current, 1.8, 0, 40e-9, 80) == pytest.approx(0, abs=1e-18)
    assert measure.energy_per_bit(time, current, 1.8, 60e-9, 100e-9, 80) == pytest.approx(1.8 * 20e-3 * 40e-9 / 80)


def test_energy_rejects_empty_window():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, time, 1.8, 5e-10, 5e-10, 1)


# simulator files

def test_table_reads_numbers(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    assert measure.read_table(path, 2).shape == (2, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, 2)
    path.write_text(" 0.0 1.0\n 1e-9\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, 2)


def test_table_with_header(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n 0.0 1.0\n 1e-9 2.0\n")
    assert measure.read_table(path, 2, header=True)[1, 1] == 2.0
    path.write_text("time\n 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, 2, header=True)


# model agreement

def test_eye_error_of_known_eyes():
    assert measure.eye_error_pct(0.180, 0.200) == pytest.approx(10.0)
    assert measure.eye_error_pct(0.220, 0.200) == pytest.approx(10.0)
    # relative to the transistor eye, not the model's
    assert measure.eye_error_pct(0.100, 0.200) == pytest.approx(50.0)
    assert measure.eye_error_pct(0.200, 0.100) == pytest.approx(100.0)


def test_eye_error_needs_an_open_transistor_eye():
    with pytest.raises(measure.MeasurementError):
        measure.eye_error_pct(0.2, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.eye_error_pct(0.2, -0.05)
    with pytest.raises(measure.MeasurementError):
        measure.eye_error_pct(np.nan, 0.2)
