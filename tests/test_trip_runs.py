import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_blocks  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

# Two searches of four slicers each, the codes spread over the DAC's range; the tests judge the run's search
# and its mirrored second run, not the bench's own plan of codes.
SEARCHES = [{"even_plus": 2, "odd_plus": -2, "even_edge": 4, "odd_edge": -4},
            {"even_minus": 8, "odd_minus": -8, "even_edge": 16, "odd_edge": -16}]


def ideal_decisions(trip, centre, half_span):
    level, step, decisions = centre, half_span / 2, []
    for _ in range(model_blocks.SEARCH_STEPS):
        decisions.append(int(level > trip))
        level += -step if decisions[-1] else step
        step /= 2
    return decisions


@pytest.fixture
def decks(monkeypatch, tmp_path):
    """Replace the trip deck by ideal slicers whose trips the test sets; records the runs it was asked for."""
    runs = []
    trips = {}

    def fake_deck(corner, name, searches, plan, common_mode):
        runs.append(name)
        decisions = {}
        for group, entries in plan.items():
            for index, (slicer, code, centre, half_span) in enumerate(entries):
                decisions[(index, group)] = ideal_decisions(trips[(slicer, code)], centre, half_span)
        return str(tmp_path), decisions

    monkeypatch.setattr(model_blocks, "trip_deck", fake_deck)
    return runs, trips


def set_trips(trips, scale):
    for search in SEARCHES:
        for slicer, code in search.items():
            trips[(slicer, code)] = scale * 0.0078 * code + 0.0004


def test_trips_in_range_take_one_run(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    found = model_blocks.trip_run(None, "weights", SEARCHES, 1.5)
    assert runs == ["weights"]
    for key, trip in trips.items():
        assert found[key] == pytest.approx(trip, abs=0.0003)


def test_reversed_trips_are_searched_again_about_the_mirrored_shift(decks):
    print("measuring a DAC with its sign swapped")
    runs, trips = decks
    set_trips(trips, -1.0)
    found = model_blocks.trip_run(None, "weights", SEARCHES, 1.5)
    assert runs == ["weights", "weights_mirrored"]
    assert found[("even_minus", 8)] == pytest.approx(-0.0624 + 0.0004, abs=0.0003)
    assert found[("odd_edge", -16)] == pytest.approx(0.1248 + 0.0004, abs=0.0003)
    for key, trip in trips.items():
        assert found[key] == pytest.approx(trip, abs=0.0003)


def test_one_reversed_slicer_keeps_the_others_from_the_first_run(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    trips[("even_edge", 4)] = -0.031
    found = model_blocks.trip_run(None, "weights", SEARCHES, 1.5)
    assert runs == ["weights", "weights_mirrored"]
    assert found[("even_edge", 4)] == pytest.approx(-0.031, abs=0.0003)
    assert found[("even_plus", 2)] == pytest.approx(0.0160, abs=0.0003)


def test_trip_beyond_its_expected_shift_fails_without_a_rerun(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    trips[("odd_plus", -2)] = -0.040
    with pytest.raises(MeasurementError, match="odd_plus at code -2: the trip lies below"):
        model_blocks.trip_run(None, "weights", SEARCHES, 1.5)
    assert runs == ["weights"]


def test_trip_in_neither_range_fails(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    # a dead bit leaves the threshold at code 0, between the two ranges
    trips[("even_minus", 8)] = 0.0
    with pytest.raises(MeasurementError, match="weights_mirrored, even_minus at code \\+8: the trip lies above"):
        model_blocks.trip_run(None, "weights", SEARCHES, 1.5)
    assert runs == ["weights", "weights_mirrored"]
