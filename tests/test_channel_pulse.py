import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts.channel_pulse import PulseError, channel_return_loss, main, read_tran, return_loss, worst_error
from scripts.pwl import driver_points

CASES = Path(__file__).parent / "cases"
FREQUENCY = 5e6 * np.arange(1, 4001)
TIME_CONSTANTS = {"link": 150e-12, "bare": 300e-12}
INPUT_LOAD = 75.0


def pulse_source():
    positive, negative = driver_points([1], common_mode=0.0, settle=1e-9, idle_after=True)
    return [(time, p - n) for (time, p), (_, n) in zip(positive, negative)]


def low_pass_response(points, time, time_constant):
    """Exact output of a first-order low-pass for a piecewise-linear input."""
    output = np.full_like(time, points[0][1])
    slopes = [0.0]
    for (time0, volts0), (time1, volts1) in zip(points, points[1:]):
        slopes.append((volts1 - volts0) / (time1 - time0))
    slopes.append(0.0)
    for (corner, _), before, after in zip(points, slopes[:-1], slopes[1:]):
        elapsed = np.clip(time - corner, 0, None)
        output += (after - before) * (elapsed - time_constant * (1 - np.exp(-elapsed / time_constant)))
    return output


def port_voltage(frequency, load):
    """Voltage across a load driven by 1 V through 50 ohm."""
    load = np.broadcast_to(np.asarray(load, dtype=complex), np.shape(frequency))
    return load / (load + 50.0)


def write_case(folder, scale=None, shift=None):
    """Write bench files for two RC low-passes, optionally spoiling one circuit's output."""
    scale = scale or {}
    shift = shift or {}
    folder.mkdir(parents=True, exist_ok=True)
    points = pulse_source()
    time = np.union1d(np.arange(0, 100e-9, 3e-12), [point[0] for point in points])
    ac_columns = [FREQUENCY]
    tran_columns = [time]
    source = np.interp(time, *zip(*points))
    for circuit, time_constant in TIME_CONSTANTS.items():
        transfer = 1 / (1 + 2j * np.pi * FREQUENCY * time_constant)
        ac_columns += [transfer.real, transfer.imag]
        output = low_pass_response(points, time - shift.get(circuit, 0.0), time_constant)
        tran_columns += [source, scale.get(circuit, 1.0) * output]
    port = port_voltage(FREQUENCY, INPUT_LOAD)
    ac_columns += [port.real, port.imag]
    np.savetxt(folder / "channel_ac.txt", np.column_stack(ac_columns), fmt="%.10e",
               header="frequency link link bare bare bare_input bare_input", comments="")
    np.savetxt(folder / "channel_tran.txt", np.column_stack(tran_columns), fmt="%.10e",
               header="time source_link link source_bare bare", comments="")
    return folder


def test_low_pass_matches(tmp_path):
    worst, errors = worst_error(write_case(tmp_path))
    print(f"RC low-pass pulse errors: {errors}")
    assert worst < 0.3


@pytest.mark.parametrize("spoiled,intact", [("link", "bare"), ("bare", "link")])
def test_doubled_output_is_worst(tmp_path, spoiled, intact):
    worst, errors = worst_error(write_case(tmp_path, scale={spoiled: 2.0}))
    print(f"{spoiled} doubled: {errors}")
    assert errors[spoiled] == pytest.approx(50.0, abs=1.0)
    assert errors[intact] < 0.3
    assert worst == errors[spoiled]


def test_inverted_output_fails(tmp_path):
    worst, _ = worst_error(write_case(tmp_path, scale={"link": -1.0}))
    assert worst == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("spoiled", ["link", "bare"])
def test_shifted_output_fails(tmp_path, spoiled):
    worst, errors = worst_error(write_case(tmp_path, shift={spoiled: 500e-12}))
    print(f"{spoiled} one UI late: {errors}")
    assert worst > 50
    assert worst == errors[spoiled]


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_case(tmp_path)))
    assert main([]) == 0
    lines = [line for line in capsys.readouterr().out.split("\n") if line.startswith("pulse_error_pct = ")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) < 0.3


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) != 0
    assert main([str(tmp_path / "absent")]) != 0
    write_case(tmp_path)
    (tmp_path / "channel_ac.txt").unlink()
    assert main([str(tmp_path)]) != 0


def test_garbled_value_fails(tmp_path):
    with pytest.raises(PulseError):
        read_tran(CASES / "channel_garbled_tran.txt")
    write_case(tmp_path)
    shutil.copy(CASES / "channel_garbled_tran.txt", tmp_path / "channel_tran.txt")
    assert main([str(tmp_path)]) != 0


def test_truncated_and_wrong_files_fail(tmp_path):
    write_case(tmp_path)
    tran = tmp_path / "channel_tran.txt"
    text = tran.read_text()
    tran.write_text(text[:len(text) // 2].rsplit(" ", 1)[0])
    assert main([str(tmp_path)]) != 0

    write_case(tmp_path)
    ac = tmp_path / "channel_ac.txt"
    ac.write_text(ac.read_text().replace("frequency link link bare bare", "frequency link link other other"))
    assert main([str(tmp_path)]) != 0

    write_case(tmp_path)
    rows = ac.read_text().split("\n")
    del rows[100]
    ac.write_text("\n".join(rows))
    with pytest.raises(PulseError, match="not uniform"):
        worst_error(tmp_path)


def test_step_is_no_pulse(tmp_path):
    write_case(tmp_path)
    tran = tmp_path / "channel_tran.txt"
    data = np.loadtxt(tran, skiprows=1)
    data[:, 1] = np.where(data[:, 0] > 1e-9, 0.8, 0.0)
    np.savetxt(tran, data, fmt="%.10e", header="time source_link link source_bare bare", comments="")
    with pytest.raises(PulseError, match="baseline"):
        worst_error(tmp_path)


# return loss

@pytest.mark.parametrize("load,expected", [(75.0, 13.979), (50.0 * 1.1 / 0.9, 20.0), (50.0 * 0.9 / 1.1, 20.0),
                                           (25.0, 9.542)])
def test_resistor_return_loss(load, expected):
    frequency = np.linspace(5e6, 3e9, 600)
    loss, _ = return_loss(frequency, port_voltage(frequency, load))
    print(f"{load:.2f} ohm: {loss:.3f} dB")
    assert loss == pytest.approx(expected, abs=0.01)


def test_inductor_worst_at_top_of_band():
    frequency = np.linspace(5e6, 3e9, 600)
    inductance = 1e-9
    load = 50 + 2j * np.pi * frequency * inductance
    loss, at = return_loss(frequency, port_voltage(frequency, load))
    reactance = 2 * np.pi * 2e9 * inductance
    expected = -20 * np.log10(reactance / abs(100 + 1j * reactance))
    print(f"series 1 nH: {loss:.3f} dB at {at / 1e9:.3f} GHz")
    assert at == pytest.approx(2e9)
    assert loss == pytest.approx(expected, abs=0.01)


def test_capacitor_worst_at_bottom_of_band():
    frequency = np.linspace(5e6, 3e9, 600)
    capacitance = 100e-12
    load = 50 + 1 / (2j * np.pi * frequency * capacitance)
    loss, at = return_loss(frequency, port_voltage(frequency, load))
    reactance = 1 / (2 * np.pi * 0.1e9 * capacitance)
    expected = -20 * np.log10(reactance / abs(100 - 1j * reactance))
    print(f"series 100 pF: {loss:.3f} dB at {at / 1e9:.3f} GHz")
    assert at == pytest.approx(0.1e9)
    assert loss == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first,second", [(0.3e9, 1.7e9), (1.7e9, 0.3e9)])
def test_worst_of_two_dips(first, second):
    frequency = np.linspace(5e6, 3e9, 600)
    load = np.full(frequency.shape, 50.0, dtype=complex)
    load[np.argmin(np.abs(frequency - first))] = 75.0
    load[np.argmin(np.abs(frequency - second))] = 60.0
    loss, at = return_loss(frequency, port_voltage(frequency, load))
    assert loss == pytest.approx(13.979, abs=0.01)
    assert at == pytest.approx(frequency[np.argmin(np.abs(frequency - first))])


def test_reflections_outside_band_ignored():
    frequency = np.linspace(5e6, 3e9, 600)
    load = np.full(frequency.shape, 60.0, dtype=complex)
    load[(frequency < 0.1e9) | (frequency > 2e9)] = 500.0
    loss, _ = return_loss(frequency, port_voltage(frequency, load))
    assert loss == pytest.approx(-20 * np.log10(10 / 110), abs=0.01)


def test_short_grid_and_active_port_fail():
    frequency = np.linspace(0.2e9, 3e9, 600)
    with pytest.raises(PulseError, match="does not cover"):
        return_loss(frequency, port_voltage(frequency, 60.0))
    frequency = np.linspace(5e6, 1.5e9, 600)
    with pytest.raises(PulseError, match="does not cover"):
        return_loss(frequency, port_voltage(frequency, 60.0))
    frequency = np.linspace(5e6, 3e9, 600)
    with pytest.raises(PulseError, match="passive"):
        return_loss(frequency, 2 * port_voltage(frequency, 60.0))


def test_main_prints_return_loss(tmp_path, capsys):
    assert main([str(write_case(tmp_path))]) == 0
    lines = [line for line in capsys.readouterr().out.split("\n") if line.startswith("return_loss_db = ")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) == pytest.approx(13.98, abs=0.01)


def test_missing_input_port_fails(tmp_path):
    write_case(tmp_path)
    ac = tmp_path / "channel_ac.txt"
    data = np.loadtxt(ac, skiprows=1)
    np.savetxt(ac, data[:, :5], fmt="%.10e", header="frequency link link bare bare", comments="")
    with pytest.raises(PulseError, match="bare_input"):
        channel_return_loss(tmp_path)
    assert main([str(tmp_path)]) != 0
