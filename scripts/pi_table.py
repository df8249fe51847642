"""Phase interpolator tables and output pulse checks from a code sweep."""

import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.lane_codes import CODES, wrap
from scripts.measure import MeasurementError, crossings, read_table
from scripts.pi_glitch_codes import BITS, BOUNDARIES

WAVES = "pi_waves.txt"
GLITCH_WAVES = "pi_glitch_waves.txt"
GLITCH_SETTLE_S = 4e-9
SHORTEST_PULSE_PS = 300.0
PULSE_SWING = 0.1
PERIOD_TOLERANCE_PS = 150.0
EDGE_WINDOW_PS = 100.0
LARGEST_EDGE_STEP_PS = 25.0


# simulator output

def read_waves(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column for {', '.join(missing)}")
    table = read_table(path, len(header), header=True)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


# phase table

def edge_codes(time, output, code, level):
    """Rising output edges and the code each one shows.

    The interpolator registers its code on its own rising output edge, so an edge shows the code that
    was applied at the edge before it. The first edge has no known code and is dropped.
    """
    edges = crossings(time, output, level, rising=True)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising output edges")
    registered = np.rint(np.interp(edges[:-1], time, code)).astype(int)
    return edges[1:], registered


def delays_ps(reference_edges, edges):
    """Delay of each edge from the latest reference edge before it, in ps."""
    index = np.searchsorted(reference_edges, edges) - 1
    if np.any(index < 0):
        raise MeasurementError("an output edge comes before the first reference edge")
    return (edges - reference_edges[index]) * 1e12


def sweep(codes, delays):
    """The last run of 65 edges whose codes count up by one through all 64 codes and back to the first.

    Returns the first code of the run and the 65 delays in the order of the run.
    """
    codes = np.asarray(codes)
    span = CODES + 1
    for start in range(len(codes) - span, -1, -1):
        run = codes[start:start + span]
        if np.all((run - run[0]) % CODES == np.arange(span) % CODES):
            return int(run[0]), np.asarray(delays[start:start + span], dtype=float)
    raise MeasurementError("the record holds no sweep through all 64 codes and back to its first code")


def unwrap_ps(table, period_ps):
    """Table unwrapped so that each step is the nearest one modulo the period."""
    table = np.asarray(table, dtype=float)
    return np.concatenate([[table[0]], table[0] + np.cumsum(wrap(np.diff(table), period_ps))])


def by_code(first_code, run):
    """Delays of codes 0 to 63 from a run that starts at first_code."""
    return np.roll(np.asarray(run, dtype=float)[:CODES], first_code)


def figures(first_code, run, period_ps):
    """INL against the best-fit line over codes 0 to 63 and the smallest of the run's 64 steps, in degrees.

    The run holds 65 delays, codes first_code to first_code+64 modulo 64, so its steps include 63 to 0.
    """
    run = np.asarray(run, dtype=float)
    if run.shape != (CODES + 1,) or not np.all(np.isfinite(run)):
        raise MeasurementError(f"a sweep needs {CODES + 1} finite delays")
    if not period_ps > 0:
        raise MeasurementError("the clock period must be positive")
    degrees = 360.0 / period_ps
    phase = unwrap_ps(by_code(first_code, run), period_ps) * degrees
    codes = np.arange(CODES)
    slope, offset = np.polyfit(codes, phase, 1)
    inl = float(np.max(np.abs(phase - (slope * codes + offset))))
    steps = wrap(np.diff(run), period_ps) * degrees
    return inl, float(steps.min()), steps


def measure_sweep(waves, output, code):
    """First code, the 65 delays of the sweep and the clock period of one interpolator's record."""
    level = 0.5 * float(np.median(waves["supply"]))
    reference_edges = crossings(waves["time"], waves["reference"], level, rising=True)
    if reference_edges.size < 3:
        raise MeasurementError("fewer than three reference edges")
    period_ps = float(np.mean(np.diff(reference_edges))) * 1e12
    edges, codes = edge_codes(waves["time"], waves[output], waves[code], level)
    first_code, run = sweep(codes, delays_ps(reference_edges, edges))
    return first_code, run, period_ps


def write_table(path, first_code, run, period_ps):
    """Codes 0 to 63 and their delays, unwrapped from code 0 upwards."""
    table = unwrap_ps(by_code(first_code, run), period_ps)
    with open(path, "w") as handle:
        handle.write("# code delay_ps (rising ck0 crossing to rising output crossing, unwrapped from code 0)\n")
        for code, delay in enumerate(table):
            handle.write(f"{code} {delay:.2f}\n")
    return table


def power_mw(waves, current):
    """Mean supply power over the record after its first tenth, in mW."""
    time = waves["time"]
    keep = time >= time[0] + 0.1 * (time[-1] - time[0])
    energy = np.trapezoid(waves[current][keep] * waves["supply"][keep], time[keep])
    return energy / (time[keep][-1] - time[keep][0]) * 1e3


def table_main(folder):
    names = ["reference", "data_out", "edge_out", "data_code", "edge_code", "supply", "data_current", "edge_current"]
    waves = read_waves(os.path.join(folder, WAVES), names)
    print(f"pi_table: read {len(waves['time'])} points from {WAVES}")
    for name in ("data", "edge"):
        first_code, run, period_ps = measure_sweep(waves, f"{name}_out", f"{name}_code")
        inl, min_step, _ = figures(first_code, run, period_ps)
        path = os.path.join(folder, f"pi_{name}_table.txt")
        table = write_table(path, first_code, run, period_ps)
        print(f"pi_table: {name} table written to {path}, code 0 at {table[0]:.1f} ps")
        print(f"{name}_inl_deg = {inl:.3f}")
        print(f"{name}_min_step_deg = {min_step:.3f}")
        print(f"{name}_delay_code0_ps = {table[0]:.2f}")
        print(f"{name}_power_mw = {power_mw(waves, f'{name}_current'):.3f}")


# output pulses

def turning_points(time, output, swing):
    """Alternating maxima and minima that each differ from the one before by at least swing.

    Returns the index of each turning point and +1 for a maximum or -1 for a minimum.
    """
    if not swing > 0:
        raise MeasurementError("the pulse swing must be positive")
    output = np.asarray(output, dtype=float)
    if output.size < 3 or output.shape != np.shape(time) or not np.all(np.isfinite(output)):
        raise MeasurementError("the output record is too short, misshaped or not finite")
    points, kinds = [], []
    high = low = 0
    direction = 0
    for index in range(1, output.size):
        value = output[index]
        if value > output[high]:
            high = index
        if value < output[low]:
            low = index

        # confirm the highest point once the output has fallen swing below it
        if direction >= 0 and output[high] - value >= swing:
            points.append(high)
            kinds.append(1)
            direction = -1
            low = high + int(np.argmin(output[high:index + 1]))

        # confirm the lowest point once the output has risen swing above it
        elif direction <= 0 and value - output[low] >= swing:
            points.append(low)
            kinds.append(-1)
            direction = 1
            high = low + int(np.argmax(output[low:index + 1]))
    return np.array(points, dtype=int), np.array(kinds, dtype=int)


def pulse_widths(time, output, swing):
    """Time and width of every pulse, high or low, at half its height over the shallower neighbour.

    A pulse is a turning point between two turning points of the other kind. Its width is taken
    between the last crossing of the half-height level before it and the first one after it, so a
    runt that never reaches vdd/2 has a width as well.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    points, kinds = turning_points(time, output, swing)
    starts, widths = [], []
    for position in range(1, points.size - 1):
        before, peak, after = points[position - 1:position + 2]
        if kinds[position] > 0:
            level = 0.5 * (output[peak] + max(output[before], output[after]))
        else:
            level = 0.5 * (output[peak] + min(output[before], output[after]))

        # last crossing on the way to the peak and first one after it
        rise = crossing_time(time, output, before, peak, level, last=True)
        fall = crossing_time(time, output, peak, after, level, last=False)
        starts.append(rise)
        widths.append(fall - rise)
    return np.array(starts), np.array(widths) * 1e12


def crossing_time(time, output, start, stop, level, last):
    """Interpolated time where output crosses level between indices start and stop."""
    segment = output[start:stop + 1] - level
    above = segment > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise MeasurementError("a pulse does not cross its own half height")
    index = change[-1] if last else change[0]
    first, second = segment[index], segment[index + 1]
    fraction = first / (first - second)
    return time[start + index] + fraction * (time[start + index + 1] - time[start + index])


def narrow_pulses(time, output, supply, start):
    """Times of pulses narrower than SHORTEST_PULSE_PS after start.

    A pulse counts from PULSE_SWING of the supply upwards, whether or not it crosses vdd/2.
    """
    starts, widths = pulse_widths(time, output, PULSE_SWING * supply)
    narrow = (starts > start) & (widths < SHORTEST_PULSE_PS)
    return starts[narrow]


def pulse_faults(time, output, level, start, period_ps):
    """Rising and falling crossings of level that do not alternate, and rising intervals off the period."""
    rising = crossings(time, output, level, rising=True)
    falling = crossings(time, output, level, rising=False)
    rising, falling = rising[rising > start], falling[falling > start]
    if rising.size < 2 or falling.size < 2:
        raise MeasurementError("the output does not toggle after the start")
    edges = np.sort(np.concatenate([rising, falling]))
    kinds = np.isin(edges, rising)
    faults = int(np.sum(kinds[1:] == kinds[:-1]))
    intervals = np.diff(rising) * 1e12
    faults += int(np.sum(np.abs(intervals - period_ps) > PERIOD_TOLERANCE_PS))
    return faults


# code steps against the register edge

def binary(gray):
    """Binary value of a Gray code."""
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def code_steps(time, bits, level):
    """Times of the one-bit steps of a Gray code held on bits (highest first), with the binary codes around them.

    Returns the step times, the binary code before each step and the binary code after it.
    """
    time = np.asarray(time, dtype=float)
    events = []
    for position, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape or not np.all(np.isfinite(bit)):
            raise MeasurementError("a code bit record is misshaped or not finite")
        weight = 1 << (len(bits) - 1 - position)
        for rising in (True, False):
            events += [(instant, weight) for instant in crossings(time, bit, level, rising)]
    events.sort()

    # toggle one bit a step from the code held at the start
    gray = sum(1 << (len(bits) - 1 - position) for position, bit in enumerate(bits) if bit[0] > level)
    instants, before, after = [], [], []
    for instant, weight in events:
        before.append(binary(gray))
        gray ^= weight
        after.append(binary(gray))
        instants.append(instant)
    return np.array(instants), np.array(before, dtype=int), np.array(after, dtype=int)


def register_loads(step_times, step_codes, load_times, load_codes, period_s):
    """Time at which the register takes each port step, or nan where the port moved on before it did.

    A step to code c is taken by the first register step to c after it and before the next port step
    plus half a period, because the register output follows its sampling instant by less than that.
    """
    step_times = np.asarray(step_times, dtype=float)
    load_times = np.asarray(load_times, dtype=float)
    taken = np.full(step_times.size, np.nan)
    for index, (instant, code) in enumerate(zip(step_times, step_codes)):
        end = step_times[index + 1] if index + 1 < step_times.size else instant + period_s
        candidates = np.nonzero((load_times > instant) & (load_times < end + period_s / 2)
                                & (np.asarray(load_codes) == code))[0]
        if candidates.size:
            taken[index] = load_times[candidates[0]]
    return taken


def held_codes(instants, load_times, load_codes, first_code):
    """Code the register holds at each instant."""
    index = np.searchsorted(np.asarray(load_times, dtype=float), instants)
    return np.concatenate([[first_code], np.asarray(load_codes, dtype=int)])[index]


def edge_delays(edges, reference_edges, codes, period_ps):
    """Typical delay in ps from the bench clock to the rising output edge that each held code sets.

    An edge is set by the code held half a period before it, and the median over the record leaves out
    the few edges that a late load moves.
    """
    index = np.searchsorted(reference_edges, edges) - 1
    keep = index >= 0
    delays = (np.asarray(edges)[keep] - np.asarray(reference_edges)[index[keep]]) * 1e12
    codes = np.asarray(codes)[keep]
    table = {}
    for code in np.unique(codes):
        chosen = delays[codes == code]
        first = chosen[0]
        table[int(code)] = float(first + np.median(wrap(chosen - first, period_ps)))
    return table


def edge_skews(step_times, held, taken, edges, reference_edge, delays, period_ps):
    """Time of each taken step after the nearest register edge of the code in force, in ps, and whether
    that edge took it.

    The register edge of a code lies its typical delay after each bench clock edge. A step that this edge
    did not take came after its sampling instant and waited for the next edge.
    """
    taken = np.asarray(taken, dtype=float)
    keep = np.isfinite(taken)
    times = np.asarray(step_times, dtype=float)[keep]
    held = np.asarray(held)[keep]
    if any(int(code) not in delays for code in held):
        raise MeasurementError("a code in force sets no output edge in the record")
    offsets = np.array([delays[int(code)] for code in held]) * 1e-12
    skews = wrap((times - reference_edge - offsets) * 1e12, period_ps)
    nearest = times - skews * 1e-12
    loading = nearest_edges(np.asarray(edges, dtype=float), taken[keep])
    waited = np.rint((np.asarray(edges)[loading] - nearest) / (period_ps * 1e-12))
    if np.any((waited != 0) & (waited != 1)):
        raise MeasurementError("a code step was taken neither by its nearest register edge nor by the next one")
    return skews, waited == 0


def nearest_skews(step_times, taken, edges):
    """Time of each taken step after the nearest output edge in the record, in ps, and whether that edge took it.

    Unlike edge_skews, this takes the edge as it came, so a step shortly after a load is placed against the
    edge that the older code still set, about one code away from the typical edge of the code in force.
    """
    taken = np.asarray(taken, dtype=float)
    keep = np.isfinite(taken)
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(step_times, dtype=float)[keep]
    nearest = nearest_edges(edges, times)
    waited = nearest_edges(edges, taken[keep]) - nearest
    if np.any((waited != 0) & (waited != 1)):
        raise MeasurementError("a code step was taken neither by its nearest output edge nor by the next one")
    return (times - edges[nearest]) * 1e12, waited == 0


def nearest_edges(edges, times):
    """Index of the edge nearest to each time."""
    index = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    return np.where(times - edges[index - 1] < edges[index] - times, index - 1, index)


def sweep_steps(skews, first, period_ps, window_ps=EDGE_WINDOW_PS):
    """Sampling instant, step across it and largest step near it, for the skews of one code step, in ps.

    first marks the steps that their nearest edge took. The instant lies between the latest of them and the
    earliest step that waited for the next edge. The largest step counts every gap between neighbouring
    skews, around the period, that reaches into window_ps either side of the instant.
    """
    skews = np.asarray(skews, dtype=float)
    first = np.asarray(first, dtype=bool)
    if skews.size < 3 or skews.shape != first.shape or not np.all(np.isfinite(skews)):
        raise MeasurementError("a code step needs at least three finite skews")
    if not period_ps > 0 or not window_ps > 0:
        raise MeasurementError("the period and the window must be positive")
    if first.all() or not first.any():
        raise MeasurementError("the steps do not straddle the register's sampling instant")
    latest, earliest = skews[first].max(), skews[~first].min()
    across = earliest - latest
    instant = (latest + earliest) / 2
    around = np.sort(wrap(skews - instant, period_ps))
    around = np.concatenate([[around[-1] - period_ps], around, [around[0] + period_ps]])
    gaps = np.diff(around)
    near = (around[:-1] < window_ps) & (around[1:] > -window_ps)
    return instant, across, float(gaps[near].max())


def edge_steps(waves, level, period_ps):
    """Figures of each tested code step.

    Each entry holds, against the register edge of the code in force, the sampling instant, the step across
    it, the largest step near it and the counts of taken and untaken steps, and then, against the nearest
    output edge, the sampling instant and the largest step near it.
    """
    time = waves["time"]
    ports = code_steps(time, [waves[f"port{bit}"] for bit in range(BITS - 1, -1, -1)], level)
    loads = code_steps(time, [waves[f"register{bit}"] for bit in range(BITS - 1, -1, -1)], level)
    taken = register_loads(ports[0], ports[2], loads[0], loads[2], period_ps * 1e-12)
    edges = crossings(time, waves["output"], level, rising=True)
    reference_edges = crossings(time, waves["reference"], level, rising=True)
    if edges.size < 2 or reference_edges.size < 2:
        raise MeasurementError("fewer than two rising output or reference edges")

    # typical edge of each code the register holds
    first_code = loads[1][0] if loads[1].size else 0
    setting = held_codes(edges - period_ps * 0.5e-12, loads[0], loads[2], first_code)
    delays = edge_delays(edges, reference_edges, setting, period_ps)

    results = {}
    for lower, upper in BOUNDARIES:
        for pair in ((lower, upper), (upper, lower)):
            chosen = (ports[1] == pair[0]) & (ports[2] == pair[1])
            if not chosen.any():
                raise MeasurementError(f"the record has no step from {pair[0]} to {pair[1]}")
            skews, first = edge_skews(ports[0][chosen], ports[1][chosen], taken[chosen], edges,
                                      reference_edges[0], delays, period_ps)
            untaken = int(np.sum(np.isnan(taken[chosen])))
            register = sweep_steps(skews, first, period_ps)

            # the same steps against the output edge nearest to each
            skews, first = nearest_skews(ports[0][chosen], taken[chosen], edges)
            nearest = sweep_steps(skews, first, period_ps)
            results[pair] = (*register, skews.size, untaken, nearest[0], nearest[2])
    return results


def largest_edge_step(results, column=2):
    """Largest step near the sampling instant over all tested code steps, and the code step that has it.

    column 2 holds the step against the register edge of the code in force, column 6 the step against the
    nearest output edge.
    """
    if not results:
        raise MeasurementError("no tested code steps")
    pair = max(results, key=lambda key: results[key][column])
    return results[pair][column], pair


def runts_main(folder):
    ports = [f"port{bit}" for bit in range(BITS - 1, -1, -1)]
    registers = [f"register{bit}" for bit in range(BITS - 1, -1, -1)]
    names = ["reference", "output", "output_b", "supply", *ports, *registers]
    waves = read_waves(os.path.join(folder, GLITCH_WAVES), names)
    print(f"pi_table: read {len(waves['time'])} points from {GLITCH_WAVES}")
    supply = float(np.median(waves["supply"]))
    level = 0.5 * supply
    reference_edges = crossings(waves["time"], waves["reference"], level, rising=True)
    if reference_edges.size < 3:
        raise MeasurementError("fewer than three reference edges")
    period_ps = float(np.mean(np.diff(reference_edges))) * 1e12
    start = waves["time"][0] + GLITCH_SETTLE_S
    total = 0
    for output in ("output", "output_b"):
        narrow = narrow_pulses(waves["time"], waves[output], supply, start)
        faults = pulse_faults(waves["time"], waves[output], level, start, period_ps)
        shown = ", ".join(f"{instant * 1e9:.3f}" for instant in narrow[:10])
        print(f"pi_table: {output} has {narrow.size} pulses under {SHORTEST_PULSE_PS:.0f} ps"
              + (f" (at {shown} ns)" if narrow.size else ""))
        print(f"pi_table: {output} has {faults} missing, extra or off-period edges")
        print(f"{output}_narrow_pulses = {narrow.size}")
        print(f"{output}_edge_faults = {faults}")
        total += narrow.size + faults
    print(f"runts = {total}")

    # place each tested code step against the register edge and the nearest output edge
    results = edge_steps(waves, level, period_ps)
    for (before, after), (instant, across, step, count, untaken, nearest_instant, nearest_step) in results.items():
        print(f"pi_table: {before} to {after}, {count} steps taken and {untaken} never taken, register samples "
              f"{-instant:.1f} ps before its edge, steps {across:.1f} ps across it and at most {step:.1f} ps "
              f"within {EDGE_WINDOW_PS:.0f} ps")
        print(f"pi_table: {before} to {after} against the nearest output edge, register samples "
              f"{-nearest_instant:.1f} ps before it and steps at most {nearest_step:.1f} ps within "
              f"{EDGE_WINDOW_PS:.0f} ps")
    step, (before, after) = largest_edge_step(results)
    nearest_step, (nearest_before, nearest_after) = largest_edge_step(results, column=6)
    print(f"edge_step_ps = {step:.1f}")
    print(f"nearest_edge_step_ps = {nearest_step:.1f}")

    # fail on either figure once both are printed
    if step > LARGEST_EDGE_STEP_PS:
        raise MeasurementError(f"the {before} to {after} steps are {step:.1f} ps apart near the register edge, "
                               f"more than {LARGEST_EDGE_STEP_PS:.0f} ps")
    if nearest_step > LARGEST_EDGE_STEP_PS:
        raise MeasurementError(f"the {nearest_before} to {nearest_after} steps are {nearest_step:.1f} ps apart "
                               f"near the nearest output edge, more than {LARGEST_EDGE_STEP_PS:.0f} ps")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("table", "runts"):
        print("usage: pi_table.py table|runts", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        (table_main if argv[1] == "table" else runts_main)(folder)
    except MeasurementError as error:
        print(f"pi_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
