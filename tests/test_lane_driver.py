import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_blocks  # noqa: E402


def points(text):
    """(time, volts) pairs of a PWL source or a B source's pwl(time, ...)."""
    values = [float(number[:-1]) * 1e-9 if number.endswith("n") else float(number)
              for number in re.findall(r"-?[\d.]+(?:e-?\d+)?n?", text.split("(", 1)[1])]
    return list(zip(values[0::2], values[1::2]))


def test_driver_without_breakpoints_takes_the_same_points():
    print("driver of 0110 as PWL sources and as B sources")
    bits = [0, 1, 1, 0]
    with_breakpoints = model_blocks.driver_lines(bits, 3.1e-9)
    without = model_blocks.driver_lines(bits, 3.1e-9, breakpoints=False)
    assert without[0].startswith("Bdrivep sourcep 0 V=pwl(time, ")
    assert without[1].startswith("Bdriven sourcen 0 V=pwl(time, ")
    assert without[2:] == with_breakpoints[-3:]
    pwl_text = "\n".join(with_breakpoints[:-3]).replace("\n+", " ")
    positive, negative = pwl_text.split("Vdriven")
    assert points(without[0]) == points(positive)
    assert points(without[1]) == points("Vdriven" + negative)


def test_driver_points_of_a_one_bit():
    positive = points(model_blocks.driver_lines([1], 3e-9, idle_after=True, breakpoints=False)[0])
    assert positive[0] == (0.0, 0.9)
    crossing_low, crossing_high = positive[1], positive[2]
    assert abs(0.5 * (crossing_low[0] + crossing_high[0]) - 3e-9) < 1e-15
    assert crossing_low[1] == 0.9 and crossing_high[1] == 1.3
    assert positive[-1][1] == 0.9
