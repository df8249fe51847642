import importlib.util
import os

import pytest

from scripts import model_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load("logic_bench")
reset_test = load("reset_test")

CLEAN = """logic bench: case cold_plus
check tracking_bits            pass  0 errors in 4013 bits, at least 4000 wanted
failures = 2
bits_checked = 4013
calibration_fault_flagged = 0
"""


# case output

def test_case_figures_known_answer():
    print("parsing a case with two failed checks")
    assert logic_bench.parse_case(CLEAN, 0) == (2, 4013, 0)


def test_case_assertions_add_failures():
    output = CLEAN + "[1200] %Error: cdr_filter.sv:307: Assertion failed in logic_bench.dut.filter\n" * 3
    assert logic_bench.parse_case(output, 1) == (5, 4013, 0)


def test_case_word_errors_are_no_assertion():
    output = CLEAN.replace("0 errors", "ERRORS none")
    assert logic_bench.parse_case(output, 0)[0] == 2


def test_case_missing_figure_fails():
    with pytest.raises(logic_bench.CaseError):
        logic_bench.parse_case(CLEAN.replace("bits_checked = 4013\n", ""), 0)


def test_case_crash_fails():
    with pytest.raises(logic_bench.CaseError):
        logic_bench.parse_case(CLEAN, 134)


def test_case_garbled_flag_fails():
    with pytest.raises(logic_bench.CaseError):
        logic_bench.parse_case(CLEAN.replace("flagged = 0", "flagged = 2"), 0)


def test_case_repeated_figure_fails():
    with pytest.raises(logic_bench.CaseError):
        logic_bench.parse_case(CLEAN + "failures = 0\n", 0)


# parameter sets

def test_records_keep_order_and_values(tmp_path):
    path = tmp_path / "set.txt"
    path.write_text("# title\nlaunch_ps 3100\ntrip_mv 6\n4 -6 2.5\n-3.5 5.5 -4.5\n")
    assert logic_bench.read_records(str(path)) == [("launch_ps", [3100.0]),
                                                   ("trip_mv", [6.0, 4.0, -6.0, 2.5, -3.5, 5.5, -4.5])]


def test_records_garbled_fails(tmp_path):
    path = tmp_path / "set.txt"
    path.write_text("3100 launch_ps\n")
    with pytest.raises(ValueError):
        logic_bench.read_records(str(path))


def test_committed_sets_match_their_generator():
    print("checking the boundary and unreachable sets against the typical set")
    typical = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "model_typical.txt")))
    boundary = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_boundary.txt")))
    unreachable = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_unreachable.txt")))
    dac = typical["dac_mv"][1:]
    assert boundary["trip_mv"][1 + 4] == pytest.approx(-dac[33] + 0.5, abs=1e-3)
    assert boundary["noise_mv"][1:] == [1.0] * 6
    assert unreachable["trip_mv"][1 + 1] > max(dac)
    assert boundary["pulse_mv"] == pytest.approx(typical["pulse_mv"], rel=1e-5, abs=1e-5)


def test_wake_noise_set_has_the_lane_ff_cursors_and_its_noise():
    print("checking the wake_noise set's cursors, noise and offsets")
    path = os.path.join(ROOT, "tests", "cases", "logic_wake_noise.txt")
    params = model_params.read(path)
    main, h1, _ = model_params.cursors(params)
    assert main == pytest.approx(148.3, abs=0.1)
    assert h1 == pytest.approx(20.4, abs=0.5)
    assert list(params["noise_mv"]) == [6.0] * 6
    assert list(params["trip_mv"]) == logic_bench.OFFSETS_MV
    assert ("wake_noise", "logic_wake_noise.txt") in logic_bench.CASES


# reset test output

def test_unknowns_known_answer():
    assert reset_test.parse_unknowns("reset test: 402 samples\nunknown_outputs = 3\n") == 3


def test_unknowns_missing_fails():
    with pytest.raises(reset_test.ResetError):
        reset_test.parse_unknowns("reset test: 402 samples\n")


def test_unknowns_twice_fails():
    with pytest.raises(reset_test.ResetError):
        reset_test.parse_unknowns("unknown_outputs = 0\nunknown_outputs = 4\n")


def test_trip_and_reach_sets_match_their_generator():
    print("checking the trips, h1_reach and h1_unbounded sets against the typical set")
    typical = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "model_typical.txt")))
    trips = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_trips.txt")))
    reach = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_h1_reach.txt")))
    unbounded = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_h1_unbounded.txt")))
    dac = typical["dac_mv"][1:]
    assert trips["trip_mv"] == typical["trip_mv"]
    assert trips["noise_mv"][1:] == [1.0] * 6
    # each +h1 trip sits between trims 29 and 30, so the h1 search meets the DAC's end two codes out
    assert dac[-3] < -reach["trip_mv"][1] < dac[-2]
    assert reach["trip_mv"][3] == logic_bench.OFFSETS_MV[2]
    assert unbounded["trip_mv"][1] == reach["trip_mv"][1]
    assert -dac[-2] < -unbounded["trip_mv"][3] < -dac[-3]
    assert ("calibration_trips", "logic_trips.txt") in logic_bench.CASES
    assert ("h1_unbounded", "logic_h1_unbounded.txt") in logic_bench.CASES


def test_dac_end_sets_match_their_generator():
    print("checking the h1_dac_end sets' DAC and trips against the typical set")
    typical = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "model_typical.txt")))
    end = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_h1_dac_end.txt")))
    trims = dict(logic_bench.read_records(os.path.join(ROOT, "tests", "cases", "logic_h1_dac_end_trims.txt")))
    dac = typical["dac_mv"][1:]
    short = end["dac_mv"][1:]
    assert len(short) == 63 and trims["dac_mv"] == end["dac_mv"]
    # the typical table scaled to end at SHORT_DAC_MV, with the same sign at each end
    assert short[-1] == pytest.approx(logic_bench.SHORT_DAC_MV, abs=1e-3)
    assert short[0] == pytest.approx(-logic_bench.SHORT_DAC_MV, abs=1e-3)
    assert short[40] == pytest.approx(dac[40] * logic_bench.SHORT_DAC_MV / dac[-1], rel=1e-5)
    assert end["trip_mv"][1:] == [0.0] * 6
    # +h1 trips at -dac(-1), -h1 trips at -dac(+1), edge trips at zero
    step = short[32]
    assert step > 0
    assert trims["trip_mv"][1:] == pytest.approx([step, -step, step, -step, 0.0, 0.0], abs=1e-4)
    assert ("h1_dac_end", "logic_h1_dac_end.txt") in logic_bench.CASES
    assert ("h1_dac_end_trims", "logic_h1_dac_end_trims.txt") in logic_bench.CASES
