"""Lane measurements."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


# slicer trips

def split_trip(inputs, decisions):
    """Trip point of decisions on inputs in rising order: the middle of the split with the most zeros below
    and ones above, or None where that split lies at an end."""
    ones = np.cumsum(decisions[::-1])[::-1]
    zeros = np.cumsum(1 - decisions)
    score = np.concatenate([[0], zeros]) + np.concatenate([ones, [0]])
    # a band where the decision follows the previous one ties many splits, so take their middle
    best = np.flatnonzero(score == score.max())
    split = int(best[(best.size - 1) // 2])
    if split == 0 or split == inputs.size:
        return None
    return 0.5 * (inputs[split - 1] + inputs[split])


# simulator output

def read_table(path, columns, header=False, minimum_rows=2):
    """Read an ngspice wrdata file into an array with the given column count."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    rows = []
    lines = text.splitlines()
    if header:
        if not lines or len(lines[0].split()) != columns:
            raise MeasurementError(f"{path}: header does not name {columns} columns")
        lines = lines[1:]
    for number, line in enumerate(lines, 1 + header):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number row") from error
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise MeasurementError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not finite")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    """Signal values at the given instants."""
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the record")
    return np.interp(instants, time, signal)


# bit comparison

def compare_bits(sent, received, max_latency):
    """Best alignment of received bits against sent bits.

    received[k] is compared with sent[k + offset] for every offset in
    0..max_latency, over the received bits that have a sent partner.
    Returns (errors, bits compared, offset) for the offset with fewest errors.
    """
    sent = np.asarray(sent, dtype=np.int8)
    received = np.asarray(received, dtype=np.int8)
    if received.size == 0 or sent.size == 0:
        raise MeasurementError("no bits to compare")
    if np.any((received != 0) & (received != 1)) or np.any((sent != 0) & (sent != 1)):
        raise MeasurementError("bits must be 0 or 1")
    best = None
    for offset in range(max_latency + 1):
        count = min(received.size, sent.size - offset)
        if count <= 0:
            break
        errors = int(np.count_nonzero(received[:count] != sent[offset:offset + count]))
        if best is None or errors < best[0]:
            best = (errors, count, offset)
    if best is None:
        raise MeasurementError("no offset leaves bits to compare")
    return best


def edge_errors(data, edges, levels=None, clear=0.04, misplaced=None):
    """Edge samples that contradict the data, the signal at their own instant, or their clock's place.

    edges[k] is the sample taken between data[k] and data[k + 1]. Between two equal
    data bits it must equal them. levels[k] is the CTLE output at the edge slicer's
    effective sampling instant of edges[k], and at a transition where it lies more
    than clear from zero the sample must have its sign. A sample whose edge clock
    is marked in misplaced is an error whatever its value. Returns (errors,
    samples judged between equal bits, samples judged at transitions).
    """
    data = np.asarray(data, dtype=np.int8)
    edges = np.asarray(edges, dtype=np.int8)
    if edges.size != data.size - 1 or data.size < 2:
        raise MeasurementError("edge record must be one shorter than the data record")
    if np.any((data != 0) & (data != 1)) or np.any((edges != 0) & (edges != 1)):
        raise MeasurementError("data and edge samples must be 0 or 1")
    equal = data[:-1] == data[1:]
    wrong = equal & (edges != data[:-1])
    judged = np.zeros(edges.size, dtype=bool)

    # judge transitions whose level is clear of zero by its sign
    if levels is not None:
        levels = np.asarray(levels, dtype=float)
        if levels.shape != edges.shape:
            raise MeasurementError("one level is needed for each edge sample")
        if not np.all(np.isfinite(levels)):
            raise MeasurementError("edge levels that are not finite")
        if not clear > 0:
            raise MeasurementError("the clearance from zero must be positive")
        judged = ~equal & (np.abs(levels) > clear)
        wrong |= judged & (edges != (levels > 0))

    # count every sample of a misplaced edge clock
    if misplaced is not None:
        misplaced = np.asarray(misplaced, dtype=bool)
        if misplaced.shape != edges.shape:
            raise MeasurementError("one placement flag is needed for each edge sample")
        wrong |= misplaced
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(equal)), int(np.count_nonzero(judged))


def edge_instants(data_instants, data_phases, edge_clocks):
    """Edge clock crossing nearest the middle of each pair of data sampling instants.

    data_instants[k] is the sampling instant of data[k] and data_phases[k] the
    clock phase that took it. Edge k takes the nearest crossing of the edge clock
    of that phase, edge_clocks[data_phases[k]]. A pair with no such crossing
    within one data step of its middle fails. Returns the crossings and their
    offsets from the middles.
    """
    data_instants = np.asarray(data_instants, dtype=float)
    data_phases = np.asarray(data_phases, dtype=int)
    if data_instants.size < 2 or np.any(np.diff(data_instants) <= 0):
        raise MeasurementError("data sampling instants must rise")
    if data_phases.shape != data_instants.shape:
        raise MeasurementError("one phase is needed for each data sampling instant")
    if np.any(data_phases < 0) or np.any(data_phases >= len(edge_clocks)):
        raise MeasurementError("a data phase has no edge clock")
    middles = 0.5 * (data_instants[:-1] + data_instants[1:])
    steps = np.diff(data_instants)
    instants = np.empty(middles.size)
    for k, middle in enumerate(middles):
        crossings = np.asarray(edge_clocks[data_phases[k]], dtype=float)
        if crossings.size == 0:
            raise MeasurementError(f"edge clock phase {data_phases[k]} has no crossing")
        nearest = crossings[np.argmin(np.abs(crossings - middle))]
        if abs(nearest - middle) > steps[k]:
            raise MeasurementError(f"no edge clock crossing near the edge sample after data sample {k}")
        instants[k] = nearest
    return instants, instants - middles


# eye

def first_postcursor(samples, bits):
    """Least-squares main cursor, first post-cursor and offset of sampled bits."""
    samples = np.asarray(samples, dtype=float)
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if samples.size != symbols.size or samples.size < 4:
        raise MeasurementError("samples and bits must match and hold at least four bits")
    basis = np.column_stack([symbols[1:], symbols[:-1], np.ones(samples.size - 1)])
    (main, h1, offset), *_ = np.linalg.lstsq(basis, samples[1:], rcond=None)
    return main, h1, offset


def dfe_eye(samples, bits, h1):
    """Vertical eye after removing h1 times the previous symbol.

    samples[k] is the differential voltage at the sampling instant of bits[k].
    Returns the eye height in the units of samples, negative when closed.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=np.int8)
    if samples.size != bits.size or samples.size < 2:
        raise MeasurementError("samples and bits must match")
    corrected = samples[1:] - h1 * (2.0 * bits[:-1] - 1.0)
    current = bits[1:]
    if not current.any() or current.all():
        raise MeasurementError("the eye needs both ones and zeros")
    return float(corrected[current == 1].min() - corrected[current == 0].max())


def threshold_eye(samples, bits, previous, plus, minus):
    """Vertical margin of the thresholds that the speculative slicers apply.

    samples[k] is the differential voltage at the sampling instant of bits[k] and
    previous[k] the decided bit before it. Each sample meets the +h1 slicer's
    threshold plus after a decided 1 and the -h1 slicer's threshold minus after a
    decided 0. plus and minus are single values or one value a sample, for lanes
    whose phases apply their own thresholds. Returns the smallest margin of the
    ones minus the largest of the zeros, negative when some sample lies on the
    wrong side.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=np.int8)
    previous = np.asarray(previous, dtype=np.int8)
    if samples.size != bits.size or previous.size != bits.size or samples.size < 2:
        raise MeasurementError("samples, bits and previous bits must match")
    if np.any((bits != 0) & (bits != 1)) or np.any((previous != 0) & (previous != 1)):
        raise MeasurementError("bits must be 0 or 1")
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    for thresholds in (plus, minus):
        if thresholds.ndim > 1 or (thresholds.ndim == 1 and thresholds.size != samples.size):
            raise MeasurementError("thresholds must be one value or one a sample")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise MeasurementError("samples and thresholds must be finite")
    if not bits.any() or bits.all():
        raise MeasurementError("the eye needs both ones and zeros")
    margin = samples - np.where(previous == 1, plus, minus)
    return float(margin[bits == 1].min() - margin[bits == 0].max())


def eye_error_pct(model_eye, lane_eye):
    """Model eye against the transistor lane's, in percent of the lane's."""
    if not (np.isfinite(model_eye) and np.isfinite(lane_eye)):
        raise MeasurementError("eye heights must be finite")
    if lane_eye <= 0:
        raise MeasurementError(f"the transistor eye is closed ({lane_eye:g}), so the model has nothing to match")
    return float(100.0 * abs(model_eye - lane_eye) / lane_eye)


# energy

def energy_per_bit(time, current, vdd, start, stop, bits):
    """Supply energy between start and stop divided by the bits in that window, in joules."""
    if bits <= 0 or stop <= start:
        raise MeasurementError("empty energy window")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("energy window outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return vdd * charge / bits
