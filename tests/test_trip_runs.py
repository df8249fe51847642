import os
import re
import sys

import numpy as np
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

    def fake_deck(corner, name, searches, plan, common_mode, clocks, signed=True):
        runs.append(name)
        decisions = {}
        centres = {}
        for group, entries in plan.items():
            for index, (slicer, code, centre, half_span) in enumerate(entries):
                # the sign step decides at zero input
                above = int(0.0 > trips[(slicer, code)])
                if signed:
                    centre = model_blocks.signed_centre(centre, half_span, above)
                centres[(index, group)] = centre
                decisions[(index, group)] = ideal_decisions(trips[(slicer, code)], centre, half_span)
        return str(tmp_path), decisions, centres

    monkeypatch.setattr(model_blocks, "trip_deck", fake_deck)
    return runs, trips


def set_trips(trips, scale):
    for search in SEARCHES:
        for slicer, code in search.items():
            trips[(slicer, code)] = scale * 0.0078 * code + 0.0004


def test_trips_in_range_take_one_run(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    found = model_blocks.trip_run(None, "weights", SEARCHES, 1.5, None)
    assert runs == ["weights"]
    for key, trip in trips.items():
        assert found[key] == pytest.approx(trip, abs=0.0003)


def test_reversed_trips_are_found_by_the_sign_step_in_one_run(decks):
    print("measuring a DAC with its sign swapped")
    runs, trips = decks
    set_trips(trips, -1.0)
    found = model_blocks.trip_run(None, "weights", SEARCHES, 1.5, None)
    assert runs == ["weights"]
    assert found[("even_minus", 8)] == pytest.approx(-0.0624 + 0.0004, abs=0.0003)
    assert found[("odd_edge", -16)] == pytest.approx(0.1248 + 0.0004, abs=0.0003)
    for key, trip in trips.items():
        assert found[key] == pytest.approx(trip, abs=0.0003)


def test_one_reversed_slicer_is_found_beside_the_others(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    trips[("even_edge", 4)] = -0.031
    found = model_blocks.trip_run(None, "weights", SEARCHES, 1.5, None)
    assert runs == ["weights"]
    assert found[("even_edge", 4)] == pytest.approx(-0.031, abs=0.0003)
    assert found[("even_plus", 2)] == pytest.approx(0.0160, abs=0.0003)


def test_trip_beyond_its_expected_shift_fails_without_a_rerun(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    trips[("odd_plus", -2)] = -0.040
    with pytest.raises(MeasurementError, match="odd_plus at code -2: the trip lies below"):
        model_blocks.trip_run(None, "weights", SEARCHES, 1.5, None)
    assert runs == ["weights"]


def test_trip_in_neither_range_fails(decks):
    runs, trips = decks
    set_trips(trips, 1.0)
    # a dead bit leaves the threshold at code 0, between the two ranges
    trips[("even_minus", 8)] = 0.0
    with pytest.raises(MeasurementError, match="weights_mirrored, even_minus at code \\+8: the trip lies above"):
        model_blocks.trip_run(None, "weights", SEARCHES, 1.5, None)
    assert runs == ["weights", "weights_mirrored"]


def test_lane_clock_lines_drive_both_interpolators_at_their_codes():
    lines = model_blocks.lane_clock_lines(1.8)
    values = {line.split()[0][1:]: float(line.split()[3]) for line in lines if line.startswith("Vdcode")
              or line.startswith("Vecode")}
    data = [int(values[f"dcode{bit}"] > 0.9) for bit in range(5, -1, -1)]
    edge = [int(values[f"ecode{bit}"] > 0.9) for bit in range(5, -1, -1)]
    assert data == model_blocks.lane_codes.pin_bits(model_blocks.TRIP_DATA_CODE)
    assert edge == model_blocks.lane_codes.pin_bits(model_blocks.TRIP_DATA_CODE + 16)
    # the edge interpolator runs a quarter period, 16 codes, after the data interpolator
    assert model_blocks.TRIP_EDGE_CODE - model_blocks.TRIP_DATA_CODE == 16
    assert any(line.startswith("Xdata_pi ck0 ck90 ck180 ck270 dcode5") and line.endswith("theta thetab vdd 0 interpolator")
               for line in lines)
    assert any(line.startswith("Xedge_pi ck0 ck90 ck180 ck270 ecode5") and line.endswith("etheta ethetab vdd 0 interpolator")
               for line in lines)



def test_signed_centre_takes_the_side_where_the_slicer_trips():
    # code 8: 56 mV +- 34 mV; zero input above the trip puts the trip below zero
    assert model_blocks.signed_centre(0.056, 0.034, 1) == pytest.approx(-0.056)
    assert model_blocks.signed_centre(0.056, 0.034, 0) == pytest.approx(0.056)
    assert model_blocks.signed_centre(-0.056, 0.034, 0) == pytest.approx(0.056)
    assert model_blocks.signed_centre(-0.056, 0.034, 1) == pytest.approx(-0.056)
    # code 0 stays centred on zero
    assert model_blocks.signed_centre(0.0, 0.010, 1) == 0.0
    with pytest.raises(MeasurementError):
        model_blocks.signed_centre(0.056, 0.034, 2)
    with pytest.raises(MeasurementError):
        model_blocks.signed_centre(0.056, 0.0, 1)


def test_decision_lines_read_their_voltage_against_half_the_supply():
    assert model_blocks.decision_line("trip_search 2 3 odd_edge 1.80295 end\n", 1.8) == (2, 3, "odd_edge", 1)
    assert model_blocks.decision_line("trip_search 0 8 even 4.18208E-05 end", 1.8) == (0, 8, "even", 0)
    assert model_blocks.decision_line("trip_search 1 0 odd -1.45954E-05 end", 1.8) == (1, 0, "odd", 0)


def test_decision_lines_cut_by_other_output_fail():
    for line in ("trip_search 2 3 odd_edge 1.7827: condition met: stop  when time > 1.238e-07",
                 "trip_search 2 3 odd_edge 4.18208", "trip_search 2 3 odd_edge end", ""):
        with pytest.raises(MeasurementError, match="garbled"):
            model_blocks.decision_line(line, 1.8)


def test_trip_plan_measures_the_h1_range_on_data_slicers_and_every_wanted_code():
    measured = {}
    for searches in model_blocks.TRIP_RUNS.values():
        model_blocks.trip_plan("plan", searches)
        for search in searches:
            for slicer, code in search.items():
                measured.setdefault(code, set()).add(slicer)
    wanted = [sign * code for sign in (1, -1) for code in (1, 2, 4, 8, 16, 15, 24, 31)]
    assert all(code in measured for code in wanted + [0])
    for code in (15, 16, 24, 31):
        for signed in (code, -code):
            assert measured[signed] <= {"even_plus", "even_minus", "odd_plus", "odd_minus"}
    # 15 and 16, whose step is the table's largest, on the same slicers
    assert measured[15] == measured[16] and measured[-15] == measured[-16]


# recorded clocks

def square_clock(time, rise, vdd=1.8, edge=40e-12):
    """A clock of period 1 ns that rises through vdd / 2 at rise + k ns, with linear edges."""
    phase = (time - rise + 0.5e-9) % 1e-9
    up = np.clip((phase - 0.5e-9) / edge + 0.5, 0.0, 1.0)
    down = np.clip((phase - 1.0e-9) / edge + 0.5, 0.0, 1.0) + np.clip(-phase / edge + 0.5, 0.0, 1.0)
    return vdd * np.clip(up - down, 0.0, 1.0)


def first_inverters(time, shift=0.0):
    """First output inverters that lead theta by 40 ps, inverted, as the interpolators' stage 1 does."""
    return {"theta": 1.8 - square_clock(time, 0.26e-9), "thetab": 1.8 - square_clock(time, 0.76e-9),
            "etheta": 1.8 - square_clock(time, 0.51e-9 + shift), "ethetab": 1.8 - square_clock(time, 1.01e-9 + shift)}


def test_clock_period_starts_half_a_period_before_theta_rises():
    time = np.arange(0, 6e-9, 1e-12)
    clocks = model_blocks.clock_period(time, square_clock(time, 0.3e-9), first_inverters(time), 1.8)
    grid = np.arange(500) * model_blocks.CLOCK_GRID
    assert clocks["rise"] == pytest.approx(0.5e-9)
    # the first inverter of theta falls 40 ps before theta rises, half a period into the record
    falls = model_blocks.measure.crossings(grid, clocks["waves"]["theta"], 0.9, rising=False)
    assert falls[0] == pytest.approx(0.46e-9, abs=1e-13)
    falls = model_blocks.measure.crossings(grid, clocks["waves"]["etheta"], 0.9, rising=False)
    assert falls[0] == pytest.approx(0.71e-9, abs=1e-13)


def test_clock_period_keeps_a_late_edge_clock_late():
    time = np.arange(0, 6e-9, 1e-12)
    clocks = model_blocks.clock_period(time, square_clock(time, 0.3e-9), first_inverters(time, 30e-12), 1.8)
    grid = np.arange(500) * model_blocks.CLOCK_GRID
    falls = model_blocks.measure.crossings(grid, clocks["waves"]["etheta"], 0.9, rising=False)
    assert falls[0] == pytest.approx(0.74e-9, abs=1e-13)


def test_clock_period_fails_without_a_whole_period_or_a_swing():
    time = np.arange(0, 1.2e-9, 1e-12)
    with pytest.raises(MeasurementError, match="no whole period"):
        model_blocks.clock_period(time, square_clock(time, 0.3e-9), first_inverters(time), 1.8)
    time = np.arange(0, 6e-9, 1e-12)
    waves = first_inverters(time)
    waves["ethetab"] = 0.5 * waves["ethetab"]
    with pytest.raises(MeasurementError, match="ethetab's first output inverter swings only"):
        model_blocks.clock_period(time, square_clock(time, 0.3e-9), waves, 1.8)
    with pytest.raises(MeasurementError, match="theta's period"):
        model_blocks.clock_period(time, square_clock(time * 0.99, 0.3e-9), first_inverters(time), 1.8)


def replayed(line, time):
    """Value of a replay line's B source at a time, evaluated as ngspice's pwl() with the phase it names."""
    match = re.match(r"Bfirst_(\w+) first_(\w+) 0 V=pwl\(\(time - ([-\d.e+]+)\) - ([\d.e+-]+) \* floor\(\(time - "
                     r"([-\d.e+]+)\) / ([\d.e+-]+)\), (.*)\)$", line)
    assert match and match.group(3) == match.group(5)
    offset, period = float(match.group(3)), float(match.group(4))
    values = [float(text.rstrip("p")) for text in match.group(7).split(", ")]
    times, levels = np.array(values[0::2]) * 1e-12, np.array(values[1::2])
    return np.interp((time - offset) % period, times, levels)


def test_replay_puts_theta_where_ck0_rises_through_the_real_output_stages():
    time = np.arange(0, 6e-9, 1e-12)
    clocks = model_blocks.clock_period(time, square_clock(time, 0.3e-9), first_inverters(time), 1.8)
    lines = model_blocks.replay_lines(clocks)
    sources = {line.split()[1]: line for line in lines if line.startswith("Bfirst_")}
    assert sorted(sources) == sorted(f"first_{name}" for name in model_blocks.CLOCK_NODES)
    for name in model_blocks.CLOCK_NODES:
        assert f"Xdrive_{name} first_{name} {name} vdd 0 interpolator_output" in lines
    rise = model_blocks.CLOCK_START + model_blocks.CLOCK_EDGE / 2
    probe = rise + 3e-9 - 40e-12 + np.array([-5e-12, 5e-12])
    # theta's first inverter falls 40 ps before the instant where ck0 rose
    first = replayed(sources["first_theta"], probe)
    assert first[0] > 0.9 > first[1]
    # thetab's first inverter rises there instead, so a swapped phase shows
    first = replayed(sources["first_thetab"], probe)
    assert first[0] < 0.9 < first[1]
