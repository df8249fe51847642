import os

import pytest

from scripts import plot_training
from scripts.measure import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case():
    with open(os.path.join(CASES, "training_trace.txt")) as handle:
        return handle.read()


def test_trace_and_sequence_of_a_known_run():
    table, states = plot_training.parse(case())
    assert table.shape == (4, 4)
    # times count from the reset release at 0.1 us
    assert table[0, 0] == pytest.approx(-0.05)
    assert table[2].tolist() == pytest.approx([12.05, 61.25, -0.3125, 7400.0])
    assert states == [(pytest.approx(0.031), "precharge"), (pytest.approx(15.008), "shift"),
                      (pytest.approx(55.297), "track")]


def test_garbled_trace_fails():
    text = case().replace("frequency -0.312500", "frequency")
    with pytest.raises(MeasurementError, match="not understood"):
        plot_training.parse(text)


def test_run_without_trace_or_states_fails():
    lines = case().splitlines()
    with pytest.raises(MeasurementError, match="no loop trace"):
        plot_training.parse("\n".join(line for line in lines if not line.startswith("trace")))
    with pytest.raises(MeasurementError, match="no sequencer states"):
        plot_training.parse("\n".join(line for line in lines if not line.startswith("sequence")))
    with pytest.raises(MeasurementError, match="unknown sequencer state"):
        plot_training.parse(case().replace("state 5\n", "state 12\n"))
