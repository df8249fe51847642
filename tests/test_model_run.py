import os

import pytest

from scripts import model_params, model_run, sv_build
from scripts.measure import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# bench output

def test_parse_reads_the_figures():
    figures = model_run.parse(case("model_bench_train.txt"), ["train_us"])
    assert figures["train_us"] == pytest.approx(43.54)
    assert figures["trained_us"] == pytest.approx(43.54)
    assert figures["model_failures"] == 0


def test_parse_fails_on_a_failed_bench():
    with pytest.raises(MeasurementError, match="1 failures"):
        model_run.parse(case("model_bench_failed.txt"), ["wake_us"])


def test_parse_tells_a_logic_that_did_not_train():
    text = case("model_bench_untrained.txt")
    with pytest.raises(model_run.NotTrained, match="calibration fault 9.66 us") as caught:
        model_run.parse(text, ["train_us"])
    assert caught.value.limit_us == pytest.approx(200.0)
    # without the limit it is a plain failure
    text = text.replace("train_limit_us = 200\n", "")
    with pytest.raises(MeasurementError, match="no train_limit_us") as caught:
        model_run.parse(text, ["train_us"])
    assert not isinstance(caught.value, model_run.NotTrained)


def test_failed_bench_that_trained_is_not_taken_as_untrained():
    with pytest.raises(MeasurementError) as caught:
        model_run.parse(case("model_bench_failed.txt"), ["wake_us"])
    assert not isinstance(caught.value, model_run.NotTrained)


def test_parse_fails_on_a_garbled_figure():
    with pytest.raises(MeasurementError, match="train_us"):
        model_run.parse(case("model_bench_garbled.txt"), ["train_us"])


def test_parse_fails_without_the_failure_count():
    with pytest.raises(MeasurementError, match="model_failures"):
        model_run.parse("train_us = 40.0\n", ["train_us"])


def test_parse_fails_on_a_missing_or_repeated_figure():
    with pytest.raises(MeasurementError, match="wake_us"):
        model_run.parse(case("model_bench_train.txt"), ["wake_us"])
    with pytest.raises(MeasurementError, match="twice"):
        model_run.parse("train_us = 1\ntrain_us = 2\nmodel_failures = 0\n", ["train_us"])


@pytest.mark.parametrize("order", [(1000.0, -1000.0), (-1000.0, 1000.0)])
def test_worst_takes_the_larger_in_either_order(order):
    values = {1000.0: 43.5, -1000.0: 51.2}
    results = {ppm: {"train_us": values[ppm]} for ppm in order}
    assert model_run.worst(results, "train_us") == (51.2, -1000.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        model_run.worst({}, "train_us")


# eye

def test_eye_of_known_samples():
    figures = model_run.eye_figures(os.path.join(CASES, "model_eye_known.txt"))
    assert figures["eye_mv"] == pytest.approx(160.0)
    assert figures["eye_samples"] == 12


def test_eye_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_run.eye_figures(tmp_path / "none.txt")


def test_eye_of_one_level_fails(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("1000 60 1 -20\n1500 100 1 20\n2000 80 1 20\n")
    with pytest.raises(MeasurementError):
        model_run.eye_figures(path)


# build commands

def test_verilator_command_is_single_job_without_native_tuning():
    command, binary = sv_build.build_command("top", ["a.sv"], "/tmp/build")
    assert command[:2] == ["verilator", "--binary"]
    assert command[command.index("-j") + 1] == "1"
    assert "--timing" in command
    assert not any("march" in item for item in command)
    assert binary == "/tmp/build/top"


def test_icarus_command_and_run_line():
    command, binary = sv_build.build_command("top", ["a.sv"], "/tmp/build", simulator="icarus")
    assert command[:2] == ["iverilog", "-g2012"]
    assert sv_build.run_command(binary, ["params=x"]) == ["vvp", "-n", "/tmp/build/top.vvp", "+params=x"]


def test_unknown_simulator_and_missing_source_fail(tmp_path):
    with pytest.raises(sv_build.BuildError):
        sv_build.build_command("top", ["a.sv"], "/tmp/build", simulator="nokit")
    with pytest.raises(sv_build.BuildError, match="missing source"):
        sv_build.build("top", [str(tmp_path / "none.sv")], str(tmp_path / "build"))


# training on a reversed DAC

def test_training_stops_at_the_calibration_fault_of_a_reversed_dac(tmp_path):
    print("training on the typical set with its DAC table negated (Icarus)")
    params = model_params.typical()
    path = tmp_path / "reversed.txt"
    model_params.write(path, {**params, "dac_mv": -params["dac_mv"]}, "typical set with its DAC table negated")
    binary = model_run.build(str(tmp_path), simulator="icarus")
    with pytest.raises(model_run.NotTrained, match="calibration fault .* slicer faults 0x3f beyond the DAC's reach") \
            as caught:
        model_run.run_scenario(binary, str(path), "train", str(tmp_path), ["train_us"], ppm=1000.0)
    assert caught.value.limit_us == pytest.approx(200.0)


# sides of the h1 search that ended on errors

def test_sides_on_errors_known_answer():
    both = {"h1_upper_errors": 1, "h1_lower_errors": 1}
    assert model_run.sides_on_errors({1000.0: both, -1000.0: both}) == 2


def test_sides_on_errors_takes_the_fewer_in_either_order():
    both = {"h1_upper_errors": 1, "h1_lower_errors": 1}
    upper_reach = {"h1_upper_errors": 0, "h1_lower_errors": 1}
    assert model_run.sides_on_errors({1000.0: both, -1000.0: upper_reach}) == 1
    assert model_run.sides_on_errors({1000.0: upper_reach, -1000.0: both}) == 1
    neither = {"h1_upper_errors": 0, "h1_lower_errors": 0}
    assert model_run.sides_on_errors({1000.0: neither, -1000.0: upper_reach}) == 0


def test_sides_on_errors_garbled_or_missing_fails():
    with pytest.raises(MeasurementError):
        model_run.sides_on_errors({1000.0: {"h1_upper_errors": 2, "h1_lower_errors": 1}})
    with pytest.raises(MeasurementError):
        model_run.sides_on_errors({})
    with pytest.raises(KeyError):
        model_run.sides_on_errors({1000.0: {"h1_upper_errors": 1}})
