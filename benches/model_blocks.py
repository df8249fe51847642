"""Block runs for the lane model"""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from scripts import corner, lane_codes, measure, memory, model_params, model_run, pi_table, pwl, slicer_model  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
CLOCK_EDGE = 50e-12 / 0.6
CLOCK_START = 1.1e-9
# the transistor lane deck launches its first bit two periods after the clocks start
LANE_LAUNCH = CLOCK_START + 2 * PERIOD
PULSE_LAUNCH = 3e-9
APERTURE_LEVEL = 0.2
APERTURE_OFFSETS_PS = np.arange(-150.0, 151.0, 5.0)
SLICERS = model_params.SLICERS
# clock of each slicer as a fraction of a period after theta, and its input group
PHASES = {"even_plus": 0.0, "even_minus": 0.0, "odd_plus": 0.5, "odd_minus": 0.5, "even_edge": 0.25,
          "odd_edge": 0.75}
GROUPS = {"even_plus": "even", "even_minus": "even", "odd_plus": "odd", "odd_minus": "odd",
          "even_edge": "even_edge", "odd_edge": "odd_edge"}
CLOCKS = {0.0: "ck0", 0.25: "ck90", 0.5: "ck180", 0.75: "ck270"}

# Trip searches. Each run holds the lane's six slicers on one bias block, and each search forces the pairs'
# muxes to one slicer. A search first decides at zero input, which tells the side of zero on which the slicer
# trips, and then searches about the code's nominal shift on that side, a range that reaches a step of 4 to
# 10 mV a code. Each step takes a stir cycle and two cycles at the
# level, and the decisions are read while every phase holds a decision at the level.
SEARCH_STEPS = 8
SEARCH_GUARD = 8
# The slicers are clocked as rx_lane clocks them. A trim code's shift depends on the top of the slicer's clock
# edge: at tt the pulse sources alone gave the data slicers 252 to 259 mV at code 31, the lane's clock 157 to 163
# mV before the interpolators' output stages were resized. A clock run records the first output inverter of
# each interpolator, driven by the bench's quadrature clocks, with the slicers, the divider and the deserializer
# as loads. The trip decks replay those four waveforms into the interpolators' real output stages, which drive
# the slicers, the divider and the deserializer as in rx_lane.
TRIP_DATA_CODE = 39
TRIP_EDGE_CODE = TRIP_DATA_CODE + 16
CLOCK_NODES = {"theta": "xdata_pi.out_stage1", "thetab": "xdata_pi.outb_stage1", "etheta": "xedge_pi.out_stage1",
               "ethetab": "xedge_pi.outb_stage1"}
# periods of the clock run, the last of which is recorded after the code registers have loaded
CLOCK_RUN_PERIODS = 6
CLOCK_GRID = 2e-12
# periods before the first search, for the shared DAC bias line, which moved the even edge slicer's trip at code 4
# by 4.5 mV between 12 and 30 periods (scratch decks at tt)
TRIP_SETTLE = 30
STEP_CYCLES = 3
READ_AFTER = 2.7
NOMINAL_STEP = 0.007
HALF_SPAN = 0.010
HALF_SPAN_PER_CODE = 0.003
STIR_BEYOND = 0.02
TRIP_GROUPS = ("even", "odd", "even_edge", "odd_edge")
# The model takes one DAC table for all six slicers, through the codes below, and the edge slicers' shifts run
# above the data slicers' at large codes (on the lane's clock at tt before its output stage was resized, 220
# against 160 mV at code 31, because an edge interpolator carries one slicer and a data interpolator a pair). So
# the codes of the h1 search's range, 15, 16, 24 and 31, are measured on data slicers, and 15 and 16, whose step
# is the table's largest, on the same ones; the edge slicers carry the small codes that their offset trims use.
# Two decks of three searches each run side by side, each deck's searches after the one settling time.
TRIP_RUNS = {
    "zero": [{"even_plus": 0, "odd_plus": 0, "even_edge": 0, "odd_edge": 0},
             {"even_minus": 0, "odd_minus": 0, "even_edge": 1, "odd_edge": -1},
             {"even_plus": 31, "odd_plus": -31, "even_edge": 2, "odd_edge": -2}],
    "weights": [{"even_plus": 24, "odd_plus": -24, "even_edge": 4, "odd_edge": -4},
                {"even_minus": 16, "odd_minus": -16, "even_edge": 8, "odd_edge": -8},
                {"even_minus": 15, "odd_minus": -15, "even_edge": 2, "odd_edge": -2}],
}

# Noise band. Offset calibration removes drift slower than the longest model run, the ber run with its
# training.
LONGEST_RUN_S = model_run.BER_BITS * UI + 200e-6
NOISE_INPUT = 0.005

# at most two ngspice runs at once, a whole lane deck holds several GB
SIMULATORS = threading.BoundedSemaphore(2)
# peak memory of the interpolator sweep (2766 MB at tt and ff, schematic)
INTERPOLATOR_MB = 2800
# peak memory of the clock run, with the two interpolators and the real deserializer (3569 MB at tt, ss and ff)
CLOCK_RUN_MB = 3600
# peak memory of a trip deck with the four output stages, the divider and the deserializer (2017 to 2039 MB)
TRIP_MB = 2100


def log(message):
    sys.stdout.write(f"lane: {message}\n")
    sys.stdout.flush()


class Corner(corner.Corner):
    def __init__(self):
        super().__init__("lane")

    def preamble(self, title, parents=(), channel=False, klu=True):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 ".option klu reltol=1e-3" if klu else ".option reltol=1e-3"]
        lines += [f".include {ROOT}/{path}" for path in parents]
        if channel:
            lines.append(f".include {ROOT}/channel/channel.spice")
        return lines


# deck running

def run_deck(corner, name, lines, expected_mb=0):
    """Run one deck in its own folder; returns the folder and the child's CPU seconds and peak MB.

    expected_mb is the deck's peak memory, which holds its start back while the machine lacks it.
    """
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    text = "\n".join(lines + [".end", ""])
    folder, cpu, peak_mb = simulate(folder, name, text, expected_mb)
    if "rusage all" in lines:
        counts = transient_counts(os.path.join(folder, "ngspice.log"))
        log(f"{name} run took {counts['points']} time points ({counts['rejected']} rejected) and "
            f"{counts['iterations']} Newton iterations, {counts['load_s']:.0f} s of {counts['analysis_s']:.0f} s "
            "in device loading")
    return folder, cpu, peak_mb


def simulate(folder, name, text, expected_mb=0):
    """Run deck text in a folder, once the machine has the expected_mb that it needs."""
    # Expand the kit's parameterised devices in linear time with the HSPICE-compatible parser. This .spiceinit
    # hides signoff's, so it also turns off the reference value printed at every time point.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset norefvalue\n")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with SIMULATORS:
        log_path = os.path.join(folder, "ngspice.log")
        with open(log_path, "w") as output:
            with memory.Admission(expected_mb, lambda message: log(f"{name}: {message}")) as admission:
                log(f"{name} run started")
                # Line-buffered output: with the default block buffering ngspice's stop messages on stderr landed
                # inside an echoed decision line in the shared log.
                child = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                         stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                admission.grown(child.pid)
            # wait on this child alone, so its rusage is its own
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as handle:
        text = handle.read()
    failed = child.returncode != 0 or any(
        marker in text
        for marker in ("Error:", "error:", "Simulation interrupted", "Transient op failed", "timestep too small"))
    if failed:
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"lane: {name} run failed (exit {child.returncode})\n{tail}")
    cpu = usage.ru_utime + usage.ru_stime
    peak_mb = usage.ru_maxrss / 1024.0
    log(f"{name} run finished, {cpu:.0f} CPU s, peak {peak_mb:.0f} MB")
    return folder, cpu, peak_mb


# lines that rusage all prints after a transient
TRANSIENT_COUNTS = {"points": "Transient timepoints", "accepted": "Accepted timepoints",
                    "rejected": "Rejected timepoints", "iterations": "Transient iterations",
                    "analysis_s": "Transient analysis time", "load_s": "Transient load time",
                    "factor_s": "Transient factor time", "solve_s": "Transient solve time",
                    "trunc_s": "Transient trunc time"}


def transient_counts(path):
    """Time points, Newton iterations and the split of the analysis time that ngspice counted in a run's log."""
    found = {}
    labels = {label: name for name, label in TRANSIENT_COUNTS.items()}
    with open(path) as handle:
        for line in handle:
            label, equals, value = line.partition(" = ")
            if not equals or label.strip() not in labels:
                continue
            name = labels[label.strip()]
            if name in found:
                raise measure.MeasurementError(f"{path}: {label.strip()} printed twice")
            try:
                found[name] = float(value.split()[0]) if name.endswith("_s") else int(value.split()[0])
            except (ValueError, IndexError) as error:
                raise measure.MeasurementError(f"{path}: garbled line {line.strip()!r}") from error
    missing = [label for name, label in TRANSIENT_COUNTS.items() if name not in found]
    if missing:
        raise measure.MeasurementError(f"{path}: ngspice printed no {', '.join(missing)}")
    if found["points"] <= 0 or found["accepted"] + found["rejected"] < found["points"] \
            or found["iterations"] < found["accepted"]:
        raise measure.MeasurementError(f"{path}: ngspice's counts do not add up: {found}")
    return found


def control(analysis, vectors, output):
    """Control block that keeps only the vectors it writes and prints the run's counts."""
    saved = [vector.replace("i(", "").replace(")", "#branch") if vector.startswith("i(") else vector
             for vector in vectors]
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(saved)}", analysis, "rusage all", f"wrdata {output} {' '.join(vectors)}", "quit",
            ".endc"]


def read_vectors(path, count):
    return measure.read_table(path, count + 1, header=True)


# bench sources

def driver_lines(bits, launch, idle_after=False, breakpoints=True):
    """Bench driver behind 50 ohm a side into the channel, bit k crossing at launch + k UI.

    Without breakpoints the driver takes the same points as B sources. A PWL source makes ngspice cut its
    step to a tenth at each corner, while the channel rounds those corners long before the receiver.
    """
    if breakpoints:
        sources = pwl.driver_lines(bits, delay=0.0, settle=launch, idle_after=idle_after).splitlines()
    else:
        positive, negative = pwl.driver_points(bits, delay=0.0, settle=launch, idle_after=idle_after)
        sources = [f"B{name} {node} 0 V=pwl(time, "
                   + ", ".join(f"{time * 1e9:.10g}n, {volts:.6g}" for time, volts in points) + ")"
                   for name, node, points in (("drivep", "sourcep", positive), ("driven", "sourcen", negative))]
    return sources + ["Rdrivep sourcep drvp 50", "Rdriven sourcen drvn 50", "Xlink drvp drvn padp padn channel_link"]


def clock_lines(vdd):
    """Bench quadrature clocks through 50 ohm, ck0 rising at CLOCK_START."""
    lines = []
    for phase, low, high, delay in ((0, 0, vdd, 0), (90, 0, vdd, 250e-12), (180, vdd, 0, 0), (270, vdd, 0, 250e-12)):
        lines += [f"Vck{phase} cksrc{phase} 0 PULSE({low} {high} {CLOCK_START + delay:.4e} {CLOCK_EDGE:.4e} "
                  f"{CLOCK_EDGE:.4e} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
                  f"Rck{phase} cksrc{phase} ck{phase} 50"]
    return lines


def lane_clock_lines(vdd):
    """The slicers' clocks as rx_lane makes them: the bench clocks through the data and edge interpolators.

    theta and thetab carry the data slicer pairs, etheta and ethetab the edge slicers, and the codes stay at
    TRIP_DATA_CODE and TRIP_EDGE_CODE.
    """
    lines = clock_lines(vdd)
    for name, code in (("dcode", TRIP_DATA_CODE), ("ecode", TRIP_EDGE_CODE)):
        bits = lane_codes.pin_bits(code)
        lines += [f"V{name}{5 - index} {name}{5 - index} 0 {bit * vdd}" for index, bit in enumerate(bits)]
    pins = {name: " ".join(f"{name}{bit}" for bit in range(5, -1, -1)) for name in ("dcode", "ecode")}
    return lines + [f"Xdata_pi ck0 ck90 ck180 ck270 {pins['dcode']} theta thetab vdd 0 interpolator",
                    f"Xedge_pi ck0 ck90 ck180 ck270 {pins['ecode']} etheta ethetab vdd 0 interpolator"]


def lane_clock_loads():
    """The divider and the deserializer on the slicers' clocks and outputs, as rx_lane wires them."""
    words = " ".join(f"word_data{bit}" for bit in range(9, -1, -1)) + " " + " ".join(
        f"word_edge{bit}" for bit in range(9, -1, -1))
    return ["Xdivider thetab word_clock vdd 0 divider",
            f"Xdeserializer out_even out_odd out_even_edge out_odd_edge theta thetab word_clock {words} vdd 0 "
            "deserializer"]


def lane_clock_run(corner, common_mode):
    """One period of each interpolator's first output inverter, on the interpolators with the lane's loads.

    Returns the period of each node of CLOCK_NODES on a CLOCK_GRID grid, starting half a period before theta's
    rising crossing of vdd / 2, and that crossing's place in the period.
    """
    zeros = " ".join(["0"] * 6)
    stop = CLOCK_START + CLOCK_RUN_PERIODS * PERIOD
    lines = corner.preamble("lane slicer clocks", ["circuits/edge_slicer.spice"], klu=False)
    lines += supply_lines(corner.vdd) + lane_clock_lines(corner.vdd)
    lines += ["Xbias bias_ctle bias_dac vdd 0 bias", f"Vinp inp 0 {common_mode + 0.01:.4f}",
              f"Vinn inn 0 {common_mode - 0.01:.4f}",
              f"Xeven inp inn theta {zeros} {zeros} out_odd 0 0 bias_dac out_even vdd 0 slicer_pair",
              f"Xodd inp inn thetab {zeros} {zeros} out_even 0 0 bias_dac out_odd vdd 0 slicer_pair",
              f"Xeven_edge inp inn etheta {zeros} bias_dac out_even_edge vdd 0 edge_slicer",
              f"Xodd_edge inp inn ethetab {zeros} bias_dac out_odd_edge vdd 0 edge_slicer"]
    lines += lane_clock_loads()
    vectors = ["v(theta)"] + [f"v({node})" for node in CLOCK_NODES.values()]
    lines += control(f"tran 2p {stop:.4e} 0 5p", vectors, "clocks.txt")
    folder, _, _ = run_deck(corner, "clocks", lines, CLOCK_RUN_MB)
    table = read_vectors(os.path.join(folder, "clocks.txt"), len(vectors))
    waves = {name: table[:, index + 2] for index, name in enumerate(CLOCK_NODES)}
    return clock_period(table[:, 0], table[:, 1], waves, corner.vdd)


def clock_period(time, theta, waves, vdd):
    """The last whole period of each wave on CLOCK_GRID, from half a period before theta's last full rise."""
    rises = measure.crossings(time, theta, vdd / 2)
    rises = rises[(rises - PERIOD / 2 >= time[0]) & (rises + PERIOD / 2 <= time[-1])]
    if rises.size < 2:
        raise measure.MeasurementError("the clock run holds no whole period of theta")
    if abs(rises[-1] - rises[-2] - PERIOD) > 1e-12:
        raise measure.MeasurementError(f"theta's period is {(rises[-1] - rises[-2]) * 1e12:.2f} ps, not "
                                       f"{PERIOD * 1e12:.0f} ps")
    start = rises[-1] - PERIOD / 2
    grid = start + np.arange(int(round(PERIOD / CLOCK_GRID))) * CLOCK_GRID
    period = {}
    for name, wave in waves.items():
        values = measure.sample(time, wave, grid)
        if values.max() - values.min() < 0.8 * vdd:
            raise measure.MeasurementError(f"{name}'s first output inverter swings only "
                                           f"{values.max() - values.min():.3f} V")
        period[name] = values
    return {"waves": period, "rise": PERIOD / 2}


def replay_lines(clocks):
    """The interpolators' output stages on the recorded first-inverter waveforms, repeated every period so that
    theta rises where ck0 rises in clock_lines.

    B sources take the points without the breakpoints that a PWL source would set at every one of them.
    """
    offset = CLOCK_START + CLOCK_EDGE / 2 - clocks["rise"]
    lines = []
    for name in CLOCK_NODES:
        values = clocks["waves"][name]
        times = np.arange(values.size + 1) * CLOCK_GRID
        points = ", ".join(f"{time * 1e12:.4g}p, {value:.5g}"
                           for time, value in zip(times, list(values) + [values[0]]))
        phase = f"(time - {offset:.6e}) - {PERIOD:.1e} * floor((time - {offset:.6e}) / {PERIOD:.1e})"
        lines += [f"Bfirst_{name} first_{name} 0 V=pwl({phase}, {points})",
                  f"Xdrive_{name} first_{name} {name} vdd 0 interpolator_output"]
    return lines


def supply_lines(vdd):
    return [f"Vdd vdd 0 {vdd}", f"Vhigh high 0 {vdd}"]


def pwl_text(points):
    return " ".join(f"{time:.12e} {value:.6g}" for time, value in points)


# Level changes take the clock sources' own rounded edge, so that their corners fall on the clocks' time
# points. Corners a few fs apart forced tiny steps and tripled the run time.
SOURCE_EDGE = float(f"{CLOCK_EDGE:.4e}")


def stepped(changes, first, edge=SOURCE_EDGE):
    """PWL points of a level that starts at first and takes each (time, value) of changes in turn."""
    points = [(0.0, first)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + edge, value)]
    return points


# pulse response

def slicer_loads():
    """The six slicers on the CTLE outputs, clocks held in reset."""
    zeros = " ".join(["0"] * 6)
    return [f"Xload_even ctlep ctlen 0 {zeros} {zeros} 0 0 0 bias_dac load_even vdd 0 slicer_pair",
            f"Xload_odd ctlep ctlen 0 {zeros} {zeros} 0 0 0 bias_dac load_odd vdd 0 slicer_pair",
            f"Xload_eedge ctlep ctlen 0 {zeros} bias_dac load_eedge vdd 0 edge_slicer",
            f"Xload_oedge ctlep ctlen 0 {zeros} bias_dac load_oedge vdd 0 edge_slicer"]


def pulse_run(corner):
    """Pulse response of channel, termination and CTLE to one bit, with its cursors."""
    lines = corner.preamble("lane pulse response", ["circuits/edge_slicer.spice"],
                            channel=True)
    lines += supply_lines(corner.vdd)
    lines += driver_lines([1], PULSE_LAUNCH, idle_after=True)
    lines += ["Xtermination padp padn 0 0 vdd 0 termination",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              "Xctle padp padn ctlep ctlen bias_ctle vdd 0 ctle"]
    lines += slicer_loads()
    lines += control("tran 5p 16n 0 10p", ["v(ctlep)", "v(ctlen)"], "pulse.txt")
    folder, _, _ = run_deck(corner, "pulse", lines)
    table = read_vectors(os.path.join(folder, "pulse.txt"), 2)
    time = table[:, 0]
    differential = table[:, 1] - table[:, 2]
    baseline = np.median(differential[(time > PULSE_LAUNCH - 1.5e-9) & (time < PULSE_LAUNCH - 0.5e-9)])
    response = differential - baseline
    cursors = lane_codes.pulse_cursors(time, response, PULSE_LAUNCH)
    cursors["common_mode"] = float(np.mean(0.5 * (table[:, 1] + table[:, 2])[time < PULSE_LAUNCH]))
    cursors["offset"] = float(baseline)
    np.savetxt(os.path.join(folder, "response.txt"), np.column_stack([time, response]))
    return cursors, time, response


# interpolators

def interpolator_run(corner):
    """Phase tables of both interpolators from the code sweep of the pi bench, one code a period.

    Returns the tables in ps from the rising ck0 crossing, and the lag of that crossing behind the
    crossing of its source.
    """
    with open(os.path.join(ROOT, "benches", "pi.sp")) as handle:
        body = [line for line in handle.read().splitlines()[1:] if line.strip().lower() != ".end"]
    folder, _, _ = run_deck(corner, "interpolator", corner.preamble("lane interpolator tables") + body,
                            INTERPOLATOR_MB)
    waves = pi_table.read_waves(os.path.join(folder, pi_table.WAVES),
                                ["reference", "data_out", "edge_out", "data_code", "edge_code", "supply"])
    tables = {}
    for name in ("data", "edge"):
        first_code, run, period_ps = pi_table.measure_sweep(waves, f"{name}_out", f"{name}_code")
        tables[name] = pi_table.write_table(os.path.join(folder, f"{name}_table.txt"), first_code, run, period_ps)

    # the pi bench's ck0 source crosses half an edge after each period starts
    level = 0.5 * float(np.median(waves["supply"]))
    references = measure.crossings(waves["time"], waves["reference"], level)
    lag = lane_codes.wrap(references - CLOCK_EDGE / 2, PERIOD)
    if references.size < 3 or np.ptp(lag) > 2e-12:
        raise measure.MeasurementError("ck0 crossings of the interpolator run do not repeat every period")
    return tables, float(np.mean(lag))


# slicers

def aperture_run(corner, common_mode):
    """Effective sampling instant of a slicer after its clock crossing, in seconds.

    The input steps between -APERTURE_LEVEL and +APERTURE_LEVEL once a cycle, at
    an offset from the clock crossing that rises over the sweep, so the decision
    takes the new level while the step comes before the sampling instant.
    """
    start = CLOCK_START + 4 * PERIOD
    offsets = APERTURE_OFFSETS_PS * 1e-12
    ramp = 20e-12

    # toggle the input once a cycle at the clock crossing plus the offset
    crossing = CLOCK_EDGE / 2
    level = -APERTURE_LEVEL
    points = [(0.0, level)]
    for cycle, offset in enumerate(offsets):
        change = start + cycle * PERIOD + crossing + offset
        points += [(change - ramp / 2, level), (change + ramp / 2, -level)]
        level = -level
    stop = start + len(offsets) * PERIOD

    lines = corner.preamble("lane slicer aperture", ["circuits/edge_slicer.spice"])
    lines += supply_lines(corner.vdd) + clock_lines(corner.vdd)
    lines += [f"Vdiff diff 0 PWL({pwl_text(points)})",
              f"Bp inp 0 V={common_mode:.4f}+0.5*v(diff)",
              f"Bn inn 0 V={common_mode:.4f}-0.5*v(diff)",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              "Xslicer inp inn ck0 0 0 0 0 0 0 bias_dac decision vdd 0 edge_slicer"]
    lines += control(f"tran 2p {stop:.4e} 0 10p", ["v(ck0)", "v(diff)", "v(decision)"], "aperture.txt")
    folder, _, _ = run_deck(corner, "aperture", lines)
    table = read_vectors(os.path.join(folder, "aperture.txt"), 3)
    time = table[:, 0]

    # offset of each step from the clock crossing it meets
    rising = measure.crossings(time, table[:, 1], corner.vdd / 2)
    falling = measure.crossings(time, table[:, 1], corner.vdd / 2, rising=False)
    nominal = start + np.arange(offsets.size) * PERIOD + crossing
    index = np.searchsorted(rising, nominal - PERIOD / 4)
    if np.any(index >= rising.size) or np.any(np.abs(rising[index] - nominal) > PERIOD / 4):
        raise measure.MeasurementError("aperture run lacks a clock crossing for each step")
    measured = nominal + offsets - rising[index]
    after = np.searchsorted(falling, rising[index])
    if np.any(after >= falling.size):
        raise measure.MeasurementError("aperture run ends before its last evaluation")

    # a decision that kept the level before the step came after the sampling instant
    decisions = measure.sample(time, table[:, 3], falling[after] + PERIOD / 8) > corner.vdd / 2
    before = np.sign(measure.sample(time, table[:, 2], rising[index] - PERIOD / 4)) > 0
    kept = (decisions == before).astype(int)
    return lane_codes.trip_point(measured, kept)


def search_range(code):
    """Centre and half span of the trip search at a code, in volts of differential input."""
    return NOMINAL_STEP * code, HALF_SPAN + HALF_SPAN_PER_CODE * abs(code)


def code_pins(name, values, times, vdd):
    """PWL sources for one slicer's six code pins, code5 first, holding values[k] from times[k]."""
    lines = []
    nodes = []
    for bit in range(6):
        levels = [lane_codes.code_bits(value)[bit] * vdd for value in values]
        node = f"{name}_code{5 - bit}"
        points = stepped(list(zip(times[1:], levels[1:])), levels[0])
        lines.append(f"V{node} {node} 0 PWL({pwl_text(points)})")
        nodes.append(node)
    return lines, " ".join(nodes)


def trip_plan(name, searches):
    """Slicer, code, centre and half span of each group's search range in each search."""
    plan = {}
    for group in TRIP_GROUPS:
        members = [slicer for slicer in SLICERS if GROUPS[slicer] == group]
        plan[group] = []
        for search in searches:
            chosen = [slicer for slicer in members if slicer in search]
            if len(chosen) != 1:
                raise measure.MeasurementError(f"trip run {name} must search one slicer of group {group} at a time")
            plan[group].append((chosen[0], search[chosen[0]], *search_range(search[chosen[0]])))
    return plan


# one echoed decision: search, step, group and the output's voltage, alone on its line and closed by "end"
DECISION_LINE = re.compile(r"^trip_search (\d+) (\d+) (\w+) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?) end$")


def decision_line(line, vdd):
    """Search, step, group and decision (1 for an output above vdd / 2) of one echoed decision line."""
    match = DECISION_LINE.match(line.rstrip("\n"))
    if not match:
        raise measure.MeasurementError(f"garbled decision line: {line!r}")
    return int(match.group(1)), int(match.group(2)), match.group(3), int(float(match.group(4)) > vdd / 2)


def trip_deck(corner, name, searches, plan, common_mode, clocks, signed=True):
    """Run the searches of one trip run over the ranges of plan; returns its folder, each search's decisions and
    the centre that each search took.

    The control block stops the transient at each read, moves each input's level by the decision, and resumes.
    The decisions map (search, group) to the decision of each step after the sign step, 1 for an input above the
    trip. Without signed, the sign step still runs and every search keeps the centre of plan.
    """
    groups = TRIP_GROUPS
    # step 0 of each search is its sign step at zero input
    steps = SEARCH_STEPS + 1
    search_cycles = SEARCH_GUARD + STEP_CYCLES * steps
    starts = [CLOCK_START + (TRIP_SETTLE + index * search_cycles) * PERIOD for index in range(len(searches))]
    reads = [[start + (SEARCH_GUARD + STEP_CYCLES * step + READ_AFTER) * PERIOD for step in range(steps)]
             for start in starts]
    stop = reads[-1][-1] + 0.2 * PERIOD

    # codes of every slicer in every search; a pair slicer not searched sits at code 0, because the DACs on
    # the shared bias line shift each other's steps
    codes = {slicer: [search.get(slicer, 0) for search in searches] for slicer in SLICERS}

    # KLU stalled this deck with a collapsed time step at a clock edge, so it runs the default solver
    lines = corner.preamble(f"lane slicer trips {name}", ["circuits/edge_slicer.spice"],
                            klu=False)
    lines += supply_lines(corner.vdd) + replay_lines(clocks)
    lines += ["Xbias bias_ctle bias_dac vdd 0 bias", f"Vforce_select force_select 0 {corner.vdd}"]

    # force the pairs to their +h1 slicers in searches that hold one, to -h1 otherwise
    forced = [corner.vdd if "even_plus" in search else 0.0 for search in searches]
    lines.append(f"Vforce_value force_value 0 PWL({pwl_text(stepped(list(zip(starts[1:], forced[1:])), forced[0]))})")

    # input of each group, a level that the control block moves and a stir before each step
    for group in groups:
        phase = PHASES[next(slicer for slicer in SLICERS if GROUPS[slicer] == group)]
        changes = []
        for index, (_, _, centre, half_span) in enumerate(plan[group]):
            stir = 2 * half_span + STIR_BEYOND
            for step in range(steps):
                begin = starts[index] + (SEARCH_GUARD + STEP_CYCLES * step + phase) * PERIOD
                changes += [(begin - PERIOD / 4, stir if step % 2 == 0 else -stir), (begin + PERIOD / 2, 0.0)]
        lines += [f"Vlevel_{group} level_{group} 0 dc 0",
                  f"Rlevel_{group} level_{group} smooth_{group} 1k",
                  f"Clevel_{group} smooth_{group} 0 20f",
                  f"Vstir_{group} stir_{group} 0 PWL({pwl_text(stepped(changes, 0.0))})",
                  f"Bp_{group} inp_{group} 0 V={common_mode:.4f}+0.5*(v(smooth_{group})+v(stir_{group}))",
                  f"Bn_{group} inn_{group} 0 V={common_mode:.4f}-0.5*(v(smooth_{group})+v(stir_{group}))"]

    # the six slicers on their lane clocks, codes changed at each search start
    pins = {}
    for slicer in SLICERS:
        sources, pins[slicer] = code_pins(slicer, codes[slicer], [0.0] + starts[1:], corner.vdd)
        lines += sources
    lines += [f"Xeven inp_even inn_even theta {pins['even_plus']} {pins['even_minus']} out_odd force_select "
              "force_value bias_dac out_even vdd 0 slicer_pair",
              f"Xodd inp_odd inn_odd thetab {pins['odd_plus']} {pins['odd_minus']} out_even force_select "
              "force_value bias_dac out_odd vdd 0 slicer_pair",
              f"Xeven_edge inp_even_edge inn_even_edge etheta {pins['even_edge']} bias_dac out_even_edge vdd 0 "
              "edge_slicer",
              f"Xodd_edge inp_odd_edge inn_odd_edge ethetab {pins['odd_edge']} bias_dac out_odd_edge vdd 0 "
              "edge_slicer"]
    lines += lane_clock_loads()

    # stop at each read, step each level by its decision and resume
    control_lines = [".control", "set num_threads=1", "save " + " ".join(f"v(out_{group})" for group in groups)]
    first = True
    for index, search_reads in enumerate(reads):
        if not first:
            control_lines += [f"alter vlevel_{group} dc = 0" for group in groups]
        for step, read in enumerate(search_reads):
            control_lines += ["delete all", f"stop when time > {read:.9e}"]
            control_lines.append(f"tran 10p {stop:.9e} 0 20p" if first else "resume")
            first = False
            for group in groups:
                _, _, centre, half_span = plan[group][index]
                control_lines += [f"let decisions = v(out_{group})",
                                  f"let decision = decisions[length(decisions) - 1]",
                                  f"echo trip_search {index} {step} {group} $&decision end"]
                if step == 0:
                    # the side of zero on which the slicer trips sets the centre, as signed_centre() reads it
                    shifted = signed_centre(centre, half_span, 1) if signed else centre
                    kept = signed_centre(centre, half_span, 0) if signed else centre
                    control_lines += [f"if decision > {corner.vdd / 2:.4g}", f"let level_{group} = {shifted:.9g}",
                                      "else", f"let level_{group} = {kept:.9g}", "end",
                                      f"let step_{group} = {half_span / 2:.9g}"]
                else:
                    control_lines += [f"if decision > {corner.vdd / 2:.4g}",
                                      f"let level_{group} = level_{group} - step_{group}",
                                      "else",
                                      f"let level_{group} = level_{group} + step_{group}",
                                      "end",
                                      f"let step_{group} = step_{group} / 2"]
                control_lines.append(f"alter vlevel_{group} dc = level_{group}")
    control_lines += ["delete all", "resume", "quit", ".endc"]
    folder, _, _ = run_deck(corner, f"trips_{name}", lines + control_lines, TRIP_MB)

    # decisions of each search from the log
    decisions = {}
    with open(os.path.join(folder, "ngspice.log")) as handle:
        for line in handle:
            if not line.startswith("trip_search"):
                continue
            try:
                index, step, group, decision = decision_line(line, corner.vdd)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"trip run {name}: {error}") from error
            decisions.setdefault((index, group), []).append((step, decision))
    result = {}
    centres = {}
    for group in groups:
        for index, (slicer, _, centre, half_span) in enumerate(plan[group]):
            found = decisions.get((index, group), [])
            if [step for step, _ in found] != list(range(steps)):
                raise measure.MeasurementError(f"trip run {name} printed {len(found)} of {steps} decisions "
                                               f"of search {index} for {slicer}")
            centres[(index, group)] = signed_centre(centre, half_span, int(found[0][1])) if signed else centre
            result[(index, group)] = [int(value) for _, value in found[1:]]
    return folder, result, centres


def signed_centre(centre, half_span, above):
    """Centre of a search after its sign step.

    above is the sign step's decision at zero input, 1 where zero lies above the trip. The range is centred on
    the side of zero where the slicer trips, with its span kept.
    """
    if above not in (0, 1):
        raise measure.MeasurementError(f"sign step decision {above!r} is not 0 or 1")
    if not half_span > 0:
        raise measure.MeasurementError("the search range must be positive")
    return -abs(centre) if above else abs(centre)


def search_trip(name, slicer, code, centre, half_span, decisions):
    try:
        return slicer_model.search_trip(centre, half_span, decisions)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"trip run {name}, {slicer} at code {code:+d}: {error}") from error


def trip_run(corner, name, searches, common_mode, clocks):
    """Trip points of the lane's six slicers at the codes of each search, by successive approximation.

    Each search maps the slicers it measures to their codes, at most one of each pair, and searches each code's
    range about its nominal shift. Returns a mapping from (slicer, code) to the trip in volts.
    """
    plan = trip_plan(name, searches)
    folder, decisions, centres = trip_deck(corner, name, searches, plan, common_mode, clocks)

    # take each trip found in its range, and mirror the range of a trip that lay across zero from it
    trips = {}
    mirrored = {}
    for group in TRIP_GROUPS:
        for index, (slicer, code, _, half_span) in enumerate(plan[group]):
            found = decisions[(index, group)]
            centre = centres[(index, group)]
            side = slicer_model.search_side(found)
            other = slicer_model.mirrored_range(centre, half_span, side)
            if other is None:
                trips[(slicer, code)] = search_trip(name, slicer, code, centre, half_span, found)
            else:
                mirrored[(index, group)] = other
                log(f"trips_{name}: {slicer} at code {code:+d} trips {'above' if side > 0 else 'below'} "
                    f"{centre * 1e3:.1f} +- {half_span * 1e3:.1f} mV, searching again about {other[0] * 1e3:.1f} mV")

    # Rerun the same searches with those ranges mirrored. A trim DAC that moves the threshold the wrong way
    # lands here, and its trips must still reach the model for the logic's calibration to judge them.
    if mirrored:
        again = {group: [(slicer, code, *mirrored.get((index, group), (centre, half_span)))
                         for index, (slicer, code, centre, half_span) in enumerate(entries)]
                 for group, entries in plan.items()}
        _, decisions, _ = trip_deck(corner, f"{name}_mirrored", searches, again, common_mode, clocks, signed=False)
        for (index, group), (centre, half_span) in mirrored.items():
            slicer, code = again[group][index][:2]
            trips[(slicer, code)] = search_trip(f"{name}_mirrored", slicer, code, centre, half_span,
                                                decisions[(index, group)])

    with open(os.path.join(folder, "trips_mv.txt"), "w") as handle:
        for (slicer, code), trip in trips.items():
            handle.write(f"{slicer} {code:+d} {trip * 1e3:.3f}\n")
    return trips


def trims(corner, common_mode, clocks):
    """Trip points at code 0 and the DAC table of codes -31 to 31, from the runs of TRIP_RUNS."""
    with ThreadPoolExecutor(max_workers=len(TRIP_RUNS)) as pool:
        jobs = [pool.submit(trip_run, corner, name, searches, common_mode, clocks)
                for name, searches in TRIP_RUNS.items()]
        trips = {}
        for job in jobs:
            trips.update(job.result())
    zero = {slicer: trips[(slicer, 0)] for slicer in SLICERS}
    measured = slicer_model.shifts({key: value for key, value in trips.items() if key[1] != 0}, zero)
    table, weights, expansion = slicer_model.dac_table(measured)
    return zero, table, weights, expansion, measured


# noise

def integration_run(corner, common_mode):
    """Integration time of a slicer and the mean level of its integration nodes, from a transient."""
    stop = CLOCK_START + 4 * PERIOD
    lines = corner.preamble("lane slicer integration", ["circuits/edge_slicer.spice"])
    lines += supply_lines(corner.vdd) + clock_lines(corner.vdd)
    lines += [f"Vinp inp 0 {common_mode + NOISE_INPUT / 2:.5f}", f"Vinn inn 0 {common_mode - NOISE_INPUT / 2:.5f}",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              "Xslicer inp inn ck0 0 0 0 0 0 0 bias_dac decision vdd 0 edge_slicer"]
    vectors = ["v(ck0)", "v(xslicer.xslicer.strongarm_p)", "v(xslicer.xslicer.strongarm_n)", "v(xslicer.dacp)",
               "v(xslicer.dacn)"]
    lines += control(f"tran 1p {stop:.4e} 0 2p", vectors, "integration.txt")
    folder, _, _ = run_deck(corner, "integration", lines)
    table = read_vectors(os.path.join(folder, "integration.txt"), len(vectors))
    return slicer_model.integration_window(table[:, 0], table[:, 1], 0.5 * (table[:, 2] + table[:, 3]),
                                           0.5 * (table[:, 4] + table[:, 5]), corner.vdd)


def noise_run(corner, common_mode):
    """Input-referred rms noise of a slicer over its sampled band, with the pair as in its integration.

    The clock is held high, so the tail conducts, and the integration nodes are held at their mean level
    over the integration window. The output is the difference of the two drain currents.
    """
    integration, level = integration_run(corner, common_mode)
    low, high = slicer_model.noise_band(LONGEST_RUN_S, integration)

    # KLU breaks .noise, so this deck runs the default solver
    lines = corner.preamble("lane slicer noise", klu=False)
    lines += [f"Vdd vdd 0 {corner.vdd}", f"Vclock clock 0 {corner.vdd}",
              f"Vinp inp 0 dc {common_mode:.5f} ac 1", f"Vinn inn 0 dc {common_mode:.5f}",
              f"Vhold_p dacp 0 dc {level:.5f}", f"Vhold_n dacn 0 dc {level:.5f}",
              "Hsense_p sense_p 0 Vhold_p 1k", "Hsense_n sense_n 0 Vhold_n 1k",
              "Xslicer inp inn clock outp outn dacp dacn vdd 0 slicer"]
    decades = int(np.ceil(np.log10(high))) + 1
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sense_p, sense_n) Vinp dec 50 100 1e{decades}", "setplot noise1",
              "wrdata density.txt inoise_spectrum", "quit", ".endc"]
    folder, _, _ = run_deck(corner, "noise", lines)
    table = read_vectors(os.path.join(folder, "density.txt"), 1)
    rms = slicer_model.noise_rms(table[:, 0], table[:, 1], low, high)
    return {"noise": rms, "integration": integration, "level": level, "low": low, "high": high}


# all blocks

def block_runs(corner):
    """Pulse response, interpolator tables, aperture, slicer trips, DAC table and noise at the corner."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        table_job = pool.submit(interpolator_run, corner)
        cursors, time, response = pulse_run(corner)
        common_mode = cursors["common_mode"]
        aperture_job = pool.submit(aperture_run, corner, common_mode)
        noise_job = pool.submit(noise_run, corner, common_mode)
        clocks = lane_clock_run(corner, common_mode)
        trim_job = pool.submit(trims, corner, common_mode, clocks)
        aperture = aperture_job.result()
        noise = noise_job.result()
        zero, table, weights, expansion, measured = trim_job.result()
        tables, clock_lag = table_job.result()
    return {"cursors": cursors, "pulse_time": time, "pulse": response, "tables": tables, "clock_lag": clock_lag,
            "aperture": aperture, "trips": zero, "dac": table, "weights": weights, "expansion": expansion,
            "shifts": measured, "clocks": clocks,
            "noise": noise}


def write_params(corner, blocks, path):
    """Model parameters from the block runs, the far end launching as in the transistor lane deck."""
    aperture_ps = blocks["aperture"] * 1e12
    params = model_params.from_runs(
        blocks["pulse_time"], blocks["pulse"], PULSE_LAUNCH, CLOCK_START + CLOCK_EDGE / 2 + blocks["clock_lag"],
        [blocks["trips"][slicer] for slicer in SLICERS], blocks["dac"], [blocks["noise"]["noise"]] * len(SLICERS),
        blocks["tables"]["data"] + aperture_ps, blocks["tables"]["edge"] + aperture_ps,
        first_launch_s=LANE_LAUNCH)
    source = (f"block runs at {corner.name}, {corner.vdd} V: pulse, interpolator tables plus the slicer aperture, "
              "six slicer trips at code 0, DAC table through the measured codes, slicer noise (schematic)")
    return model_params.write(path, params, source)


def report(blocks):
    """Log the block figures."""
    cursors = blocks["cursors"]
    noise = blocks["noise"]
    log(f"pulse peak {cursors['peak_delay_ps']:.0f} ps after launch, main {cursors['main'] * 1e3:.1f} mV, "
        f"h1 {cursors['h1'] * 1e3:.1f} mV, common mode {cursors['common_mode']:.3f} V")
    log(f"slicer aperture {blocks['aperture'] * 1e12:.1f} ps after the clock crossing, ck0 lags its source by "
        f"{blocks['clock_lag'] * 1e12:.1f} ps")
    log("trips at code 0 " + ", ".join(f"{slicer} {blocks['trips'][slicer] * 1e3:.2f}" for slicer in SLICERS)
        + " mV")
    log("DAC shifts measured " + ", ".join(f"{code:+d} " + "/".join(f"{value * 1e3:.2f}" for value in values)
                                           for code, values in sorted(blocks["shifts"].items())) + " mV")
    log(f"DAC table +-31 {blocks['dac'][-1] * 1e3:.2f} / {blocks['dac'][0] * 1e3:.2f} mV, above the summed "
        f"bit weights by {blocks['expansion'][1] * 961e3:.2f} / {blocks['expansion'][-1] * 961e3:.2f} mV at full scale")
    falling = slicer_model.falling_codes(blocks["dac"])
    if falling:
        log(f"DAC table does not rise from {len(falling)} of 62 codes, first from {falling[0]:+d}, and the model "
            "takes it as measured")
    log(f"slicer integration {noise['integration'] * 1e12:.1f} ps at {noise['level']:.3f} V, noise band "
        f"{noise['low']:.3g} to {noise['high']:.3g} Hz, {noise['noise'] * 1e3:.3f} mV rms")
