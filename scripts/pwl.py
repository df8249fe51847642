"""Bench driver waveforms."""

import argparse
import sys
from pathlib import Path

UI = 500e-12
EDGE_20_80 = 40e-12
SWING = 0.8
COMMON_MODE = 0.9
SETTLE = 2e-9


def _check_bits(bits):
    if bits is None:
        raise ValueError("no bit sequence given")
    if isinstance(bits, str):
        text = bits.strip()
        if not text or set(text) - {"0", "1"}:
            raise ValueError(f"bit string must hold only 0 and 1, got {bits!r}")
        return [int(character) for character in text]
    try:
        values = list(bits)
    except TypeError as error:
        raise ValueError(f"bits must be a sequence, got {bits!r}") from error
    if not values:
        raise ValueError("the bit sequence is empty")
    checked = []
    for value in values:
        if isinstance(value, (str, bytes, float)) or value not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, got {value!r}")
        checked.append(int(value))
    return checked


def driver_points(bits, swing=SWING, common_mode=COMMON_MODE, delay=0.0,
                  settle=SETTLE, ui=UI, edge=EDGE_20_80, idle_after=False):
    """Return the PWL points (time, volts) of the positive and negative driver sources.

    Each source is the open-circuit voltage behind 50 ohm, so it moves by
    swing/2 about the common mode and a matched 100 ohm load sees swing peak
    to peak differential. Both sources rest at the common mode from time zero
    until the first bit, whose leading 50% crossing is at delay + settle.
    Bit k crosses at delay + settle + k*ui. The edges are linear ramps of
    edge/0.6 from 0 to 100%, centred on the crossing. With idle_after the
    sources return to the common mode at the end of the last bit.
    """
    values = _check_bits(bits)
    for name, value in (("swing", swing), ("ui", ui), ("edge", edge)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    if not (delay >= 0 and settle >= 0):
        raise ValueError("delay and settle must not be negative")
    ramp = edge / 0.6
    if ramp >= ui:
        raise ValueError(f"a {ramp * 1e12:.1f} ps ramp does not fit in a {ui * 1e12:.1f} ps UI")
    first = delay + settle
    if first < ramp / 2:
        raise ValueError("delay + settle must leave room for half an edge before the first bit")

    # Levels in units of swing/2, with the common mode as level zero
    levels = [1 if value else -1 for value in values]
    if idle_after:
        levels.append(0)

    positive = [(0.0, common_mode)]
    previous = 0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        crossing = first + index * ui
        positive.append((crossing - ramp / 2, common_mode + previous * swing / 2))
        positive.append((crossing + ramp / 2, common_mode + level * swing / 2))
        previous = level
    end = first + len(values) * ui
    if positive[-1][0] < end:
        positive.append((end, common_mode + previous * swing / 2))

    negative = [(time, 2 * common_mode - volts) for time, volts in positive]
    return positive, negative


def source_line(name, positive_node, negative_node, points, ac=None, pairs_per_line=4):
    """Return an ngspice voltage source line with a PWL waveform."""
    if not name.upper().startswith("V"):
        raise ValueError(f"a voltage source name starts with V, got {name!r}")
    if not points:
        raise ValueError("no PWL points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise strictly")
    head = f"{name} {positive_node} {negative_node} dc {points[0][1]:.6g}"
    if ac is not None:
        head += f" ac {ac[0]:.6g} {ac[1]:.6g}"
    text = [head + " PWL("]
    for start in range(0, len(points), pairs_per_line):
        chunk = points[start:start + pairs_per_line]
        text.append("+ " + " ".join(f"{time * 1e9:.10g}n {volts:.6g}" for time, volts in chunk))
    text[-1] += ")"
    return "\n".join(text)


def driver_lines(bits, names=("Vdrivep", "Vdriven"), nodes=("sourcep", "sourcen"),
                 ground="0", ac=False, **options):
    """Return the two driver source lines for a bit sequence."""
    positive, negative = driver_points(bits, **options)
    return "\n".join([
        source_line(names[0], nodes[0], ground, positive, ac=(0.5, 0) if ac else None),
        source_line(names[1], nodes[1], ground, negative, ac=(0.5, 180) if ac else None),
    ])


def write_driver(path, bits, **options):
    """Write the two driver source lines to a file for .include and return its path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* bench driver sources\n" + driver_lines(bits, **options) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench driver sources as ngspice PWL lines.")
    parser.add_argument("output", help="include file to write")
    pattern = parser.add_mutually_exclusive_group(required=True)
    pattern.add_argument("--prbs", type=int, metavar="COUNT", help="COUNT bits of PRBS7")
    pattern.add_argument("--bits", help="explicit bit string such as 0110")
    pattern.add_argument("--pulse", action="store_true", help="one 1 bit from the common mode and back")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F)
    parser.add_argument("--swing", type=float, default=SWING)
    parser.add_argument("--common-mode", type=float, default=COMMON_MODE)
    parser.add_argument("--delay", type=float, default=0.0)
    parser.add_argument("--settle", type=float, default=SETTLE)
    parser.add_argument("--ac", action="store_true", help="add ac 0.5 and 0.5/180 to the sources")
    arguments = parser.parse_args(argv)

    if arguments.prbs is not None:
        from scripts.prbs import prbs7
        bits = list(prbs7(arguments.prbs, arguments.seed))
    elif arguments.pulse:
        bits = [1]
    else:
        bits = arguments.bits
    path = write_driver(arguments.output, bits, swing=arguments.swing,
                        common_mode=arguments.common_mode, delay=arguments.delay,
                        settle=arguments.settle, idle_after=arguments.pulse, ac=arguments.ac)
    print(f"pwl: wrote {len(bits)} bits to {path}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    sys.exit(main())
