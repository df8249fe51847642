import re
import subprocess

import numpy as np
import pytest

from scripts.prbs import prbs7
from scripts.pwl import driver_lines, driver_points, source_line, write_driver


def waveform(points, times):
    table = np.array(points)
    return np.interp(times, table[:, 0], table[:, 1])


def crossing(points, level, start, stop):
    for (time0, volts0), (time1, volts1) in zip(points, points[1:]):
        if time1 < start or time0 > stop or volts0 == volts1:
            continue
        if min(volts0, volts1) <= level <= max(volts0, volts1):
            return time0 + (level - volts0) * (time1 - time0) / (volts1 - volts0)
    raise AssertionError(f"no crossing of {level} V between {start} and {stop}")


def test_edge_20_80_is_40_ps():
    positive, _ = driver_points([0, 1], common_mode=0.9, settle=1e-9)
    low, high = 0.9 - 0.4, 0.9 + 0.4
    rising = 1e-9 + 500e-12
    t20 = crossing(positive, low + 0.2 * (high - low), rising - 100e-12, rising + 100e-12)
    t80 = crossing(positive, low + 0.8 * (high - low), rising - 100e-12, rising + 100e-12)
    print(f"rising edge 20-80%: {(t80 - t20) * 1e12:.3f} ps")
    assert t80 - t20 == pytest.approx(40e-12, abs=0.05e-12)


def test_falling_edge_matches():
    positive, negative = driver_points([1, 0], settle=1e-9)
    falling = 1.5e-9
    t80 = crossing(positive, 0.9 + 0.6 * 0.4, falling - 100e-12, falling + 100e-12)
    t20 = crossing(positive, 0.9 - 0.6 * 0.4, falling - 100e-12, falling + 100e-12)
    assert t20 - t80 == pytest.approx(40e-12, abs=0.05e-12)
    # negative side rises where the positive side falls
    assert waveform(negative, [falling + 100e-12])[0] > waveform(negative, [falling - 100e-12])[0]


def test_amplitude_and_sign():
    positive, negative = driver_points([1, 0, 1], swing=0.8, common_mode=0.9, settle=1e-9)
    centres = 1e-9 + 250e-12 + 500e-12 * np.arange(3)
    differential = waveform(positive, centres) - waveform(negative, centres)
    at_load = differential / 2
    print(f"differential at a matched load: {at_load} V")
    np.testing.assert_allclose(at_load, [0.4, -0.4, 0.4], atol=1e-12)
    common = (waveform(positive, centres) + waveform(negative, centres)) / 2
    np.testing.assert_allclose(common, 0.9, atol=1e-12)


def test_starts_and_ends_at_common_mode():
    positive, negative = driver_points([1], common_mode=0.7, delay=0.3e-9, settle=1e-9, idle_after=True)
    assert positive[0] == (0.0, 0.7) and negative[0] == (0.0, 0.7)
    before = waveform(positive, [1.3e-9 - 40e-12])[0]
    after = waveform(positive, [1.8e-9 + 40e-12, 5e-9])
    assert before == pytest.approx(0.7)
    np.testing.assert_allclose(after, 0.7)
    assert waveform(positive, [1.55e-9])[0] == pytest.approx(1.1)


def test_prbs_bit_timing():
    bits = prbs7(127)
    first = 2e-9
    positive, negative = driver_points(bits, settle=first)
    differential = [(time, p - n) for (time, p), (_, n) in zip(positive, negative)]
    centres = first + 250e-12 + 500e-12 * np.arange(bits.size)
    sampled = waveform(differential, centres)
    np.testing.assert_allclose(sampled, np.where(bits == 1, 0.8, -0.8), atol=1e-12)
    # each change of bit crosses zero at its own UI boundary
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    for index in changes[:20]:
        boundary = first + 500e-12 * index
        assert waveform(differential, [boundary])[0] == pytest.approx(0.0, abs=1e-12)
        assert abs(waveform(differential, [boundary - 40e-12])[0]) > 0.3
    print(f"{bits.size} bits, {changes.size} transitions checked at the UI boundaries")


@pytest.mark.parametrize("bits", [[], "", None, [0, 2, 1], "10x1", [0.5, 1], ["1", "0"], 5])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        driver_points(bits)


@pytest.mark.parametrize("options", [
    {"ui": 0}, {"ui": 60e-12}, {"edge": -1e-12}, {"swing": 0},
    {"delay": -1e-9}, {"settle": 0.0, "delay": 0.0},
])
def test_bad_options_raise(options):
    with pytest.raises(ValueError):
        driver_points([1, 0], **options)


def test_source_line_round_trip():
    positive, _ = driver_points("0110", settle=1e-9)
    line = source_line("Vdrivep", "sourcep", "0", positive, ac=(0.5, 0))
    assert line.startswith("Vdrivep sourcep 0 dc 0.9 ac 0.5 0 PWL(")
    numbers = re.findall(r"([0-9.eE+-]+)n ([0-9.eE+-]+)", line)
    parsed = [(float(time) * 1e-9, float(volts)) for time, volts in numbers]
    np.testing.assert_allclose(np.array(parsed), np.array(positive), atol=1e-15)
    with pytest.raises(ValueError):
        source_line("Rdrive", "a", "0", positive)
    with pytest.raises(ValueError):
        source_line("Vx", "a", "0", [(1e-9, 0), (1e-9, 1)])


def test_include_file_runs_in_ngspice(tmp_path):
    include = write_driver(tmp_path / "driver.inc", "0110", settle=1e-9)
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "* driver check\n"
        f".include {include}\n"
        "Rdrivep sourcep drvp 50\nRdriven sourcen drvn 50\n"
        "Rloadp drvp 0 50\nRloadn drvn 0 50\n"
        ".control\nset num_threads=1\ntran 1p 3.2n 0 2p\n"
        "set wr_singlescale\nwrdata load.txt v(drvp)-v(drvn)\n.endc\n.end\n")
    print("running ngspice on the driver include")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "load.txt")
    centres = 1e-9 + 250e-12 + 500e-12 * np.arange(4)
    sampled = np.interp(centres, data[:, 0], data[:, 1])
    np.testing.assert_allclose(sampled, [-0.4, 0.4, 0.4, -0.4], atol=1e-6)


def test_driver_lines_names_and_nodes():
    text = driver_lines([1, 0], names=("Va", "Vb"), nodes=("x", "y"), ac=True)
    first, second = [line for line in text.split("\n") if line.startswith("V")]
    assert first.startswith("Va x 0 dc 0.9 ac 0.5 0 PWL(")
    assert second.startswith("Vb y 0 dc 0.9 ac 0.5 180 PWL(")
