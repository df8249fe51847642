"""Lane codes and cursors from block runs."""

import numpy as np

from scripts.measure import MeasurementError, split_trip

CODES = 64
UI_PS = 500.0


def wrap(value, period):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


# channel pulse

def pulse_cursors(time, response, launch):
    """Peak delay after launch, main cursor and the cursors one UI either side."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    after = time >= launch
    if not after.any():
        raise MeasurementError("pulse record ends before the launch")
    peak = np.argmax(np.where(after, response, -np.inf))
    peak_time = time[peak]
    if peak_time + UI_PS * 1e-12 > time[-1]:
        raise MeasurementError("pulse record ends before the first post-cursor")
    main = response[peak]
    if main <= 0:
        raise MeasurementError("pulse response has no positive peak")
    post = float(np.interp(peak_time + UI_PS * 1e-12, time, response))
    pre = float(np.interp(peak_time - UI_PS * 1e-12, time, response))
    return {"peak_delay_ps": (peak_time - launch) * 1e12, "main": float(main), "h1": post, "pre": pre}


# interpolator

def gray(code):
    """Gray code of a binary interpolator code, as the code pins take it."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise MeasurementError(f"interpolator code {code!r} is not an integer from 0 to {CODES - 1}")
    code = int(code)
    return code ^ (code >> 1)


def binary(gray_code):
    """Binary interpolator code of a Gray code."""
    if isinstance(gray_code, bool) or not isinstance(gray_code, (int, np.integer)) or not 0 <= gray_code < CODES:
        raise MeasurementError(f"Gray code {gray_code!r} is not an integer from 0 to {CODES - 1}")
    code = int(gray_code)
    shift = code >> 1
    while shift:
        code ^= shift
        shift >>= 1
    return code


def pin_bits(code):
    """Interpolator code pins, code5 first, in Gray code."""
    value = gray(code)
    return [(value >> bit) & 1 for bit in range(5, -1, -1)]


# slicer trim

def trip_point(inputs, decisions):
    """Input at which the decisions change from mostly 0 to mostly 1 on a rising sweep."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.size != decisions.size or inputs.size < 4:
        raise MeasurementError("sweep too short")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("sweep inputs must rise")
    trip = split_trip(inputs, decisions)
    if trip is None:
        raise MeasurementError("sweep does not cross the trip point")
    return trip


def code_bits(value):
    """Sign and magnitude bits, code5 first."""
    sign = 1 if value > 0 else 0
    magnitude = abs(value)
    return [sign] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]
