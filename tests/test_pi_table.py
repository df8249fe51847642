import os

import numpy as np
import pytest

from scripts import pi_glitch_codes, pi_table
from scripts.measure import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = 1e-9
VDD = 1.8


def pulses(time, rising, falling, ramp=20e-12):
    """Piecewise-linear logic waveform whose 50% crossings are exactly the given edges."""
    points = [(time[0], 0.0)]
    for edge, level in sorted([(t, 1) for t in rising] + [(t, 0) for t in falling]):
        points += [(edge - ramp / 2, VDD * (1 - level)), (edge + ramp / 2, VDD * level)]
    points.append((time[-1], points[-1][1]))
    table = np.array(points)
    return np.interp(time, table[:, 0], table[:, 1])


def sweep_record(delays_ps, wrap_ps):
    """Waves of a sweep whose output edge k shows the code applied at edge k-1, like the register.

    Delays are unwrapped, so the output falls behind the reference by one period over the sweep.
    """
    settle = 3
    codes = [0] * settle + list(range(64)) + [0, 0]
    delays = [delays_ps[0]] * settle + list(delays_ps) + [wrap_ps + 1000.0, wrap_ps + 1000.0]
    count = len(codes)
    time = np.arange(0, (count + 2) * PERIOD, 1e-12)
    reference = pulses(time, np.arange(count + 2) * PERIOD, np.arange(count + 2) * PERIOD + PERIOD / 2)
    rising = np.array([k * PERIOD + d * 1e-12 for k, d in enumerate(delays)])
    output = pulses(time, rising, rising + PERIOD / 2)
    # the code changes midway between output edges, so edge k-1 registers the code that edge k shows
    index = np.minimum(np.searchsorted(rising + PERIOD / 2, time, side="right") + 1, count - 1)
    code = np.array(codes, dtype=float)[index]
    return {"time": time, "reference": reference, "data_out": output, "data_code": code,
            "supply": np.full(time.size, VDD)}


def linear(bump=None):
    table = 200.0 + 15.625 * np.arange(64)
    if bump is not None:
        table = table + bump
    return table


def run_of(table, wrap_delay, first_code=0):
    """The 65 delays of a sweep that starts at first_code and ends on it again."""
    table = np.asarray(table, dtype=float)
    order = (first_code + np.arange(65)) % 64
    run = table[order]
    run[-1] = wrap_delay if first_code == 0 else table[first_code]
    return run


# figures from a sweep

def test_known_inl_and_step():
    codes = np.arange(64)
    table = linear(5.0 * np.cos(2 * np.pi * codes / 16))
    inl, min_step, steps = pi_table.figures(0, run_of(table, table[0]), 1000.0)
    # a cosine over four whole periods barely tilts the best-fit line
    assert inl == pytest.approx(5.0 * 0.36, abs=0.1)
    assert min_step == pytest.approx((15.625 - 10 * np.sin(np.pi / 16) * np.sin(7 * np.pi / 16)) * 0.36, abs=0.01)
    assert steps.size == 64
    assert steps[-1] == pytest.approx((15.625 + 5.0 - 5.0 * np.cos(2 * np.pi * 63 / 16)) * 0.36, abs=0.01)


def test_rotated_sweep_gives_the_same_figures():
    codes = np.arange(64)
    table = linear(3.0 * np.sin(2 * np.pi * codes / 21))
    straight = pi_table.figures(0, run_of(table, table[0]), 1000.0)
    rotated = pi_table.figures(16, run_of(table, table[0], 16), 1000.0)
    assert rotated[0] == pytest.approx(straight[0], abs=1e-9)
    assert rotated[1] == pytest.approx(straight[1], abs=1e-9)


def test_wrapped_delays_are_unwrapped():
    table = linear() % 1000.0
    inl, min_step, _ = pi_table.figures(0, run_of(table, 200.0), 1000.0)
    assert inl == pytest.approx(0.0, abs=1e-6)
    assert min_step == pytest.approx(5.625, abs=1e-6)


def test_worst_negative_step_in_either_order():
    first = linear()
    first[11:] -= 18.625
    first[41:] -= 16.625
    second = linear()
    second[11:] -= 16.625
    second[41:] -= 18.625
    for table in (first, second):
        _, min_step, _ = pi_table.figures(0, run_of(table, table[-1] + 15.625 - 1000.0), 1000.0)
        assert min_step == pytest.approx(-3.0 * 0.36, abs=1e-6)


def test_wrap_step_counts():
    table = linear()
    _, min_step, steps = pi_table.figures(0, run_of(table, table[0] - 19.625), 1000.0)
    assert steps[-1] == pytest.approx(-4.0 * 0.36, abs=1e-6)
    assert min_step == steps[-1]


def test_worst_inl_in_either_order():
    low = np.zeros(64)
    low[20], low[50] = 8.0, -12.0
    high = np.zeros(64)
    high[20], high[50] = -12.0, 8.0
    inl_low, _, _ = pi_table.figures(0, run_of(linear(low), 200.0), 1000.0)
    inl_high, _, _ = pi_table.figures(0, run_of(linear(high), 200.0), 1000.0)
    assert inl_low == pytest.approx(inl_high, abs=0.05)
    assert 11.0 * 0.36 < inl_low < 13.0 * 0.36


def test_bad_sweeps_fail():
    with pytest.raises(MeasurementError):
        pi_table.figures(0, np.arange(64.0), 1000.0)
    run = run_of(linear(), 200.0)
    run[5] = np.nan
    with pytest.raises(MeasurementError):
        pi_table.figures(0, run, 1000.0)


# table from waves

def test_sweep_record_gives_the_table():
    codes = np.arange(64)
    delays = linear(4.0 * np.cos(2 * np.pi * codes / 16))
    waves = sweep_record(delays, 200.0 + 4.0)
    first_code, run, period_ps = pi_table.measure_sweep(waves, "data_out", "data_code")
    assert (first_code, period_ps) == (0, pytest.approx(1000.0, abs=0.01))
    assert pi_table.unwrap_ps(run[:64], period_ps) == pytest.approx(delays, abs=0.05)
    assert run[64] == pytest.approx(204.0, abs=0.05)
    inl, min_step, _ = pi_table.figures(first_code, run, period_ps)
    assert inl == pytest.approx(4.0 * 0.36, abs=0.1)
    assert min_step > 0


def test_swapped_reference_and_output_is_not_monotonic():
    waves = sweep_record(linear(), 200.0)
    waves["reference"], waves["data_out"] = waves["data_out"], waves["reference"]
    try:
        first_code, run, period_ps = pi_table.measure_sweep(waves, "data_out", "data_code")
    except MeasurementError:
        return
    _, min_step, _ = pi_table.figures(first_code, run, period_ps)
    assert min_step < 0


def test_record_without_full_sweep_fails():
    waves = sweep_record(linear(), 200.0)
    waves["data_code"] = np.minimum(waves["data_code"], 62)
    with pytest.raises(MeasurementError):
        pi_table.measure_sweep(waves, "data_out", "data_code")


def test_table_file_lists_every_code(tmp_path):
    table = linear()
    path = tmp_path / "table.txt"
    pi_table.write_table(str(path), 16, run_of(table % 1000.0, 200.0, 16), 1000.0)
    rows = np.loadtxt(path)
    assert rows.shape == (64, 2)
    assert rows[:, 1] == pytest.approx(table, abs=0.01)


# files

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        pi_table.read_waves(str(tmp_path / "absent.txt"), ["reference"])
    with pytest.raises(MeasurementError):
        pi_table.read_waves(os.path.join(CASES, "pi_waves_garbled.txt"), ["reference", "data_out"])
    with pytest.raises(MeasurementError):
        pi_table.read_waves(os.path.join(CASES, "pi_waves_short.txt"), ["reference", "data_out"])


def test_main_fails_without_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_table.main(["pi_table.py", "table"]) == 1
    assert pi_table.main(["pi_table.py", "runts"]) == 1
    assert pi_table.main(["pi_table.py"]) == 2


# output pulses

def clock_like(time, extra_rising=(), extra_falling=(), drop=()):
    rising = [k * PERIOD + 300e-12 for k in range(20) if k not in drop]
    falling = [k * PERIOD + 800e-12 for k in range(20) if k not in drop]
    return pulses(time, sorted(rising + list(extra_rising)), sorted(falling + list(extra_falling)))


def test_clean_clock_has_no_faults():
    time = np.arange(0, 20e-9, 1e-12)
    assert pi_table.pulse_faults(time, clock_like(time), VDD / 2, 2e-9, 1000.0) == 0


def test_runt_and_missing_edge_are_counted():
    time = np.arange(0, 20e-9, 1e-12)
    runt = clock_like(time, extra_rising=[5.5e-9], extra_falling=[5.6e-9])
    narrow = pi_table.narrow_pulses(time, runt, VDD, 2e-9)
    assert narrow.size >= 1
    assert np.all((narrow > 5.2e-9) & (narrow < 5.9e-9))
    missing = clock_like(time, drop=[9])
    assert pi_table.pulse_faults(time, missing, VDD / 2, 2e-9, 1000.0) >= 1


# narrow pulses of any height

SLOW = 4e-9


def clock_with(time, shapes):
    """Clock of 2 ns phases (rising at 300 ps) plus triangular bumps given as (centre, height, base)."""
    count = int(time[-1] / SLOW) + 1
    wave = pulses(time, np.arange(count) * SLOW + 300e-12, np.arange(count) * SLOW + 2.3e-9)
    for centre, height, base in shapes:
        wave = wave + height * np.clip(1 - np.abs(time - centre) / (base / 2), 0, None)
    return wave


def test_clean_clock_has_no_narrow_pulses():
    time = np.arange(0, 20e-9, 1e-12)
    assert pi_table.narrow_pulses(time, clock_like(time), VDD, 2e-9).size == 0
    assert pi_table.narrow_pulses(time, clock_with(time, []), VDD, 2e-9).size == 0


def test_runt_that_never_reaches_half_supply_is_counted():
    time = np.arange(0, 20e-9, 1e-12)
    # 0.6 V high and 200 ps wide at its half height, inside a low phase
    wave = clock_with(time, [(7.3e-9, 0.6, 400e-12)])
    assert pi_table.pulse_faults(time, wave, VDD / 2, 2e-9, SLOW * 1e12) == 0
    narrow = pi_table.narrow_pulses(time, wave, VDD, 2e-9)
    assert narrow == pytest.approx([7.3e-9 - 100e-12], abs=2e-12)


def test_runt_that_just_reaches_half_supply_is_counted():
    time = np.arange(0, 20e-9, 1e-12)
    wave = clock_with(time, [(11.3e-9, VDD / 2, 300e-12)])
    narrow = pi_table.narrow_pulses(time, wave, VDD, 2e-9)
    assert narrow == pytest.approx([11.3e-9 - 75e-12], abs=2e-12)


def test_notch_in_a_high_phase_is_counted():
    time = np.arange(0, 20e-9, 1e-12)
    wave = clock_with(time, [(9.3e-9, -0.5, 200e-12)])
    narrow = pi_table.narrow_pulses(time, wave, VDD, 2e-9)
    assert narrow == pytest.approx([9.3e-9 - 50e-12], abs=2e-12)


def test_width_is_taken_at_half_height():
    time = np.arange(0, 20e-9, 1e-12)
    # half-height widths of 280 ps and 320 ps, in both orders
    for first, second in ((560e-12, 640e-12), (640e-12, 560e-12)):
        wave = clock_with(time, [(7.3e-9, 0.8, first), (11.3e-9, 0.8, second)])
        starts, widths = pi_table.pulse_widths(time, wave, 0.1 * VDD)
        bumps = widths < 500.0
        assert widths[bumps] == pytest.approx([first / 2 * 1e12, second / 2 * 1e12], abs=2.0)
        narrow = pi_table.narrow_pulses(time, wave, VDD, 2e-9)
        expected = 7.3e-9 - 140e-12 if first < second else 11.3e-9 - 140e-12
        assert narrow == pytest.approx([expected], abs=2e-12)


def test_wide_pulses_and_small_ripple_are_not_counted():
    time = np.arange(0, 20e-9, 1e-12)
    # a 0.6 V bump 400 ps wide at its half height, and 100 mV of ripple 50 ps wide
    wave = clock_with(time, [(7.3e-9, 0.6, 800e-12), (9.3e-9, -0.1, 100e-12), (11.3e-9, 0.1, 100e-12)])
    assert pi_table.narrow_pulses(time, wave, VDD, 2e-9).size == 0
    starts, widths = pi_table.pulse_widths(time, clock_like(time), 0.1 * VDD)
    assert widths == pytest.approx(np.full(widths.size, 500.0), abs=1.0)


def test_garbled_pulse_records_fail():
    time = np.arange(0, 4e-9, 1e-12)
    wave = clock_like(time)
    broken = wave.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasurementError):
        pi_table.narrow_pulses(time, broken, VDD, 0.0)
    with pytest.raises(MeasurementError):
        pi_table.narrow_pulses(time, wave[:-1], VDD, 0.0)
    with pytest.raises(MeasurementError):
        pi_table.narrow_pulses(time, wave, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        pi_table.read_waves(os.path.join(CASES, "pi_glitch_waves_garbled.txt"), ["reference", "output"])


def test_runts_main_reads_the_glitch_record(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 14e-9, 2e-12)
    reference = pulses(time, np.arange(14) * PERIOD, np.arange(14) * PERIOD + PERIOD / 2)
    clean = pulses(time, np.arange(14) * PERIOD + 400e-12, np.arange(14) * PERIOD + 900e-12)
    runt = pulses(time, sorted(list(np.arange(14) * PERIOD + 400e-12) + [8.95e-9]),
                  sorted(list(np.arange(14) * PERIOD + 900e-12) + [9.05e-9]))
    table = np.column_stack([time, reference, runt, clean, np.full(time.size, VDD)])
    path = tmp_path / pi_table.GLITCH_WAVES
    np.savetxt(path, table, header="time reference output output_b supply", comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_table.main(["pi_table.py", "runts"]) == 0
    printed = capsys.readouterr().out
    count = int(printed.split("runts = ")[1].split()[0])
    # the 100 ps runt and the 50 ps low phase before it, and the two periods that it splits
    assert count == 4
    assert "output_narrow_pulses = 2" in printed
    assert "output_edge_faults = 2" in printed
    assert "output_b_narrow_pulses = 0" in printed


# glitch bench code steps

def test_glitch_steps_cross_each_boundary_forty_times_each_way():
    codes = pi_glitch_codes.sequence()
    pi_glitch_codes.check(codes)
    steps = list(zip(codes, codes[1:]))
    # 40 steps each way in the sweep, and one more up on the way to the next boundary
    for lower, upper in pi_glitch_codes.BOUNDARIES:
        assert steps.count((lower, upper)) == 41
        assert steps.count((upper, lower)) == 40
    # one whole period against the register edge, in steps of 25 ps
    assert 2 * pi_glitch_codes.STEP_PS - 2000.0 == pytest.approx(25.0)


def test_glitch_step_check_rejects_multi_bit_steps():
    pi_glitch_codes.check([31, 32, 31])
    with pytest.raises(ValueError):
        pi_glitch_codes.check([3, 1])
    with pytest.raises(ValueError):
        pi_glitch_codes.check([63, 0, 2])


def test_glitch_deck_holds_the_generated_sources():
    with open(pi_glitch_codes.DECK) as handle:
        text = handle.read()
    lines = pi_glitch_codes.block(pi_glitch_codes.sequence())
    assert pi_glitch_codes.replace_block(text, lines) == text
    # bit 5 of the Gray code moves only at 31/32 and 63/0, 81 times each, one point at vdd a change
    source = text.split("Vcode5 ")[1].split("+ )")[0]
    assert source.count("{vdd}") == 2 * 81
