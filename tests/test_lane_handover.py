import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import lane  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

HANDOVER = {"data_code": 2, "edge_code": 18, "trim_even_plus": 2, "trim_even_minus": -2, "trim_odd_plus": 1,
            "trim_odd_minus": -3, "trim_even_edge": 0, "trim_odd_edge": -1, "epcode": 34, "emcode": 2,
            "opcode": 33, "omcode": 3, "eecode": 32, "oecode": 1}


def test_interpolator_pins_take_gray_code_and_trims_the_logic_bits():
    codes, values = lane.handover_codes(HANDOVER)
    # binary 2 is Gray 3 and binary 18 is Gray 27
    assert codes["dcode"] == [0, 0, 0, 0, 1, 1]
    assert codes["ecode"] == [0, 1, 1, 0, 1, 1]
    assert codes["epcode"] == [1, 0, 0, 0, 1, 0]
    assert codes["omcode"] == [0, 0, 0, 0, 1, 1]
    # a zero trim keeps the sign bit that the logic drove
    assert codes["eecode"] == [1, 0, 0, 0, 0, 0]
    assert values["odd_minus"] == -3


def test_trim_bits_that_disagree_with_the_trim_fail():
    swapped = dict(HANDOVER, epcode=2)
    with pytest.raises(MeasurementError, match="epcode"):
        lane.handover_codes(swapped)
    with pytest.raises(MeasurementError, match="6-bit"):
        lane.handover_codes(dict(HANDOVER, oecode=64))


def test_missing_handover_figure_fails():
    partial = dict(HANDOVER)
    del partial["trim_odd_edge"]
    with pytest.raises(KeyError):
        lane.handover_codes(partial)
