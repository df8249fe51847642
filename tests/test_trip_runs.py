import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_blocks  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

SEARCHES = model_blocks.TRIP_RUNS["weights"]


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


def test_clock_corners_follow_the_rounded_pulse_values():
    corners = model_blocks.clock_corners(model_blocks.clock_lines(1.8), 2.2e-9)
    edge, width = 8.3333e-11, 4.1667e-10
    expected = sorted([1.1e-9, 1.1e-9 + edge, 1.1e-9 + edge + width, 1.1e-9 + 2 * edge + width,
                       2.1e-9, 2.1e-9 + edge, 1.35e-9, 1.35e-9 + edge, 1.35e-9 + edge + width,
                       1.35e-9 + 2 * edge + width] * 2)
    assert corners == pytest.approx(expected, abs=1e-20)
    # the falling corners lie 3 fs after the quarter-period grid
    falling = corners[np.argmin(np.abs(corners - 1.6e-9))]
    assert falling - 1.6e-9 == pytest.approx(3.0e-15, abs=0.01e-15)


def test_clock_source_with_a_missing_value_fails():
    lines = ["Vck0 cksrc0 0 PULSE(0 1.8 1.1e-09 8.3333e-11 8.3333e-11 1.0e-09)"]
    with pytest.raises(MeasurementError, match="seven PULSE values"):
        model_blocks.clock_corners(lines, 5e-9)


def test_times_near_a_clock_corner_move_onto_it_and_others_stay():
    corners = [1.0e-9, 1.500003e-9]
    moved = model_blocks.on_clock_corners([1.5e-9, 1.0e-9 - 0.5e-12, 1.25e-9, 1.5e-9 + 2e-12], corners)
    assert moved == [1.500003e-9, 1.0e-9, 1.25e-9, 1.5e-9 + 2e-12]


class Deck(Exception):
    pass


class SketchCorner:
    header = "header.spice"
    netlist = "cells.spice"
    vdd = 1.8
    preamble = model_blocks.Corner.preamble


def trip_deck_lines(monkeypatch, name, searches):
    written = []

    def keep_deck(corner, deck_name, lines, shared=True):
        written.extend(lines)
        raise Deck

    monkeypatch.setattr(model_blocks, "run_deck", keep_deck)
    with pytest.raises(Deck):
        model_blocks.trip_deck(SketchCorner(), name, searches, model_blocks.trip_plan(name, searches), 1.5)
    return written


@pytest.mark.parametrize("name", sorted(model_blocks.TRIP_RUNS))
def test_trip_deck_puts_every_level_corner_on_or_clear_of_a_clock_corner(monkeypatch, name):
    print(f"writing the {name} trip deck")
    written = trip_deck_lines(monkeypatch, name, model_blocks.TRIP_RUNS[name])

    corners = model_blocks.clock_corners(written, 1e-6)
    levels = [line for line in written if "PWL(" in line]
    assert len(levels) == 1 + 4 + 6 * 6
    for line in levels:
        values = [float(value) for value in line.split("PWL(", 1)[1].rstrip(")").split()]
        for time in values[2::2]:
            distance = np.min(np.abs(corners - time))
            assert distance < 1e-21 or distance > 1e-12, f"{line.split()[0]} corner at {time:.15e} s"


def test_trip_deck_keeps_the_default_solver(monkeypatch):
    written = trip_deck_lines(monkeypatch, "zero", model_blocks.TRIP_RUNS["zero"])
    assert [line for line in written if line.startswith(".option")] == [".option reltol=1e-3"]
