import os

import numpy as np
import pytest

from scripts import model_params
from scripts.measure import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def triangle_record(peak_s, launch_s, height_v):
    """Pulse record on a 1 ps grid, a 200 ps triangle peaking at peak_s."""
    time = np.arange(0.0, 12e-9, 1e-12)
    response = np.clip(1.0 - np.abs(time - peak_s) / 100e-12, 0.0, None) * height_v
    return time, response


def runs_params(peak_s=7e-9, launch_s=3e-9):
    time, response = triangle_record(peak_s, launch_s, 0.14)
    codes = np.arange(64)
    return model_params.from_runs(time, response, launch_s, 1.14e-9, [0.004, -0.006, 0.0, 0.0, 0.001, -0.001],
                                  0.006 * np.arange(-31, 32), [0.001] * 6, 180 + 15.625 * codes,
                                  190 + 15.625 * codes)


# known answers

def test_from_runs_refers_the_pulse_to_the_launch():
    params = runs_params(peak_s=7e-9, launch_s=3e-9)
    peak = np.argmax(params["pulse_mv"]) * params["pulse_step_ps"]
    assert peak == pytest.approx(4000.0, abs=5.0)
    assert params["pulse_mv"].max() == pytest.approx(140.0, rel=0.01)
    later = runs_params(peak_s=7e-9, launch_s=2e-9)
    assert np.argmax(later["pulse_mv"]) * later["pulse_step_ps"] == pytest.approx(5000.0, abs=5.0)


def test_from_runs_keeps_units_and_slicer_order():
    params = runs_params()
    assert params["trip_mv"][0] == pytest.approx(4.0)
    assert params["trip_mv"][1] == pytest.approx(-6.0)
    assert params["dac_mv"][32] == pytest.approx(6.0)
    assert params["dac_mv"][30] == pytest.approx(-6.0)
    assert params["clock_phase_ps"] == pytest.approx(1140.0)
    assert params["launch_ps"] == pytest.approx(3000.0)


def test_typical_cursors_follow_the_plan():
    main, h1, other = model_params.cursors(model_params.typical())
    assert main == pytest.approx(140.0, abs=1.0)
    assert 40.0 <= h1 <= 60.0
    assert 40.0 <= other <= 60.0


def test_cursors_of_a_known_pulse():
    step = 5.0
    pulse = np.zeros(1000)
    # main at 1000 ps, h1 at 1500 ps, a pre-cursor at 500 ps and a second post-cursor at 2000 ps
    for time_ps, value in ((500.0, -8.0), (1000.0, 140.0), (1500.0, 50.0), (2000.0, 12.0)):
        pulse[int(time_ps / step)] = value
    params = {**model_params.typical(), "pulse_mv": pulse, "pulse_step_ps": step}
    main, h1, other = model_params.cursors(params)
    assert (main, h1, other) == pytest.approx((140.0, 50.0, 20.0))


# file

def test_write_and_read_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    params = model_params.typical()
    model_params.write(path, params, "test set")
    back = model_params.read(path)
    for name in model_params.SCALARS:
        assert back[name] == pytest.approx(params[name], rel=1e-5)
    for name in model_params.LISTS:
        assert np.allclose(back[name], params[name], rtol=1e-5, atol=1e-6)
    assert "test set" in path.read_text().splitlines()[1]


def test_committed_typical_set_matches_its_generator():
    committed = model_params.read(model_params.TYPICAL)
    fresh = model_params.typical()
    for name in model_params.LISTS:
        assert np.allclose(committed[name], fresh[name], rtol=1e-5, atol=1e-5)


@pytest.mark.parametrize("noise", [3, 5, 10])
def test_committed_noise_sets_match_their_generator(noise):
    print(f"checking the typical set with {noise} mV rms of noise")
    committed = model_params.read(os.path.join(CASES, f"model_noise_{noise}mv.txt"))
    fresh = model_params.typical(noise)
    assert np.allclose(committed["noise_mv"], [noise] * 6)
    for name in model_params.LISTS:
        assert np.allclose(committed[name], fresh[name], rtol=1e-5, atol=1e-5)


@pytest.mark.parametrize("noise", [8, 10])
def test_committed_ff_noise_sets_match_their_generator(noise):
    print(f"checking the set with the lane's ff cursors and {noise} mV rms of noise")
    committed = model_params.read(os.path.join(CASES, f"model_ff_noise_{noise}mv.txt"))
    fresh = model_params.typical(noise, main_mv=148.3, width_ps=110.0)
    for name in model_params.LISTS:
        assert np.allclose(committed[name], fresh[name], rtol=1e-5, atol=1e-5)
    main, h1, _ = model_params.cursors(committed)
    assert (main, h1) == pytest.approx((148.3, 20.4), abs=0.5)


def test_noise_option_changes_only_the_noise(tmp_path):
    path = tmp_path / "noisy.txt"
    assert model_params.main(["--typical", str(path), "--noise", "4"]) == 0
    noisy = model_params.read(path)
    typical = model_params.typical()
    assert np.allclose(noisy["noise_mv"], 4.0)
    assert np.allclose(noisy["trip_mv"], typical["trip_mv"])
    assert np.allclose(noisy["pulse_mv"], typical["pulse_mv"], rtol=1e-5, atol=1e-5)
    assert "4 mV rms" in path.read_text().splitlines()[1]


@pytest.mark.parametrize("option", ["--noise", "--main", "--width"])
def test_pulse_or_noise_without_a_file_fails(option):
    assert model_params.main([option, "3"]) == 1


def test_narrower_pulse_gives_a_smaller_h1():
    typical_main, typical_h1, _ = model_params.cursors(model_params.typical())
    narrow = {**model_params.typical(), "pulse_mv": model_params.typical_pulse(main_mv=148.3, width_ps=110.0)}
    main, h1, _ = model_params.cursors(narrow)
    assert typical_h1 == pytest.approx(46.6, abs=0.5)
    assert main == pytest.approx(148.3, abs=0.1)
    assert h1 == pytest.approx(20.4, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_params.read(tmp_path / "none.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        model_params.read(os.path.join(CASES, "model_params_garbled.txt"))


@pytest.mark.parametrize("edit", ["drop", "short", "unknown", "twice"])
def test_damaged_records_fail(tmp_path, edit):
    path = tmp_path / "params.txt"
    model_params.write(path, model_params.typical(), "test set")
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("trip_mv"))
    if edit == "drop":
        del lines[index:index + 2]
    elif edit == "short":
        lines[index] = "trip_mv 5"
        lines[index + 1] = " ".join(lines[index + 1].split()[:5])
    elif edit == "unknown":
        lines.append("nokit_offset 3")
    else:
        lines.append("launch_ps 3100")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model_params.read(path)


def test_falling_dac_is_carried(tmp_path):
    print("writing and reading a set with a falling DAC table")
    params = model_params.typical()
    path = tmp_path / "falling.txt"
    model_params.write(path, {**params, "dac_mv": -params["dac_mv"]}, "falling DAC")
    back = model_params.read(path)
    assert back["dac_mv"][32] == pytest.approx(-6.0 * (1 - 0.01 / 31))
    assert back["dac_mv"][30] == pytest.approx(6.0 * (1 - 0.01 / 31))
    assert back["dac_mv"][0] > 0 > back["dac_mv"][-1]


def test_folded_dac_is_carried():
    params = model_params.typical()
    folded = params["dac_mv"].copy()
    folded[40:] = folded[40:][::-1]
    assert model_params.check({**params, "dac_mv": folded})["dac_mv"][40] == pytest.approx(folded[40])


def test_dac_off_zero_at_code_0_fails():
    params = model_params.typical()
    with pytest.raises(MeasurementError, match="code 0"):
        model_params.check({**params, "dac_mv": params["dac_mv"] + 1.0})


@pytest.mark.parametrize("damage", ["nan", "short", "long"])
def test_garbled_dac_fails(damage):
    params = model_params.typical()
    dac = params["dac_mv"].copy()
    if damage == "nan":
        dac[5] = np.nan
    elif damage == "short":
        dac = dac[:-1]
    else:
        dac = np.append(dac, 200.0)
    with pytest.raises(MeasurementError, match="dac_mv"):
        model_params.check({**params, "dac_mv": dac})


def test_falling_phase_table_fails():
    params = model_params.typical()
    with pytest.raises(MeasurementError):
        model_params.check({**params, "data_table_ps": params["data_table_ps"][::-1]})


def test_pulse_without_a_peak_fails():
    with pytest.raises(MeasurementError):
        model_params.check({**model_params.typical(), "pulse_mv": -np.ones(100)})
