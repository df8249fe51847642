import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import lane  # noqa: E402
from scripts import model_run  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

TRAINED = {"train_us": 52.42, "train_us_+1000": 52.18, "train_us_-1000": 52.42, "h1_code": 3, "h1_upper": 19,
           "h1_lower": -12, "h1_upper_errors": 1, "h1_lower_errors": 1, "h1_sides_on_errors": 1}


class Done:
    def result(self):
        return "model_bench"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The model bench with its block runs and build replaced, and the scenarios the test gives."""
    scenarios = {}
    monkeypatch.setattr(lane, "start_build", lambda pool, corner: (str(tmp_path), Done()))
    monkeypatch.setattr(lane, "blocks_and_params", lambda corner: ({"dac": [0.0] * 63}, "params.txt"))
    monkeypatch.setattr(lane, "print_blocks", lambda blocks: None)
    monkeypatch.setattr(lane, "h1_lines", lambda figures, table: [])
    monkeypatch.setattr(model_run, "SCENARIOS", scenarios)
    return scenarios


def untrained(*_):
    raise model_run.NotTrained("bench reported 1 failures: model bench: FAIL calibration fault 9.66 us", 200.0)


def test_untrained_logic_prints_the_limit_as_train_us(bench, capsys):
    bench.update(train=untrained, wake=untrained, ber=untrained)
    lane.model_bench(None)
    output = capsys.readouterr().out
    assert "train_us = 200.00" in output
    assert "calibration fault 9.66 us" in output
    assert "wake_us =" not in output and "ber_errors =" not in output


def test_trained_logic_prints_its_own_figures(bench, capsys):
    bench.update(train=lambda *_: TRAINED,
                 wake=lambda *_: {"wake_us": 0.037, "wake_us_data": 0.0, "wake_us_return": 0.037},
                 ber=lambda *_: {"ber_errors": 0, "ber_bits": 1000000, "ber_slips": 0, "ber_jitter_ps": 2.0,
                                 "ber_noise_mv": 0.52})
    lane.model_bench(None)
    output = capsys.readouterr().out
    assert "train_us = 52.42" in output
    assert "h1_sides_on_errors = 1" in output
    assert "wake_us = 0.037" in output


def test_failed_run_still_fails_the_bench(bench):
    def garbled(*_):
        raise MeasurementError("bench printed no model_failures line")

    bench.update(train=untrained, wake=garbled, ber=untrained)
    with pytest.raises(SystemExit, match="wake: bench printed no model_failures line"):
        lane.model_bench(None)
