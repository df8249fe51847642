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

# hold after a step in the dense window
# A late step is loaded at the next instant, and the output edge right after that load still belongs to the
# older code. The next step must come at least 156 ps after that load to keep such steps, and the slot they
# leave empty, out of the 100 ps window, because the instants of 47 and 48 (63 and 0) lie 36 ps apart.
# 1170 ps leaves 14 ps for edges that a load disturbs.
LONG_HOLD_PS = 1170.0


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


def skew_ps(time, code):
    """Time after the nearest predicted sampling instant of code, in ps, within half a period either side."""
    return (time - sample_ps(code) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def hold_ps(time, code):
    """Shortest hold after a step at time away from code, the code in force until then."""
    low, high = WINDOW_PS
    return LONG_HOLD_PS if low - 1e-6 <= skew_ps(time, code) <= high + 1e-6 else HOLD_PS


def sweep(time, hold, lower, upper):
    """Steps that alternate across one boundary, each direction once at every target skew, and the hold
    that the last of them needs.

    The sweep begins at least hold after time. Each step takes, from the targets its direction has left,
    the one after which the next step can come soonest, and the sooner of two such. The first step of each
    direction takes a target outside the dense window. The sweep starts and ends on the lower code.
    """
    left = {lower: list(targets()), upper: list(targets())}
    low, high = WINDOW_PS
    code, steps = lower, []
    while left[lower] or left[upper]:
        after = upper if code == lower else lower
        best = None
        for index, skew in enumerate(left[code]):
            # keep the first step of each direction out of the dense window
            # At ss an output edge of 31 set after 30 lies 12 ps early against those set after 32, more than
            # two periods after the load, so a first step near the instant was measured 12 ps off its slot.
            if len(steps) < 2 and low <= skew <= high:
                continue
            first = next_time(time + hold, code, skew)
            wait = hold_ps(first, code)
            second = min((next_time(first + wait, after, other) for other in left[after]), default=first)
            if best is None or (second, first) < best[:2]:
                best = (second, first, index)
        hold = hold_ps(best[1], code)
        time = best[1]
        left[code].pop(best[2])
        code = after
        steps.append((time, code))
    return steps, hold


def schedule():
    """Code steps as (time in ps, binary code after the step), starting with the code at time 0.

    The code counts up two steps to the first boundary, sweeps it, counts up one code a step to the next
    boundary, and so on, and leaves the wrap on its upper code.
    """
    code = BOUNDARIES[0][0] - 2
    steps = [(0.0, code)]
    time, hold = START_PS - HOLD_PS, HOLD_PS
    for lower, upper in BOUNDARIES:
        # count up to the boundary's lower code
        while code != lower:
            time += hold
            hold = hold_ps(time, code)
            code = (code + 1) % CODES
            steps.append((time, code))

        # alternate across the boundary
        swept, hold = sweep(time, hold, lower, upper)
        steps += swept
        time = swept[-1][0]

    # leave the wrap on its upper code
    steps.append((time + hold, BOUNDARIES[-1][1]))
    return steps


def check(steps):
    """Fail unless every step moves one code, changes one Gray bit and holds the code it leaves long enough.

    A code entered by a step in the dense window is held LONG_HOLD_PS, every other code HOLD_PS.
    """
    for (start, before), (end, after), previous in zip(steps, steps[1:], [None] + steps[:-1]):
        if (after - before) % CODES not in (1, CODES - 1):
            raise ValueError(f"step {before} to {after} is not one code")
        if bin(gray(before) ^ gray(after)).count("1") != 1:
            raise ValueError(f"step {before} to {after} changes more than one Gray bit")
        if previous is None:
            continue
        shortest = hold_ps(start, previous[1])
        if end - start < shortest - 1e-6:
            raise ValueError(f"code {before} is held {end - start:.1f} ps, less than {shortest:.0f} ps")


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
