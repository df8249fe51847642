"""Slicer figures for the lane model."""

import numpy as np

from scripts.measure import MeasurementError, crossings

BIT_WEIGHTS = (1, 2, 4, 8, 16)
FULL_SCALE = 31
# Codes of several bits measured beside the bit weights
MULTI_BIT_CODES = (15, 24, 31)


# noise

def noise_rms(frequency, density, low, high):
    """RMS of a noise density in V/sqrt(Hz) over low to high Hz.

    The density is interpolated on a logarithmic frequency axis, and its square is integrated over the
    band with the trapezoid rule on 2000 points a decade.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 2:
        raise MeasurementError("noise record needs one density for each of at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise record holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasurementError("noise density must not be negative")
    if not 0 < low < high:
        raise MeasurementError(f"noise band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"noise band {low:g} to {high:g} Hz lies outside the record "
                               f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    points = max(int(np.ceil(2000 * np.log10(high / low))), 2)
    grid = np.logspace(np.log10(low), np.log10(high), points)
    values = np.interp(np.log10(grid), np.log10(frequency), density)
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


def integration_window(time, clock, latch_common, integration_common, vdd):
    """Integration time of a StrongARM and the mean level of its integration nodes over it.

    The window opens at the last rising clock crossing of vdd/2 and closes when the common mode of the
    latch nodes has fallen by vdd/4, where the cross-coupled pfets start to conduct and regeneration takes
    over. Returns the window length in seconds and the mean of integration_common over it in volts.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    latch_common = np.asarray(latch_common, dtype=float)
    integration_common = np.asarray(integration_common, dtype=float)
    if not time.size == clock.size == latch_common.size == integration_common.size or time.size < 4:
        raise MeasurementError("integration record needs matching columns")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("integration record time does not rise")
    rises = crossings(time, clock, vdd / 2)
    if rises.size == 0:
        raise MeasurementError("integration record holds no rising clock")
    opened = rises[-1]
    after = time >= opened
    fallen = crossings(time[after], latch_common[after], vdd - vdd / 4, rising=False)
    if fallen.size == 0:
        raise MeasurementError("latch nodes do not fall after the last clock edge")
    closed = fallen[0]
    grid = np.linspace(opened, closed, 200)
    level = float(np.mean(np.interp(grid, time, integration_common)))
    return float(closed - opened), level


def noise_band(longest_run_s, integration_s):
    """Band of the sampled slicer noise in Hz, from the longest model run to half the integration rate.

    Offset calibration removes what is slower than the longest run, and a sampler that integrates for
    T sees noise up to about 1/(2T).
    """
    if not longest_run_s > 0 or not integration_s > 0:
        raise MeasurementError("run length and integration time must be positive")
    low, high = 1.0 / longest_run_s, 0.5 / integration_s
    if low >= high:
        raise MeasurementError("the longest run is shorter than the integration time")
    return low, high


# trip search

def search_side(decisions):
    """Side of the search range on which the trip lies: +1 above, -1 below, 0 inside.

    A search whose decisions all agree ran against an end of its range. Every decision 1 (input above the
    trip) leaves the trip below the range.
    """
    decisions = [int(value) for value in decisions]
    if len(decisions) < 2 or any(value not in (0, 1) for value in decisions):
        raise MeasurementError("a trip search needs at least two decisions of 0 or 1")
    if len(set(decisions)) > 1:
        return 0
    return -1 if decisions[0] else 1


def search_trip(centre, half_span, decisions):
    """Trip point from a successive-approximation search over centre +- half_span.

    The first level is the centre, and each decision (1 for an input above the trip) moves the next
    level by half the step before it, the first step being half_span / 2. Returns the middle of the last
    bracket. A search whose decisions all agree ran against an end of its range, so it fails.
    """
    side = search_side(decisions)
    if not half_span > 0:
        raise MeasurementError("the search range must be positive")
    if side:
        raise MeasurementError(f"the trip lies {'above' if side > 0 else 'below'} the search range "
                               f"{centre * 1e3:.1f} +- {half_span * 1e3:.1f} mV")
    level = centre
    step = half_span / 2
    for value in decisions:
        level += -step if int(value) else step
        step /= 2
    return level


def mirrored_range(centre, half_span, side):
    """Search range on the other side of zero for a trip that lay on that side of its own range, or None.

    A trim DAC that moves the threshold the wrong way leaves each trip about as far on the other side of zero
    as its expected shift, so the range is mirrored about zero with its span kept.
    """
    if centre == 0 or side == 0 or np.sign(side) == np.sign(centre):
        return None
    return -centre, half_span


# trim DAC

def shifts(trips, zero):
    """Threshold shift of each measured code against the same slicer's trip at code 0.

    trips maps (slicer, code) to a trip in volts and zero maps each slicer to its trip at code 0.
    Returns a mapping from code to the list of shifts measured at that code.
    """
    result = {}
    for (slicer, code), trip in trips.items():
        if slicer not in zero:
            raise MeasurementError(f"no code 0 trip for slicer {slicer}")
        result.setdefault(code, []).append(trip - zero[slicer])
    return result


def dac_table(measured):
    """Threshold shifts of the signed codes -31 to 31 in volts, through the measured codes of each sign.

    measured maps each code to a list of shifts, and must hold +-1, +-2, +-4, +-8, +-16 and the codes of
    MULTI_BIT_CODES with both signs. The table keeps the direction that the circuit gives, so a DAC with its
    sign swapped or a bit reversed reaches the model as a falling or folded table, where the logic's offset
    calibration must catch it.

    The shift of a code of several bits is larger than the sum of its bit weights measured alone, by up to about
    1.5 code steps at 24 and at 31, because the DAC's shift grows faster than its current. The table therefore
    runs through the mean shift of every measured code, linear between them, and the bit weights alone are
    returned for the report.
    """
    weights_wanted = [sign * weight for sign in (1, -1) for weight in BIT_WEIGHTS]
    multi_wanted = [sign * code for sign in (1, -1) for code in MULTI_BIT_CODES]
    missing = [code for code in weights_wanted + multi_wanted if not measured.get(code)]
    if missing:
        raise MeasurementError(f"no trip shift measured at codes {', '.join(f'{code:+d}' for code in missing)}")
    for code in weights_wanted + multi_wanted:
        values = np.asarray(measured[code], dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"trip shift at code {code:+d} is not finite")

    # interpolate each sign through its measured codes
    means = {code: float(np.mean(measured[code])) for code in weights_wanted + multi_wanted}
    table = np.zeros(2 * FULL_SCALE + 1)
    expansion = {}
    for sign in (1, -1):
        magnitudes = sorted({abs(code) for code in means if np.sign(code) == sign})
        values = [0.0] + [means[sign * magnitude] for magnitude in magnitudes]
        shifts = np.interp(np.arange(FULL_SCALE + 1), [0] + magnitudes, values)
        table[FULL_SCALE + sign * np.arange(1, FULL_SCALE + 1)] = shifts[1:]
        summed = sum(means[sign * weight] for weight in BIT_WEIGHTS)
        expansion[sign] = (means[sign * FULL_SCALE] - summed) / FULL_SCALE ** 2
    weights = {code: means[code] for code in weights_wanted}
    weights.update({sign * FULL_SCALE: means[sign * FULL_SCALE] for sign in (1, -1)})
    return table, weights, expansion


def falling_codes(table):
    """Signed codes from which the table does not rise to the next code."""
    return [int(index) - FULL_SCALE for index in np.flatnonzero(np.diff(table) <= 0)]


def applied_shift(table, code):
    """Threshold shift of a signed code from a table of codes -31 to 31."""
    if isinstance(code, bool) or int(code) != code or abs(code) > FULL_SCALE:
        raise MeasurementError(f"trim code {code!r} is not an integer from -31 to 31")
    return float(table[FULL_SCALE + int(code)])
