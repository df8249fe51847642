"""Offset trim measurements"""

import re

import numpy as np

from scripts.measure import MeasurementError, read_table, split_trip

TRIM_LINE = re.compile(r"^trim_code (\w+) (-?\d+)$")
LEVEL_LINE = re.compile(r"^check_level (\w+) (\S+) (\S+) (-?1)$")
WINDOW_LINE = re.compile(r"^(zero|gain)_window (\S+) (\S+)$")
REPEAT_LINE = re.compile(r"^watch_repeat (\d+)$")
BRACKET_LINE = re.compile(r"^check_bracket (\w+) (above|below) (\S+) (\S+)$")
SOLVER_COUNTS = {"Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
                 "Transient iterations": "iterations"}


def sign_magnitude(value):
    """Trim value to code bits, code5 first, as the logic writes them (a set sign bit raises the threshold)."""
    value = int(value)
    if value < -31 or value > 31:
        raise MeasurementError(f"trim value {value} outside -31 to 31")
    sign = 0 if value < 0 else 1
    magnitude = abs(value)
    return [sign] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def decision(time, signal, start, stop, threshold):
    """Mean of a logic signal over a window, judged against a threshold."""
    if stop <= start:
        raise MeasurementError("empty decision window")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("decision window outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        grid = np.linspace(start, stop, 5)
        return int(np.mean(np.interp(grid, time, signal)) > threshold)
    return int(np.mean(signal[inside]) > threshold)


def rising_crossing(time, clock, level, start, stop):
    """The one rising crossing of a clock inside a window."""
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    instants = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    inside = instants[(instants >= start) & (instants <= stop)]
    if inside.size != 1:
        raise MeasurementError(f"{inside.size} rising clock edges between {start:.4e} and {stop:.4e} s")
    return float(inside[0])


def trip_point(inputs, decisions):
    """Input at which the decisions change from 0 to 1, from samples in any order."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.size != decisions.size or inputs.size < 2:
        raise MeasurementError("too few samples for a trip point")
    if not np.all(np.isfinite(inputs)):
        raise MeasurementError("inputs that are not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    order = np.argsort(inputs, kind="stable")
    inputs = inputs[order]
    decisions = decisions[order].astype(float)

    trip = split_trip(inputs, decisions)
    if trip is None:
        raise MeasurementError("the samples do not cross the trip point")
    return trip


def conditional_trip(inputs, decisions, conditions):
    """Mean of the trips after a previous decision forced high and forced low, with both trips."""
    conditions = np.asarray(conditions)
    if conditions.size != np.asarray(inputs).size:
        raise MeasurementError("one condition a sample is needed")
    trips = {}
    for name, sign in (("above", 1), ("below", -1)):
        chosen = conditions == sign
        trips[name] = trip_point(np.asarray(inputs, dtype=float)[chosen], np.asarray(decisions)[chosen])
    return 0.5 * (trips["above"] + trips["below"]), trips


def window_mean(time, signal, start, stop):
    """Time average of a signal over a window."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("averaging window empty or outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def residual(trip_level, zero_output, level_output, level):
    """Trip point at the CTLE output, less the CTLE output at zero input.

    trip_level is the driver's differential at the trip. The CTLE is linear over the sweep, so its output at
    the trip follows from its settled outputs at zero input and at one known level.
    """
    values = (trip_level, zero_output, level_output, level)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("trip or window level is not finite")
    if level == 0:
        raise MeasurementError("the gain level must not be zero")
    gain = (level_output - zero_output) / level
    if gain <= 0:
        raise MeasurementError(f"CTLE gain {gain:.3f} is not positive")
    return float(gain * trip_level)


def worst(residuals):
    """Name and value of the residual of largest magnitude."""
    if not residuals:
        raise MeasurementError("no residuals")
    for name, value in residuals.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"residual of {name} is not finite")
    name = max(residuals, key=lambda key: abs(residuals[key]))
    return name, residuals[name]


def parse_log(text, slicers):
    """Trim codes, check levels, zero window and watch repeats from the bench's control output."""
    codes = {}
    levels = []
    windows = {}
    repeats = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("trim_code"):
            match = TRIM_LINE.match(line)
            if not match:
                raise MeasurementError(f"garbled trim line: {line}")
            codes[match.group(1)] = int(match.group(2))
        elif line.startswith("check_level"):
            match = LEVEL_LINE.match(line)
            if not match:
                raise MeasurementError(f"garbled level line: {line}")
            try:
                levels.append((match.group(1), float(match.group(2)), float(match.group(3)),
                               int(match.group(4))))
            except ValueError as error:
                raise MeasurementError(f"garbled level line: {line}") from error
        elif line.startswith("zero_window") or line.startswith("gain_window"):
            match = WINDOW_LINE.match(line)
            if not match:
                raise MeasurementError(f"garbled window line: {line}")
            try:
                windows[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            except ValueError as error:
                raise MeasurementError(f"garbled window line: {line}") from error
        elif line.startswith("watch_repeat"):
            match = REPEAT_LINE.match(line)
            if not match:
                raise MeasurementError(f"garbled watch line: {line}")
            repeats += 1
    missing = [name for name in slicers if name not in codes]
    if missing:
        raise MeasurementError(f"no trim code for {', '.join(missing)}")
    for name in ("zero", "gain"):
        if name not in windows:
            raise MeasurementError(f"no {name} window")
    if not levels:
        raise MeasurementError("no check levels")
    return codes, levels, windows, repeats


def pass_lead(passes, slicer, first_lead, spacing):
    """Time from a check level's change to a slicer's sampling edge, from its place in its pass."""
    for _, group, _ in passes:
        if slicer in group:
            return first_lead + group.index(slicer) * spacing
    raise MeasurementError(f"{slicer} is in no check pass")


def check_brackets(text, slicers, resolution):
    """Final check brackets of every slicer and condition, each narrower than the resolution."""
    brackets = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("check_bracket"):
            continue
        match = BRACKET_LINE.match(line)
        if not match:
            raise MeasurementError(f"garbled bracket line: {line}")
        try:
            low, high = float(match.group(3)), float(match.group(4))
        except ValueError as error:
            raise MeasurementError(f"garbled bracket line: {line}") from error
        brackets[(match.group(1), match.group(2))] = (low, high)
    for slicer in slicers:
        for condition in ("above", "below"):
            if (slicer, condition) not in brackets:
                raise MeasurementError(f"no check bracket for {slicer} {condition}")
            low, high = brackets[(slicer, condition)]
            if not high > low:
                raise MeasurementError(f"empty check bracket for {slicer} {condition}")
            if high - low >= resolution:
                raise MeasurementError(f"check bracket of {slicer} {condition} {(high - low) * 1e3:.1f} mV wide, "
                                       f"the level limit ended it before {resolution * 1e3:.1f} mV")
    return brackets


def solver_counts(text):
    """Accepted and rejected time points and Newton iterations of the transient, from ngspice's rusage report."""
    counts = {}
    for line in text.splitlines():
        label, equals, value = line.strip().partition(" = ")
        if not equals or label not in SOLVER_COUNTS:
            continue
        if not re.fullmatch(r"\d+", value.strip()):
            raise MeasurementError(f"garbled solver line: {line.strip()}")
        counts[SOLVER_COUNTS[label]] = int(value)
    missing = [label for label, key in SOLVER_COUNTS.items() if key not in counts]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the ngspice report")
    return counts


def read_waves(path, names):
    """Saved vectors by name, from a wrdata file with a header."""
    table = read_table(path, len(names) + 1, header=True)
    waves = {"time": table[:, 0]}
    for column, name in enumerate(names, 1):
        waves[name] = table[:, column]
    step = np.diff(waves["time"])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time does not rise")

    # drop the repeated point that a resumed transient writes at its stop
    keep = np.concatenate([[True], step > 0])
    return {name: values[keep] for name, values in waves.items()}
