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
    table = np.column_stack([time, reference, runt, clean, np.full(time.size, VDD)]
                            + [np.zeros(time.size)] * 12)
    path = tmp_path / pi_table.GLITCH_WAVES
    np.savetxt(path, table, header=" ".join(["time", "reference", "output", "output_b", "supply", *PORTS, *HELD]),
               comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the record holds no code step, so the runts are printed and the step measurement fails
    assert pi_table.main(["pi_table.py", "runts"]) == 1
    printed = capsys.readouterr().out
    count = int(printed.split("runts = ")[1].split()[0])
    # the 100 ps runt and the 50 ps low phase before it, and the two periods that it splits
    assert count == 4
    assert "output_narrow_pulses = 2" in printed
    assert "output_edge_faults = 2" in printed
    assert "output_b_narrow_pulses = 0" in printed
    assert "edge_step_ps" not in printed


# code steps against the register edge

PORTS = [f"port{bit}" for bit in range(5, -1, -1)]
HELD = [f"register{bit}" for bit in range(5, -1, -1)]
LEAD_PS = 150.0
DELAY_PS = 400.0
SHIFT_PS = 18.0


def gray_bits(time, changes, codes, ramp=20e-12):
    """Six Gray code bit waveforms that hold codes[k] from changes[k] on, highest bit first."""
    waves = []
    for bit in range(5, -1, -1):
        levels = [((pi_glitch_codes.gray(code) >> bit) & 1) * VDD for code in codes]
        points = [(time[0], levels[0])]
        for instant, before, after in zip(changes[1:], levels, levels[1:]):
            if before != after:
                points += [(instant - ramp / 2, before), (instant + ramp / 2, after)]
        points.append((time[-1], points[-1][1]))
        table = np.array(points)
        waves.append(np.interp(time, table[:, 0], table[:, 1]))
    return waves


def register_record(steps, periods, shift_ps=SHIFT_PS):
    """Waves of a register that samples the port LEAD_PS before each rising output edge.

    steps are (time in s, binary code) from time 0. The output rises DELAY_PS plus shift_ps for each code
    of the code held after each reference edge, and the register output follows its edge by 80 ps.
    """
    time = np.arange(0, periods * PERIOD, 2e-12)
    step_times = np.array([instant for instant, _ in steps])
    held, rising, loads, codes = steps[0][1], [], [0.0], [steps[0][1]]
    for period in range(periods - 1):
        edge = period * PERIOD + (DELAY_PS + shift_ps * held) * 1e-12
        rising.append(edge)
        port = steps[np.searchsorted(step_times, edge - LEAD_PS * 1e-12) - 1][1]
        if port != held:
            held = port
            loads.append(edge + 80e-12)
            codes.append(held)
    rising = np.array(rising)
    waves = {"time": time, "supply": np.full(time.size, VDD),
             "reference": pulses(time, np.arange(periods) * PERIOD, np.arange(periods) * PERIOD + PERIOD / 2),
             "output": pulses(time, rising, rising + PERIOD / 2)}
    waves["output_b"] = waves["output"].copy()
    for name, wave in zip(PORTS, gray_bits(time, [0.0] + list(step_times[1:]), [code for _, code in steps])):
        waves[name] = wave
    for name, wave in zip(HELD, gray_bits(time, loads, codes)):
        waves[name] = wave
    return waves


def alternate(lower, upper, up_skews, down_skews, shift_ps=SHIFT_PS):
    """Steps that alternate between two codes two periods apart, each at a skew against the sampling instant.

    A skew is taken against the sampling instant of the code in force, so the moving output edge is part
    of the answer. A positive skew misses that instant and is loaded a period later.
    """
    steps = [(0.0, lower)]
    for index, (up, down) in enumerate(zip(up_skews, down_skews)):
        for offset, (held, after, skew) in enumerate(((lower, upper, up), (upper, lower, down))):
            period = 4 + 4 * index + 2 * offset
            instant = period * 1000.0 + DELAY_PS + shift_ps * held - LEAD_PS + skew
            steps.append((instant * 1e-12, after))
    return steps


UP_SKEWS = [-330.0, -250.0, -170.0, -110.0, -90.0, -70.0, -50.0, -30.0, -10.0, 10.0, 30.0, 65.0, 85.0, 105.0,
            125.0, 250.0, 400.0]
DOWN_SKEWS = [skew + 3.0 for skew in UP_SKEWS[::-1]]


def test_code_steps_follow_the_gray_bits():
    time = np.arange(0, 10e-9, 1e-12)
    changes = [0.0, 2.0e-9, 4.5e-9, 7.25e-9]
    bits = gray_bits(time, changes, [31, 32, 33, 32])
    instants, before, after = pi_table.code_steps(time, bits, VDD / 2)
    assert instants == pytest.approx(changes[1:], abs=1e-13)
    assert list(before) == [31, 32, 33]
    assert list(after) == [32, 33, 32]
    assert [pi_table.binary(pi_glitch_codes.gray(code)) for code in range(64)] == list(range(64))


def test_skews_are_taken_against_the_moving_register_edge(monkeypatch):
    monkeypatch.setattr(pi_table, "BOUNDARIES", [(15, 16)])
    steps = alternate(15, 16, UP_SKEWS, DOWN_SKEWS)
    waves = register_record(steps, 4 + 4 * len(UP_SKEWS) + 4)
    results = pi_table.edge_steps(waves, VDD / 2, 1000.0)
    instant, across, step, count, untaken, nearest_instant, nearest_step = results[(15, 16)]
    # the register samples 150 ps ahead of its edge, the -10 and +10 steps straddle it, 35 ps is the widest
    assert instant == pytest.approx(-LEAD_PS, abs=1.0)
    assert across == pytest.approx(20.0, abs=1.0)
    assert step == pytest.approx(35.0, abs=1.0)
    assert (count, untaken) == (len(UP_SKEWS), 0)
    # every step comes two periods after a load, so the nearest edge is the edge of the code in force
    assert nearest_instant == pytest.approx(-LEAD_PS, abs=1.0)
    assert nearest_step == pytest.approx(35.0, abs=1.0)
    instant, across, step, count, untaken, nearest_instant, nearest_step = results[(16, 15)]
    assert instant == pytest.approx(-LEAD_PS + 3.0, abs=1.0)
    assert step == pytest.approx(35.0, abs=1.0)
    assert nearest_step == pytest.approx(35.0, abs=1.0)


def follow_late(first, second, shift_ps):
    """Steps first to second and back, where the back steps 50 to 150 ps after the instant follow a late load.

    The back steps sit 20 ps apart from -130 to 150 ps against the instant of the code in force, then 300 to
    420 ps. Those from 50 ps on come one period after a step to second taken 10 ps late, so the output edge
    nearest to them is still set by first. Every other step comes two periods after the one before.
    """
    back = list(np.arange(-130.0, 151.0, 20.0)) + list(np.arange(300.0, 421.0, 20.0))
    ahead = iter(np.arange(-150.0, 151.0, 20.0))
    steps, period = [(0.0, first)], 4
    for skew in back:
        late = 40.0 < skew < 200.0
        forth = 10.0 if late else next(ahead)
        for held, after, offset, target in ((first, second, 0, forth), (second, first, 1 if late else 2, skew)):
            instant = (period + offset) * 1000.0 + DELAY_PS + shift_ps * held - LEAD_PS + target
            steps.append((instant * 1e-12, after))
        period += 4
    return steps, period + 4


def test_steps_after_a_late_load_are_taken_against_the_older_edge(monkeypatch):
    monkeypatch.setattr(pi_table, "BOUNDARIES", [(15, 16)])
    for first, second, shift_ps in ((15, 16, SHIFT_PS), (16, 15, -SHIFT_PS)):
        steps, periods = follow_late(first, second, shift_ps)
        results = pi_table.edge_steps(register_record(steps, periods, shift_ps), VDD / 2, 1000.0)
        instant, _, step, count, untaken, nearest_instant, nearest_step = results[(second, first)]
        assert (count, untaken) == (22, 0)
        assert instant == pytest.approx(-LEAD_PS, abs=1.0)
        assert step == pytest.approx(20.0, abs=1.0)
        # the back steps from 50 ps on move 18 ps later against the older edge, leaving 30 to 68 ps empty
        assert nearest_instant == pytest.approx(-LEAD_PS, abs=1.0)
        assert nearest_step == pytest.approx(20.0 + SHIFT_PS, abs=1.0)
        assert results[(first, second)][2] == pytest.approx(20.0, abs=1.0)
        assert results[(first, second)][6] == pytest.approx(20.0, abs=1.0)
        assert pi_table.largest_edge_step(results, column=6) == (pytest.approx(38.0, abs=1.0), (second, first))
        assert pi_table.largest_edge_step(results)[0] == pytest.approx(20.0, abs=1.0)


def test_nearest_skews_known_answer():
    edges = np.array([0.4, 1.4, 2.4, 3.4]) * 1e-9
    steps = np.array([1.25, 2.3, 2.95]) * 1e-9
    taken = np.array([1.45, 3.45, 3.45]) * 1e-9
    skews, first = pi_table.nearest_skews(steps, taken, edges)
    # 150, 100 and 450 ps ahead of the 1.4, 2.4 and 3.4 ns edges, and the second waits for the 3.4 ns edge
    assert skews == pytest.approx([-150.0, -100.0, -450.0], abs=1e-6)
    assert list(first) == [True, False, True]
    # a step never taken is left out, and one taken two edges later fails
    skews, first = pi_table.nearest_skews(steps, np.array([1.45e-9, np.nan, 3.45e-9]), edges)
    assert skews == pytest.approx([-150.0, -450.0], abs=1e-6)
    with pytest.raises(MeasurementError):
        pi_table.nearest_skews(steps[:1], np.array([3.45e-9]), edges)


def test_overtaken_step_is_counted_and_left_out(monkeypatch):
    monkeypatch.setattr(pi_table, "BOUNDARIES", [(15, 16)])
    steps = alternate(15, 16, UP_SKEWS, DOWN_SKEWS)
    # a 16 held for 600 ps between two sampling instants never reaches the register
    held = 74 * 1000.0 + DELAY_PS + SHIFT_PS * 15 - LEAD_PS
    steps += [((held + 200.0) * 1e-12, 16), ((held + 800.0) * 1e-12, 15)]
    waves = register_record(steps, 78)
    results = pi_table.edge_steps(waves, VDD / 2, 1000.0)
    assert results[(15, 16)][3:5] == (len(UP_SKEWS), 1)
    assert results[(16, 15)][3:5] == (len(UP_SKEWS), 1)


def test_sweep_steps_known_answer_and_factor_of_two():
    skews = np.array([-400.0, -330.0, -300.0, -250.0, -160.0, -140.0, -100.0, 0.0, 200.0])
    first = skews < -200.0
    instant, across, step = pi_table.sweep_steps(skews, first, 1000.0, 100.0)
    # -250 is the last step its nearest edge took, -160 the first that waited for the next edge
    assert instant == pytest.approx(-205.0, abs=1e-9)
    assert across == pytest.approx(90.0, abs=1e-9)
    assert step == pytest.approx(90.0, abs=1e-9)
    instant, across, step = pi_table.sweep_steps(skews * 2, first, 2000.0, 100.0)
    assert (instant, across, step) == (pytest.approx(-410.0), pytest.approx(180.0), pytest.approx(180.0))
    # a wider window reaches the gap from 200 round the period to -400
    assert pi_table.sweep_steps(skews, first, 1000.0, 300.0)[2] == pytest.approx(400.0, abs=1e-9)


def test_edge_delays_follow_the_held_code_and_ignore_a_moved_edge():
    reference = np.arange(40) * PERIOD
    codes = np.array([15] * 20 + [16] * 20)
    edges = reference + (DELAY_PS + SHIFT_PS * codes) * 1e-12
    edges[25] += 13e-12
    delays = pi_table.edge_delays(edges, reference, codes, 1000.0)
    assert delays[15] == pytest.approx(DELAY_PS + 15 * SHIFT_PS, abs=1e-6)
    assert delays[16] == pytest.approx(DELAY_PS + 16 * SHIFT_PS, abs=1e-6)
    # delays that wrap around the period
    wrapped = pi_table.edge_delays(reference + np.where(np.arange(40) % 2, 995e-12, 1003e-12), reference,
                                   np.zeros(40, dtype=int), 1000.0)
    assert wrapped[0] % 1000.0 == pytest.approx(999.0, abs=1e-6)


def test_largest_edge_step_in_either_order():
    for first, second in ((12.0, 31.0), (31.0, 12.0)):
        results = {(15, 16): (-150.0, 10.0, first, 40, 0, -150.0, second + 5.0),
                   (16, 15): (-140.0, 10.0, second, 40, 0, -140.0, first + 5.0)}
        step, pair = pi_table.largest_edge_step(results)
        assert step == 31.0
        assert pair == ((15, 16) if first > second else (16, 15))
        step, pair = pi_table.largest_edge_step(results, column=6)
        assert step == 36.0
        assert pair == ((16, 15) if first > second else (15, 16))


def test_bad_step_records_fail(monkeypatch):
    monkeypatch.setattr(pi_table, "BOUNDARIES", [(15, 16)])
    with pytest.raises(MeasurementError):
        pi_table.sweep_steps([-100.0, -50.0], [True, False], 1000.0)
    with pytest.raises(MeasurementError):
        pi_table.sweep_steps([-100.0, -50.0, np.nan], [True, False, False], 1000.0)
    with pytest.raises(MeasurementError):
        pi_table.sweep_steps([-100.0, -50.0, -10.0], [True, True], 1000.0)
    # steps that never straddle the sampling instant
    with pytest.raises(MeasurementError):
        pi_table.sweep_steps([-300.0, -250.0, -200.0], [True, True, True], 1000.0)
    with pytest.raises(MeasurementError):
        pi_table.largest_edge_step({})
    # a record without the tested code steps
    waves = register_record(alternate(31, 32, UP_SKEWS[:3], DOWN_SKEWS[:3]), 20)
    with pytest.raises(MeasurementError):
        pi_table.edge_steps(waves, VDD / 2, 1000.0)
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        pi_table.code_steps(time, [np.zeros(time.size - 1)] * 6, VDD / 2)


def test_glitch_record_without_code_columns_fails(tmp_path, monkeypatch):
    time = np.arange(0, 4e-9, 2e-12)
    table = np.column_stack([time] + [np.zeros(time.size)] * 4)
    np.savetxt(tmp_path / pi_table.GLITCH_WAVES, table, header="time reference output output_b supply", comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_table.main(["pi_table.py", "runts"]) == 1


def test_runts_main_prints_the_edge_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pi_table, "BOUNDARIES", [(15, 16)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = ["reference", "output", "output_b", "supply", *PORTS, *HELD]
    for skews, status, figure in ((UP_SKEWS[:9] + [-5.0, 10.0, 30.0, 50.0, 70.0, 90.0, 110.0, 130.0], 0, 20.0),
                                  (UP_SKEWS, 1, 35.0)):
        steps = alternate(15, 16, skews, [skew + 3.0 for skew in skews[::-1]])
        waves = register_record(steps, 4 + 4 * len(skews) + 4)
        table = np.column_stack([waves["time"]] + [waves[name] for name in names])
        np.savetxt(tmp_path / pi_table.GLITCH_WAVES, table, header=" ".join(["time", *names]), comments=" ")
        assert pi_table.main(["pi_table.py", "runts"]) == status
        printed = capsys.readouterr().out
        assert float(printed.split("\nedge_step_ps = ")[1].split()[0]) == pytest.approx(figure, abs=1.0)
        assert float(printed.split("nearest_edge_step_ps = ")[1].split()[0]) == pytest.approx(figure, abs=1.0)
        assert "runts = 0" in printed


def test_runts_main_fails_on_the_nearest_edge_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pi_table, "BOUNDARIES", [(15, 16)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = ["reference", "output", "output_b", "supply", *PORTS, *HELD]
    steps, periods = follow_late(15, 16, SHIFT_PS)
    waves = register_record(steps, periods)
    table = np.column_stack([waves["time"]] + [waves[name] for name in names])
    np.savetxt(tmp_path / pi_table.GLITCH_WAVES, table, header=" ".join(["time", *names]), comments=" ")
    assert pi_table.main(["pi_table.py", "runts"]) == 1
    captured = capsys.readouterr()
    assert float(captured.out.split("\nedge_step_ps = ")[1].split()[0]) == pytest.approx(20.0, abs=1.0)
    assert float(captured.out.split("nearest_edge_step_ps = ")[1].split()[0]) == pytest.approx(38.0, abs=1.0)
    assert "16 to 15 steps are" in captured.err


# glitch bench code steps

def test_glitch_steps_cross_each_boundary_at_every_target_skew():
    steps = pi_glitch_codes.schedule()
    pi_glitch_codes.check(steps)
    targets = np.sort(np.array(pi_glitch_codes.targets()) % 1000.0)
    pairs = list(zip(steps, steps[1:]))
    for lower, upper in pi_glitch_codes.BOUNDARIES:
        for before, after in ((lower, upper), (upper, lower)):
            # each direction visits every target skew once, against the sampling instant of the code in force
            skews = [(time - pi_glitch_codes.sample_ps(before)) % 1000.0
                     for (_, old), (time, new) in pairs if (old, new) == (before, after)]
            # one more step up leaves each boundary
            assert len(skews) == len(targets) + (before == lower)
            found = np.sort(skews[:len(targets)])
            assert found == pytest.approx(targets, abs=1e-6)


def test_glitch_targets_cover_the_period():
    targets = np.sort(np.array(pi_glitch_codes.targets()))
    steps = np.diff(np.concatenate([targets, [targets[0] + 1000.0]]))
    low, high = pi_glitch_codes.WINDOW_PS
    inside = (targets >= low) & (targets < high)
    assert steps[inside] == pytest.approx(pi_glitch_codes.FINE_STEP_PS, abs=1e-9)
    assert steps.max() <= pi_glitch_codes.COARSE_STEP_PS
    assert steps.sum() == pytest.approx(1000.0, abs=1e-9)


def test_glitch_step_check_rejects_bad_steps():
    pi_glitch_codes.check([(0.0, 31), (5000.0, 32), (7000.0, 31)])
    with pytest.raises(ValueError):
        pi_glitch_codes.check([(0.0, 3), (5000.0, 1)])
    with pytest.raises(ValueError):
        pi_glitch_codes.check([(0.0, 63), (5000.0, 0), (7000.0, 2)])
    with pytest.raises(ValueError):
        pi_glitch_codes.check([(0.0, 31), (5000.0, 32), (5900.0, 31)])


def test_glitch_steps_in_the_dense_window_hold_longer():
    instant = pi_glitch_codes.sample_ps(31) + 5000.0
    # a step 40 ps after the predicted instant of 31, both window edges, and steps outside the window
    assert pi_glitch_codes.hold_ps(instant + 40.0, 31) == 1170.0
    assert pi_glitch_codes.hold_ps(instant - 250.0, 31) == 1170.0
    assert pi_glitch_codes.hold_ps(instant + 250.0, 31) == 1170.0
    assert pi_glitch_codes.hold_ps(instant - 260.0, 31) == 1050.0
    assert pi_glitch_codes.hold_ps(instant + 400.0, 31) == 1050.0
    assert pi_glitch_codes.hold_ps(instant + 1040.0, 31) == 1170.0
    pi_glitch_codes.check([(0.0, 31), (instant + 40.0, 32), (instant + 1210.0, 31), (instant + 2500.0, 32)])
    pi_glitch_codes.check([(0.0, 31), (instant + 400.0, 32), (instant + 1450.0, 31), (instant + 2700.0, 32)])
    # 1100 ps after a step in the window is too short, and so is 1050 ps
    with pytest.raises(ValueError):
        pi_glitch_codes.check([(0.0, 31), (instant + 40.0, 32), (instant + 1140.0, 31)])
    with pytest.raises(ValueError):
        pi_glitch_codes.check([(0.0, 31), (instant - 240.0, 32), (instant + 810.0, 31)])


def test_glitch_sweeps_begin_outside_the_dense_window():
    steps = pi_glitch_codes.schedule()
    low, high = pi_glitch_codes.WINDOW_PS
    for lower, upper in pi_glitch_codes.BOUNDARIES:
        index = next(index for index in range(1, len(steps))
                     if (steps[index - 1][1], steps[index][1]) == (lower, upper))
        # the first step up and the first step down, each against the code in force
        skews = [pi_glitch_codes.skew_ps(steps[index][0], lower), pi_glitch_codes.skew_ps(steps[index + 1][0], upper)]
        assert steps[index + 1][1] == lower
        assert all(skew < low or skew > high for skew in skews)
    # the 31/32 sweep begins 295.5 ps after the predicted instant, on the first target past the window
    index = next(index for index in range(1, len(steps)) if (steps[index - 1][1], steps[index][1]) == (31, 32))
    assert pi_glitch_codes.skew_ps(steps[index][0], 31) == pytest.approx(295.45, abs=0.01)


def test_glitch_deck_holds_the_generated_sources():
    with open(pi_glitch_codes.DECK) as handle:
        text = handle.read()
    lines = pi_glitch_codes.block(pi_glitch_codes.schedule())
    assert pi_glitch_codes.replace_block(text, lines) == text
    # bit 5 of the Gray code moves only at 31/32 and 63/0, one point at vdd a change
    changes = 2 * len(pi_glitch_codes.targets()) + 1
    source = text.split("Vcode5 ")[1].split("+ )")[0]
    assert source.count("{vdd}") == 2 * changes
