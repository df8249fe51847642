"""Parameter file of the lane model."""

import argparse
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.measure import MeasurementError

CODES = 64
DAC_CODES = 63
SLICERS = ("even_plus", "even_minus", "odd_plus", "odd_minus", "even_edge", "odd_edge")
MAX_PULSE = 20000
SCALARS = ("clock_phase_ps", "launch_ps", "channel_delay_ps", "jitter_ps", "mute_leak", "pulse_step_ps")
LISTS = {"pulse_mv": None, "trip_mv": len(SLICERS), "noise_mv": len(SLICERS), "dac_mv": DAC_CODES,
         "data_table_ps": CODES, "edge_table_ps": CODES}
TYPICAL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases",
                       "model_typical.txt")


# checks

def check(params):
    """Raise MeasurementError unless every record is present, finite and of the right length."""
    missing = [name for name in (*SCALARS, *LISTS) if name not in params]
    if missing:
        raise MeasurementError(f"model parameters lack {', '.join(missing)}")
    for name in SCALARS:
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} must be a finite number, got {value!r}")
    for name, length in LISTS.items():
        values = np.asarray(params[name], dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} must be a list of finite numbers")
        if length is not None and values.size != length:
            raise MeasurementError(f"{name} has {values.size} values, expected {length}")
    pulse = np.asarray(params["pulse_mv"], dtype=float)
    if not 2 <= pulse.size <= MAX_PULSE:
        raise MeasurementError(f"pulse_mv has {pulse.size} samples, expected 2 to {MAX_PULSE}")
    if pulse.max() <= 0:
        raise MeasurementError("pulse_mv has no positive peak")
    if params["pulse_step_ps"] <= 0:
        raise MeasurementError("pulse_step_ps must be positive")
    if np.any(np.asarray(params["noise_mv"]) < 0) or params["jitter_ps"] < 0:
        raise MeasurementError("noise and jitter must not be negative")
    # A faulty DAC can give a falling or folded table, which the model takes as it is. Code 0 must read 0,
    # because trip_mv already holds each slicer's threshold there.
    if params["dac_mv"][(DAC_CODES - 1) // 2] != 0:
        raise MeasurementError(f"dac_mv is {params['dac_mv'][(DAC_CODES - 1) // 2]:g} mV at code 0, not 0")
    for name in ("data_table_ps", "edge_table_ps"):
        if np.any(np.diff(params[name]) <= 0):
            raise MeasurementError(f"{name} must rise with the code (unwrapped from code 0)")
    return params


# file

def write(path, params, source):
    """Write the parameter file, with a header naming where its values come from."""
    check(params)
    lines = ["# lane model parameters", f"# {source}"]
    for name in SCALARS:
        lines.append(f"{name} {params[name]:.6g}")
    for name in LISTS:
        values = np.asarray(params[name], dtype=float)
        lines.append(f"{name} {values.size}")
        for start in range(0, values.size, 10):
            lines.append(" ".join(f"{value:.6g}" for value in values[start:start + 10]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def read(path):
    """Records of a parameter file, scalars as floats and lists as numpy arrays."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    words = []
    for line in text.splitlines():
        words += line.split("#", 1)[0].split()
    params = {}
    position = 0

    # Take one number at a time
    def number(name):
        nonlocal position
        if position >= len(words):
            raise MeasurementError(f"{path}: {name} ends early")
        try:
            value = float(words[position])
        except ValueError as error:
            raise MeasurementError(f"{path}: {name} has {words[position]!r}, not a number") from error
        position += 1
        return value

    while position < len(words):
        name = words[position]
        position += 1
        if name in params:
            raise MeasurementError(f"{path}: {name} appears twice")
        if name in SCALARS:
            params[name] = number(name)
        elif name in LISTS:
            count = number(name)
            if count != int(count) or count < 1:
                raise MeasurementError(f"{path}: {name} has a bad length {count}")
            params[name] = np.array([number(name) for _ in range(int(count))])
        else:
            raise MeasurementError(f"{path}: unknown record {name!r}")
    return check(params)


# sets

def from_runs(time_s, response_v, launch_s, clock_phase_s, trip_v, dac_v, noise_v, data_table_ps, edge_table_ps,
              channel_delay_s=0.0, jitter_ps=2.0, mute_leak=0.1, step_ps=5.0, first_launch_s=None):
    """Parameters from block runs: a pulse record, trip points, DAC table, noise and phase tables.

    The pulse record is resampled from the launch onwards on a grid of step_ps. The far end launches its
    first symbol at first_launch_s, or at the pulse record's launch when none is given. trip_v and noise_v
    hold the six slicers in the order of SLICERS, and dac_v the threshold shift of the signed codes -31 to 31.
    """
    time_s = np.asarray(time_s, dtype=float)
    response_v = np.asarray(response_v, dtype=float)
    if time_s.size != response_v.size or time_s.size < 2 or np.any(np.diff(time_s) <= 0):
        raise MeasurementError("pulse record must have rising times and one value each")
    if time_s[-1] <= launch_s:
        raise MeasurementError("pulse record ends before the launch")
    grid = np.arange(0.0, (time_s[-1] - launch_s) * 1e12, step_ps)
    if grid.size > MAX_PULSE:
        raise MeasurementError(f"pulse record needs {grid.size} samples, more than {MAX_PULSE}")
    pulse = np.interp(launch_s + grid * 1e-12, time_s, response_v, left=0.0)
    params = {
        "clock_phase_ps": clock_phase_s * 1e12,
        "launch_ps": (launch_s if first_launch_s is None else first_launch_s) * 1e12,
        "channel_delay_ps": channel_delay_s * 1e12,
        "jitter_ps": float(jitter_ps),
        "mute_leak": float(mute_leak),
        "pulse_step_ps": float(step_ps),
        "pulse_mv": pulse * 1e3,
        "trip_mv": np.asarray(trip_v, dtype=float) * 1e3,
        "noise_mv": np.asarray(noise_v, dtype=float) * 1e3,
        "dac_mv": np.asarray(dac_v, dtype=float) * 1e3,
        "data_table_ps": np.asarray(data_table_ps, dtype=float),
        "edge_table_ps": np.asarray(edge_table_ps, dtype=float),
    }
    return check(params)


def typical_pulse(step_ps=5.0, span_ps=20000.0, delay_ps=5600.0, main_mv=140.0, width_ps=180.0):
    """Gamma-kernel pulse with a slow tail, scaled to the main cursor.

    The shape (order 2.5, 180 ps, a 4 ns tail of 1.6%) was chosen by a grid search for h1 and the other ISI
    each near 0.36 of the main cursor, the plan's typical split at the CTLE output. A narrower kernel gives
    a smaller h1.
    """
    time = np.arange(0.0, span_ps - delay_ps, step_ps)
    tail = 0.016 * np.exp(-time / 4000.0) * (1 - np.exp(-time / width_ps))
    kernel = (time / width_ps) ** 1.5 * np.exp(-time / width_ps) + tail
    kernel /= kernel.sum()
    pulse = np.convolve(kernel, np.ones(int(round(500.0 / step_ps))))[:time.size]
    pulse *= main_mv / pulse.max()
    return np.concatenate([np.zeros(int(round(delay_ps / step_ps))), pulse])


def typical(noise_mv=1.0, main_mv=140.0, width_ps=180.0):
    """The typical set for the logic bench, values written by hand from the plan's typical figures."""
    codes = np.arange(CODES)
    values = np.arange(-31, 32)
    return check({
        # bench clock crossing and launch of the transistor lane bench
        "clock_phase_ps": 1100.0 + 0.5 * 50.0 / 0.6,
        "launch_ps": 3100.0,
        "channel_delay_ps": 0.0,
        "jitter_ps": 2.0,
        "mute_leak": 0.1,
        "pulse_step_ps": 5.0,
        "pulse_mv": typical_pulse(main_mv=main_mv, width_ps=width_ps),
        # offsets of a few mV, as drawn by mismatch, and 1 mV rms of noise unless asked otherwise
        "trip_mv": np.array([4.0, -6.0, 2.5, -3.5, 5.5, -4.5]),
        "noise_mv": np.full(len(SLICERS), float(noise_mv)),
        # 6 mV a code with 1% compression at full scale
        "dac_mv": 6.0 * values * (1.0 - 0.01 * np.abs(values) / 31.0),
        # one code of 15.625 ps with 3 ps of INL
        "data_table_ps": 180.0 + 15.625 * codes + 3.0 * np.sin(2 * np.pi * codes / CODES),
        "edge_table_ps": 185.0 + 15.625 * codes + 3.0 * np.sin(2 * np.pi * codes / CODES + 1.0),
    })


# summary

def cursors(params):
    """Main cursor, h1 and the other ISI summed, in mV, at the pulse peak."""
    pulse = np.asarray(params["pulse_mv"], dtype=float)
    step = params["pulse_step_ps"]
    peak = int(np.argmax(pulse))
    time = np.arange(pulse.size) * step
    offsets = np.arange(-(peak * step // 500.0), (pulse.size - peak) * step // 500.0)
    offsets = offsets[offsets != 0]
    values = np.interp(time[peak] + offsets * 500.0, time, pulse, right=0.0)
    h1 = float(values[offsets == 1][0]) if np.any(offsets == 1) else 0.0
    other = float(np.sum(np.abs(values[offsets != 1])))
    return float(pulse[peak]), h1, other


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check a lane model parameter file.")
    parser.add_argument("--typical", metavar="FILE", nargs="?", const=TYPICAL,
                        help="write the typical set (default tests/cases/model_typical.txt)")
    parser.add_argument("--noise", metavar="MV", type=float,
                        help="with --typical, this rms noise on every slicer in place of 1 mV")
    parser.add_argument("--main", metavar="MV", type=float, help="with --typical, this main cursor")
    parser.add_argument("--width", metavar="PS", type=float,
                        help="with --typical, this pulse kernel width in place of 180 ps (narrower for a smaller h1)")
    parser.add_argument("--check", metavar="FILE", help="read a file and print its cursors")
    args = parser.parse_args(argv)
    changes = {"noise": args.noise, "main": args.main, "width": args.width}
    changes = {name: value for name, value in changes.items() if value is not None}
    try:
        if changes and not args.typical:
            raise MeasurementError(f"--{', --'.join(changes)} needs --typical FILE")
        if args.typical:
            source = ("typical set written by scripts/model_params.py --typical from the plan's typical figures "
                      "(hand-chosen, not measured)")
            params = typical(noise_mv=args.noise or 1.0, main_mv=args.main or 140.0, width_ps=args.width or 180.0)
            if changes:
                options = " ".join(f"--{name} {value:g}" for name, value in changes.items())
                main_mv, h1, _ = cursors(params)
                source = (f"written by scripts/model_params.py --typical FILE {options}: the typical set with "
                          f"{params['noise_mv'][0]:g} mV rms of noise on every slicer, main cursor {main_mv:.1f} mV "
                          f"and h1 {h1:.1f} mV (hand-chosen, not measured)")
            path = write(args.typical, params, source)
            print(f"model_params: wrote {path}")
        if args.check:
            params = read(args.check)
            main_mv, h1, other = cursors(params)
            print(f"model_params: {args.check} main {main_mv:.1f} mV, h1 {h1:.1f} mV, other ISI {other:.1f} mV, "
                  f"LSB {(params['dac_mv'][32] - params['dac_mv'][30]) / 2:.2f} mV")
    except MeasurementError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
