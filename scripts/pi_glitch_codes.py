"""Gray code steps for the pi_glitch bench."""

import argparse
import os
import sys

CODES = 64
BITS = 6
STEP_PS = 1012.5
START_PS = 4000.0
EDGE_PS = 83.3
END_PS = 2000.0
SWEEP_CHANGES = 80
BOUNDARIES = [(15, 16), (31, 32), (47, 48), (63, 0)]
BEGIN = "* begin code sources, written by scripts/pi_glitch_codes.py"
END = "* end code sources"
DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "pi_glitch.sp")


def log(message):
    sys.stdout.write(f"pi_glitch_codes: {message}\n")
    sys.stdout.flush()


def gray(code):
    return code ^ (code >> 1)


def sequence():
    """Binary codes, one a step, from the first boundary's lower code to the last boundary's upper code.

    At each boundary the code alternates between its two codes for SWEEP_CHANGES steps, and between
    boundaries it counts up one code a step.
    """
    codes = [BOUNDARIES[0][0] - 2, BOUNDARIES[0][0] - 1, BOUNDARIES[0][0]]
    for index, (lower, upper) in enumerate(BOUNDARIES):
        # move up to the boundary's lower code
        while codes[-1] != lower:
            codes.append((codes[-1] + 1) % CODES)

        # alternate across the boundary, ending on the lower code
        for change in range(SWEEP_CHANGES):
            codes.append(upper if change % 2 == 0 else lower)

    # leave the wrap on its upper code
    codes.append(BOUNDARIES[-1][1])
    return codes


def check(codes):
    """Fail unless every step moves one code and changes one Gray bit."""
    for before, after in zip(codes, codes[1:]):
        if (after - before) % CODES not in (1, CODES - 1):
            raise ValueError(f"step {before} to {after} is not one code")
        if bin(gray(before) ^ gray(after)).count("1") != 1:
            raise ValueError(f"step {before} to {after} changes more than one Gray bit")


def bit_points(codes, bit, encode, vdd="{vdd}"):
    """PWL points of one port bit, each change a linear edge centred on its step time."""
    level = (encode(codes[0]) >> bit) & 1
    points = [(0.0, level)]
    for step, code in enumerate(codes[1:], 1):
        new = (encode(code) >> bit) & 1
        if new != level:
            centre = START_PS + (step - 1) * STEP_PS
            points += [(centre - EDGE_PS / 2, level), (centre + EDGE_PS / 2, new)]
            level = new
    text = [f"{time / 1000:.5f}n {vdd if value else 0}" for time, value in points]
    return text


def source_lines(codes, encode=gray):
    lines = []
    for bit in range(BITS - 1, -1, -1):
        points = bit_points(codes, bit, encode)
        lines.append(f"Vcode{bit} code{bit}_source 0 PWL(")
        for first in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[first:first + 6]))
        lines.append("+ )")
    return lines


def stop_ps(codes):
    return START_PS + (len(codes) - 2) * STEP_PS + END_PS


def block(codes, encode=gray):
    """The deck's generated lines, markers included."""
    return [BEGIN, f".tran 10p {stop_ps(codes) / 1000:.4f}n 0 25p"] + source_lines(codes, encode) + [END]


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
    codes = sequence()
    check(codes)
    log(f"{len(codes) - 1} one-code steps, {STEP_PS} ps apart, stop at {stop_ps(codes) / 1000:.3f} ns")

    # rewrite the deck between its markers
    with open(arguments.deck) as handle:
        text = handle.read()
    with open(arguments.deck, "w") as handle:
        handle.write(replace_block(text, block(codes)))
    log(f"code sources written to {arguments.deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
