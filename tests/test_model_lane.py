import os

import pytest

from scripts import model_params, sv_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in
           ("model_parameters.sv", "far_end.sv", "interpolator_model.sv", "select_mux_model.sv", "divider_model.sv",
            "deserializer_model.sv", "rx_lane_model.sv")]
SOURCES += [os.path.join(ROOT, "tb", name) for name in ("model_checker.sv", "model_check.sv")]
BITS = 1000
# data code whose sampling instant lies 10.75 ps after the pulse peak of the typical set
CENTRE_CODE = 63


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_check")
    return sv_build.build("model_check", SOURCES, str(folder), simulator="icarus")


def figures(binary, params=model_params.TYPICAL, **codes):
    """Figures of one open-loop run of the lane model at fixed codes."""
    arguments = [f"params={params}", f"bits={BITS}"] + [f"{name}={value}" for name, value in codes.items()]
    text = sv_build.run(binary, arguments, timeout=120)
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    for name in ("errors", "bits", "edge_errors", "eye_mv"):
        assert name in values, f"model_check printed no {name}"
    assert values["bits"] >= BITS
    return values


# known answers at the typical set

def test_dfe_at_h1_is_clean_with_the_expected_eye(binary):
    result = figures(binary, dcode=CENTRE_CODE, plus=8, minus=-8, edge=0)
    assert result["errors"] == 0
    assert result["edge_errors"] == 0
    # main 140, h1 47, other ISI 52 mV: the corrected eye lies between 2 x (140 - 52) and 2 x 140 less the residual h1
    assert 176.0 <= result["eye_mv"] <= 240.0


def test_dfe_beats_no_dfe_and_swapped_polarity_fails(binary):
    right = figures(binary, dcode=CENTRE_CODE, plus=8, minus=-8, edge=0)
    off = figures(binary, dcode=CENTRE_CODE, plus=0, minus=0, edge=0)
    swapped = figures(binary, dcode=CENTRE_CODE, plus=-12, minus=12, edge=0)
    assert right["eye_mv"] > off["eye_mv"] + 40.0
    assert swapped["eye_mv"] < 0
    assert swapped["errors"] > 0


def test_large_h1_inside_the_eye_stays_clean(binary):
    # thresholds of about +-78 mV, where only the selected slicer decides right
    result = figures(binary, dcode=CENTRE_CODE, plus=13, minus=-13, edge=0)
    assert result["eye_mv"] > 100.0
    assert result["errors"] == 0


def test_sampling_near_the_crossing_shrinks_the_eye(binary):
    centre = figures(binary, dcode=CENTRE_CODE, plus=8, minus=-8, edge=0)
    crossing = figures(binary, dcode=(CENTRE_CODE + 16) % 64, plus=8, minus=-8, edge=0)
    assert crossing["eye_mv"] < 0.25 * centre["eye_mv"]


# inputs

def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(sv_build.BuildError):
        figures(binary, params=str(tmp_path / "none.txt"), dcode=CENTRE_CODE)


def test_garbled_parameter_file_fails(binary):
    with pytest.raises(sv_build.BuildError):
        figures(binary, params=os.path.join(ROOT, "tests", "cases", "model_params_garbled.txt"), dcode=CENTRE_CODE)
