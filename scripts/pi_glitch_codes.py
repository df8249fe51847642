"""Gray code steps for the pi_glitch bench."""

import argparse
import math
import os
import sys

CODES = 64
BITS = 6
PERIOD_PS = 1000.0
CODE_PS = PERIOD_PS / CODES
EDGE_PS = 83.3
START_PS = 4000.0
END_PS = 2000.0
BOUNDARIES = [(15, 16), (31, 32), (47, 48), (63, 0)]
BEGIN = "* begin code sources, written by scripts/pi_glitch_codes.py"
END = "* end code sources"
DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "pi_glitch.sp")

# predicted register sampling instant of code 0 after the rising bench clock, and the dense window around it
# The first bench's instants lay 247 ps (ff) to 486 ps (ss) after the clock at code 0, so the window reaches
# about 130 ps past the instant of every corner.
SAMPLE_PS = 366.0
WINDOW_PS = (-250.0, 250.0)
FINE_STEP_PS = 20.0
COARSE_STEP_PS = 48.0

# shortest time a code is held
# A load moves the next register edge by up to about 23 ps (ff), so a code held 1050 ps always spans a
# sampling instant and the register takes every step.
HOLD_PS = 1050.0


def log(message):
    sys.stdout.write(f"pi_glitch_codes: {message}\n")
    sys.stdout.flush()


def gray(code):
    return code ^ (code >> 1)


def targets():
    """Skews against the predicted sampling instant that each sweep visits, in ps, over one whole period.

    Fine steps cover the window, and equal coarse steps no longer than COARSE_STEP_PS cover the rest.
    """
    low, high = WINDOW_PS
    fine = int(round((high - low) / FINE_STEP_PS))
    skews = [low + step * FINE_STEP_PS for step in range(fine + 1)]
    rest = PERIOD_PS - fine * FINE_STEP_PS
    coarse = math.ceil(rest / COARSE_STEP_PS)
    skews += [skews[fine] + step * rest / coarse for step in range(1, coarse)]
    return skews


def sample_ps(code):
    """Predicted sampling instant, within the bench period, of the register edge that code in force sets."""
    return SAMPLE_PS + code * CODE_PS


def next_time(earliest, code, skew):
    """First time at or after earliest that lies skew after a predicted sampling instant of code."""
    offset = sample_ps(code) + skew
    return offset + math.ceil((earliest - offset) / PERIOD_PS) * PERIOD_PS


def sweep(time, lower, upper):
    """Steps that alternate across one boundary, each direction once at every target skew.

    Each step takes, from the targets its direction has left, the one after which the next step can come
    soonest, and the sooner of two such. The sweep starts and ends on the lower code.
    """
    left = {lower: list(targets()), upper: list(targets())}
    code, steps = lower, []
    while left[lower] or left[upper]:
        after = upper if code == lower else lower
        best = None
        for index, skew in enumerate(left[code]):
            first = next_time(time + HOLD_PS, code, skew)
            second = min((next_time(first + HOLD_PS, after, other) for other in left[after]), default=first)
            if best is None or (second, first) < best[:2]:
                best = (second, first, index)
        time = best[1]
        left[code].pop(best[2])
        code = after
        steps.append((time, code))
    return steps


def schedule():
    """Code steps as (time in ps, binary code after the step), starting with the code at time 0.

    The code counts up two steps to the first boundary, sweeps it, counts up one code a step to the next
    boundary, and so on, and leaves the wrap on its upper code.
    """
    code = BOUNDARIES[0][0] - 2
    steps = [(0.0, code)]
    time = START_PS - HOLD_PS
    for lower, upper in BOUNDARIES:
        # count up to the boundary's lower code
        while code != lower:
            time += HOLD_PS
            code = (code + 1) % CODES
            steps.append((time, code))

        # alternate across the boundary
        swept = sweep(time, lower, upper)
        steps += swept
        time = swept[-1][0]

    # leave the wrap on its upper code
    steps.append((time + HOLD_PS, BOUNDARIES[-1][1]))
    return steps


def check(steps):
    """Fail unless every step moves one code, changes one Gray bit and holds the code it leaves long enough."""
    for (start, before), (end, after) in zip(steps, steps[1:]):
        if (after - before) % CODES not in (1, CODES - 1):
            raise ValueError(f"step {before} to {after} is not one code")
        if bin(gray(before) ^ gray(after)).count("1") != 1:
            raise ValueError(f"step {before} to {after} changes more than one Gray bit")
        if start > 0 and end - start < HOLD_PS - 1e-6:
            raise ValueError(f"code {before} is held {end - start:.1f} ps, less than {HOLD_PS:.0f} ps")


def bit_points(steps, bit, encode, vdd="{vdd}"):
    """PWL points of one port bit, each change a linear edge centred on its step time."""
    level = (encode(steps[0][1]) >> bit) & 1
    points = [(0.0, level)]
    for centre, code in steps[1:]:
        new = (encode(code) >> bit) & 1
        if new != level:
            points += [(centre - EDGE_PS / 2, level), (centre + EDGE_PS / 2, new)]
            level = new
    text = [f"{time / 1000:.5f}n {vdd if value else 0}" for time, value in points]
    return text


def source_lines(steps, encode=gray):
    lines = []
    for bit in range(BITS - 1, -1, -1):
        points = bit_points(steps, bit, encode)
        lines.append(f"Vcode{bit} code{bit}_source 0 PWL(")
        for first in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[first:first + 6]))
        lines.append("+ )")
    return lines


def stop_ps(steps):
    return steps[-1][0] + END_PS


def block(steps, encode=gray):
    """The deck's generated lines, markers included."""
    return [BEGIN, f".tran 10p {stop_ps(steps) / 1000:.4f}n 0 25p"] + source_lines(steps, encode) + [END]


def replace_block(text, lines):
    """Deck text with the lines between the markers replaced."""
    rows = text.splitlines()
    try:
        first, last = rows.index(BEGIN), rows.index(END)
    except ValueError as error:
        raise ValueError("the deck has no code source markers") from error
    if last < first:
        raise ValueError("the code source markers are out of order")
    return "\n".join(rows[:first] + lines + rows[last + 1:]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write the Gray code sources of the pi_glitch bench.")
    parser.add_argument("deck", nargs="?", default=DECK)
    arguments = parser.parse_args(argv[1:])

    # build and check the code steps
    steps = schedule()
    check(steps)
    log(f"{len(steps) - 1} one-code steps, {len(targets())} target skews a direction, "
        f"stop at {stop_ps(steps) / 1000:.3f} ns")

    # rewrite the deck between its markers
    with open(arguments.deck) as handle:
        text = handle.read()
    with open(arguments.deck, "w") as handle:
        handle.write(replace_block(text, block(steps)))
    log(f"code sources written to {arguments.deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
