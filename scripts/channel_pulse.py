"""Channel pulse check and return loss."""

import os
import sys
from pathlib import Path

import numpy as np

AC_FILE = "channel_ac.txt"
TRAN_FILE = "channel_tran.txt"
CIRCUITS = ("link", "bare")
INPUT_PORT = "bare_input"
TIME_STEP = 1e-12
SOURCE_VOLTS = 1.0
RETURN_LOSS_BAND = (0.1e9, 2e9)


class PulseError(Exception):
    """Raised for missing, garbled or unusable bench data."""


def read_table(path):
    """Read a wrdata table with a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"missing data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise PulseError(f"{path} has no header of vector names")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 16:
        raise PulseError(f"{path} holds only {len(rows)} rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise PulseError(f"{path} line {number} has {len(row)} values for {len(names)} columns")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise PulseError(f"{path} holds a value that is not a number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise PulseError(f"{path} holds a value that is not finite")
    return names, data


def read_ac(path, vectors=CIRCUITS):
    """Return the frequency and each complex vector, by name."""
    names, data = read_table(path)
    frequency = data[:, 0]
    transfers = {}
    for vector in vectors:
        columns = [index for index, name in enumerate(names) if name == vector]
        if len(columns) != 2:
            raise PulseError(f"{path} lacks the real and imaginary columns of {vector}")
        transfers[vector] = data[:, columns[0]] + 1j * data[:, columns[1]]
    return frequency, transfers


def return_loss(frequency, port_voltage, band=RETURN_LOSS_BAND, source=SOURCE_VOLTS):
    """Return the worst return loss in dB over the band and its frequency.

    port_voltage is the voltage at a port driven through its matched source
    resistance by an open-circuit source of the given amplitude, so the
    reflection is 2*V/source - 1. A perfect match reads 200 dB.
    """
    low, high = band
    if len(frequency) != len(port_voltage) or len(frequency) < 2:
        raise PulseError("the port voltage does not fit the frequency grid")
    if frequency[0] > low or frequency[-1] < high:
        raise PulseError(f"the AC grid ({frequency[0] / 1e9:.3g} to {frequency[-1] / 1e9:.3g} GHz) "
                         f"does not cover {low / 1e9:.3g} to {high / 1e9:.3g} GHz")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise PulseError("too few frequency points in the return loss band")
    reflection = np.abs(2 * port_voltage[inside] / source - 1)
    if np.any(reflection > 1 + 1e-9):
        raise PulseError("the port reflects more than it receives, so it is no passive matched port")
    loss = -20 * np.log10(np.maximum(reflection, 1e-10))
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(frequency[inside][worst])


def read_tran(path):
    """Return the time and the (source, output) waveforms of each circuit."""
    names, data = read_table(path)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PulseError(f"{path} time does not rise")
    waveforms = {}
    for circuit in CIRCUITS:
        needed = (f"source_{circuit}", circuit)
        for name in needed:
            if names.count(name) != 1:
                raise PulseError(f"{path} lacks column {name}")
        waveforms[circuit] = tuple(data[:, names.index(name)] for name in needed)
    return time, waveforms


def predicted_response(frequency, transfer, time, source):
    """Convolve the source with the inverse FFT of the transfer.

    The transfer must be sampled on a uniform grid k*df, k = 1, 2 and so on,
    which sets a period of 1/df. The DC bin takes the magnitude of the first
    bin. This drops the microsecond tail of the AC coupling, which a period of
    a few hundred ns would otherwise fold back as an offset, and which the
    transient barely shows in its own window.
    """
    if len(frequency) < 16 or len(transfer) != len(frequency):
        raise PulseError("too few frequency points")
    step = frequency[0]
    expected = step * np.arange(1, len(frequency) + 1)
    if step <= 0 or np.max(np.abs(frequency - expected)) > 1e-6 * step:
        raise PulseError("the AC grid is not uniform from its first point")
    period = 1 / step
    if time[-1] > period:
        raise PulseError(f"the transient ({time[-1] * 1e9:.1f} ns) outlasts the period ({period * 1e9:.1f} ns)")

    count = int(round(period / TIME_STEP))
    grid = np.arange(count) * TIME_STEP
    baseline = source[0]
    excitation = np.interp(grid, time, source - baseline, right=source[-1] - baseline)
    peak_source = np.max(np.abs(source - baseline))
    if peak_source == 0:
        raise PulseError("the source never moves")
    if abs(source[-1] - baseline) > 1e-3 * peak_source:
        raise PulseError("the source does not return to its baseline, so it is no pulse")

    spectrum = np.fft.rfft(excitation)
    response = np.zeros(len(spectrum), dtype=complex)
    bins = min(len(frequency), len(spectrum) - 1)
    response[0] = np.abs(transfer[0])
    response[1:bins + 1] = transfer[:bins]
    output = np.fft.irfft(spectrum * response, count)
    return grid, output


def pulse_error(frequency, transfer, time, source, output):
    """Return the largest difference between transient and prediction, in % of the pulse peak."""
    grid, predicted = predicted_response(frequency, transfer, time, source)
    measured = output - output[0]
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise PulseError("the output never moves")
    difference = np.interp(time, grid, predicted) - measured
    return 100 * np.max(np.abs(difference)) / peak


def worst_error(folder):
    """Return the worst pulse error over the circuits of a bench run, with each circuit's error."""
    folder = Path(folder)
    frequency, transfers = read_ac(folder / AC_FILE)
    time, waveforms = read_tran(folder / TRAN_FILE)
    errors = {}
    for circuit in CIRCUITS:
        source, output = waveforms[circuit]
        errors[circuit] = float(pulse_error(frequency, transfers[circuit], time, source, output))
    return max(errors.values()), errors


def channel_return_loss(folder):
    """Return the channel's worst return loss over the band and its frequency."""
    frequency, vectors = read_ac(Path(folder) / AC_FILE, (INPUT_PORT,))
    return return_loss(frequency, vectors[INPUT_PORT])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_pulse: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"channel_pulse: reading {folder}")
    try:
        worst, errors = worst_error(folder)
        loss, at = channel_return_loss(folder)
    except PulseError as error:
        print(f"channel_pulse: {error}", file=sys.stderr)
        return 1
    for circuit, value in errors.items():
        print(f"channel_pulse: {circuit} differs by {value:.3f}% of its peak")
    low, high = RETURN_LOSS_BAND
    print(f"channel_pulse: worst return loss from {low / 1e9:.1f} to {high / 1e9:.1f} GHz at {at / 1e9:.3f} GHz")
    print(f"pulse_error_pct = {worst:.4g}")
    print(f"return_loss_db = {loss:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
