#!/usr/bin/env python3
"""Offset trim bench"""

import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import offset_trim  # noqa: E402
from scripts.corner import Corner  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

NS = 1e-9
PERIOD = 1 * NS
CLOCK_START = 1.1 * NS
CLOCK_EDGE = 50e-12 / 0.6
FIRST_RISE = CLOCK_START + CLOCK_EDGE / 2
SLICERS = ["even_edge", "odd_edge", "even_plus", "odd_plus", "even_minus", "odd_minus"]
# clock phase of each slicer after theta, in periods
PHASE = {"even_plus": 0.0, "even_minus": 0.0, "even_edge": 0.25, "odd_plus": 0.5, "odd_minus": 0.5,
         "odd_edge": 0.75}
CLOCK = {0.0: "ck0", 0.25: "ck90", 0.5: "ck180", 0.75: "ck270"}
OUTPUT = {"even_plus": "even_data", "even_minus": "even_data", "odd_plus": "odd_data", "odd_minus": "odd_data",
          "even_edge": "even_edge", "odd_edge": "odd_edge"}

# Every evaluation at one code gives the same decision in a transient run, because the kit's devices add
# no noise there. Three decisions a step still outvote a slicer whose decision memory makes it alternate
# at its trip point, where the logic needs its long vote against noise.
VOTES = 3
WATCH_PARK = 8
MAX_REPEATS = 4
# A code step settles for 300 ps, votes and reads. The step starts 300 ps before a theta rise, so
# the last decision of the slowest phase is read just before the next step.
CODE_SETTLE = 0.29 * NS
STEP = (VOTES + 1) * PERIOD
# decisions are read late in the period after each evaluation, before the next one resolves
READ_START = 0.78 * NS
READ_STOP = 0.93 * NS

# Check sweep of the driver's open-circuit differential, bisected per slicer. A stir before each
# level sets the previous decision, and each slicer is bisected twice, once after a stir above the
# level and once after a stir below it. The mean of the two trips is free of the decision memory and
# of the CTLE's tail after the stir, which shift the two trips by equal amounts in opposite directions.
# Brackets end at 4 mV at the driver, 1.3 mV at the CTLE output, so a trip is known to 0.7 mV.
SWEEP_RANGE = 0.064
SWEEP_RESOLUTION = 0.005
MAX_LEVELS = 30
# A 40 mV stir put one trip outside a 48 mV sweep at ss through the CTLE's tail. About 5 mV at the CTLE
# output still sets the previous decision of the buffered slicer.
STIR = 0.016
CONDITIONS = {"above": 1, "below": -1}
# settled windows at zero input and at a known level give the CTLE's gain at low frequency
WINDOW_SETTLE = 2 * NS
WINDOW_LENGTH = 1 * NS
GAIN_LEVEL = 0.02
# Check passes: two slicers half a period apart, in sampling order, and the mux's forced half. The first
# slicer of a pass samples 450 ps after the level changes and the second 950 ps after.
LEVEL_LEAD = 0.45 * NS
PASSES = [("plus", ["even_plus", "odd_plus"], 1),
          ("edge", ["even_edge", "odd_edge"], 1),
          ("minus", ["even_minus", "odd_minus"], 0)]


def log(message):
    sys.stdout.write(f"offset: {message}\n")
    sys.stdout.flush()


# circuit

def circuit_lines(corner):
    vdd = corner.vdd
    common_mode = 2 * vdd / 3
    lines = [f"* offset trim, corner {corner.name}, seed {corner.seed}",
             f".include {corner.header}", f".include {corner.netlist}",
             # bypass skips the evaluation of devices whose terminals did not move, a fifth of the CPU time
             ".option klu reltol=1e-3 bypass=1",
             f".include {ROOT}/circuits/edge_slicer.spice",
             "", "* supply", f"Vdd vdd 0 {vdd}", ""]

    # clocks through 50 ohm, theta rising at CLOCK_START
    lines.append("* quadrature clocks, 1 GHz through 50 ohm")
    for phase, low, high, delay in ((0, 0, vdd, 0), (90, 0, vdd, 250e-12), (180, vdd, 0, 0),
                                    (270, vdd, 0, 250e-12)):
        lines += [f"Vck{phase} cksrc{phase} 0 PULSE({low} {high} {CLOCK_START + delay:.4e} {CLOCK_EDGE:.4e} "
                  f"{CLOCK_EDGE:.4e} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
                  f"Rck{phase} cksrc{phase} ck{phase} 50"]

    # driver, 50 ohm a side at the termination's common mode
    lines += ["", "* bench driver, a 30 ps edge, 50 ohm a side, DC coupled at 2/3 vdd",
              "Vlevel level_source 0 DC 0",
              "Rshape level_source shape 1k",
              "Cshape shape 0 30f",
              f"Bdrivep sourcep 0 V={common_mode:.5f}+0.5*v(shape)",
              f"Bdriven sourcen 0 V={common_mode:.5f}-0.5*v(shape)",
              "Rdrivep sourcep padp 50", "Rdriven sourcen padn 50"]

    # static controls behind 1 kohm, set by alter from the control loop
    lines += ["", "* controls and trim codes from the logic, 1 kohm each"]
    controls = [("mute", vdd), ("force_select", vdd), ("force_value", vdd)]
    for slicer in SLICERS:
        controls += [(f"{slicer}{bit}", 0.0) for bit in range(5, -1, -1)]
    for name, value in controls:
        lines += [f"Vc_{name} c_{name} 0 DC {value}", f"Rc_{name} c_{name} {name} 1k"]

    # front end and the six slicers as the lane connects them
    def pins(slicer):
        return " ".join(f"{slicer}{bit}" for bit in range(5, -1, -1))

    lines += ["", "* front end",
              "Xtermination padp padn mute 0 vdd 0 termination",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              "Xctle padp padn ctlep ctlen bias_ctle vdd 0 ctle",
              "", "* data slicers, each mux selects on the other phase",
              f"Xeven ctlep ctlen ck0 {pins('even_plus')} {pins('even_minus')} odd_data force_select force_value "
              "bias_dac even_data vdd 0 slicer_pair",
              f"Xodd ctlep ctlen ck180 {pins('odd_plus')} {pins('odd_minus')} even_data force_select force_value "
              "bias_dac odd_data vdd 0 slicer_pair",
              "", "* edge slicers",
              f"Xeven_edge ctlep ctlen ck90 {pins('even_edge')} bias_dac even_edge vdd 0 edge_slicer",
              f"Xodd_edge ctlep ctlen ck270 {pins('odd_edge')} bias_dac odd_edge vdd 0 edge_slicer",
              "", "* deserializer inputs, estimate",
              "Cload_even_data even_data 0 5f", "Cload_odd_data odd_data 0 5f",
              "Cload_even_edge even_edge 0 5f", "Cload_odd_edge odd_edge 0 5f"]
    return lines


# control script

def read_offsets(slicer, step_start):
    """Start and end of the read windows of the voted evaluations, after a step start."""
    windows = []
    for rise in vote_rises(slicer, step_start):
        windows.append((rise + READ_START - step_start, rise + READ_STOP - step_start))
    return windows


def vote_rises(slicer, step_start):
    """Clock rises of a slicer in the vote periods of a step, one period after the codes change."""
    first = FIRST_RISE + PHASE[slicer] * PERIOD
    count = int(np.ceil((step_start + CODE_SETTLE - first) / PERIOD - 1e-9))
    return [first + (count + index) * PERIOD for index in range(VOTES)]


def set_value(slicer, vector, vdd):
    """Control lines that write a signed trim value in sign and magnitude to a slicer's code sources."""
    lines = [f"if {vector} lt 0", "  let sign_bit = 0", f"  let magnitude = -{vector}", "else",
             "  let sign_bit = 1", f"  let magnitude = {vector}", "end",
             f"let level_bit = sign_bit*{vdd}", f"alter Vc_{slicer}5 dc = $&level_bit"]
    for bit in range(4, -1, -1):
        lines += [f"let code_bit = floor(magnitude/{2 ** bit})", f"let magnitude = magnitude - code_bit*{2 ** bit}",
                  f"let level_bit = code_bit*{vdd}", f"alter Vc_{slicer}{bit} dc = $&level_bit"]
    return lines


def read_decision(output, start, stop, target, vdd):
    """Control lines that judge a saved output over a window after the step start."""
    return [f"let window = (time ge step_start+{start:.4e}) * (time le step_start+{stop:.4e})",
            f"let {target} = (mean(v({output})*window)/mean(window)) gt {vdd / 2}"]


def trim_lines(corner, step_start):
    # While muted the input stays at zero, so a slicer near its trip point decides after its own last
    # decision, and the code that the search keeps carries the slicer's decision memory. The trim leaves
    # it there as the logic does, and the check measures it as part of the residual.
    vdd = corner.vdd
    groups = [("edge", ["even_edge", "odd_edge"], ["even_plus", "odd_plus"], 1),
              ("plus", ["even_plus", "odd_plus"], ["even_edge"], 1),
              ("minus", ["even_minus", "odd_minus"], ["even_edge"], 0)]
    lines = [f"let step_start = {step_start:.6e}", "let repeats = 0",
             "let watch_ones = 0", "let watch_zeros = 0"]
    for slicer in SLICERS:
        lines += [f"let value_{slicer} = 0"]

    for group, searched, watch, force_value in groups:
        lines += ["", f"* search the {group} slicers", f"alter Vc_force_value dc = {force_value * vdd}"]

        # park the watch and the slicers not searched
        if group == "edge":
            lines += [f"let park = {WATCH_PARK}"] + set_value("even_plus", "park", vdd) + set_value("odd_plus", "park", vdd)
            lines += set_value("even_minus", "value_even_minus", vdd) + set_value("odd_minus", "value_odd_minus", vdd)
        elif group == "plus":
            lines += [f"let park = value_even_edge + {WATCH_PARK}", "if park gt 31", "  let park = 31", "end"]
            lines += set_value("even_edge", "park", vdd)
        for slicer in searched:
            lines += [f"let result_{slicer} = 0"]
        lines += ["let bit = 5", "while bit ge 0"]

        # apply the trial codes
        for slicer in searched:
            lines += [f"  let trial_{slicer} = result_{slicer} + 2^bit",
                      f"  let value_{slicer} = trial_{slicer} - 32",
                      f"  if value_{slicer} lt -31", f"    let value_{slicer} = -31", "  end"]
            lines += ["  " + line for line in set_value(slicer, f"value_{slicer}", vdd)]

        # run the step
        lines += ["  let step_stop = step_start + " + f"{STEP:.4e}", "  stop when time = $&step_stop", "  resume"]

        # vote the searched slicers, and watch the parked ones
        for slicer in searched:
            lines += [f"  let ones_{slicer} = 0"]
            for start, stop in read_offsets(slicer, step_start):
                lines += ["  " + line for line in read_decision(OUTPUT[slicer], start, stop, "one", vdd)]
                lines += [f"  let ones_{slicer} = ones_{slicer} + one"]
        lines += ["  let toggled = 0"]
        for slicer in watch:
            windows = read_offsets(slicer, step_start)
            lines += ["  " + line for line in read_decision(OUTPUT[slicer], *windows[0], "first", vdd)]
            for start, stop in windows[1:]:
                lines += ["  " + line for line in read_decision(OUTPUT[slicer], start, stop, "later", vdd)]
                lines += ["  if later ne first", "    let toggled = 1", "  end"]

        # repeat a disturbed step, or keep each trial bit while the slicer still decides 1
        lines += ["  if toggled gt 0 and repeats lt " + f"{MAX_REPEATS}",
                  "    let repeats = repeats + 1", "    echo watch_repeat $&bit", "  else"]
        for slicer in searched:
            lines += [f"    if ones_{slicer}*2 gt {VOTES}", f"      let result_{slicer} = trial_{slicer}", "    end"]
        lines += ["    let bit = bit - 1", "  end", "  let step_start = step_stop", "end"]

        # close the group with the kept codes
        for slicer in searched:
            lines += [f"let value_{slicer} = result_{slicer} - 32", f"if value_{slicer} lt -31",
                      f"  let value_{slicer} = -31", "end"]
            lines += set_value(slicer, f"value_{slicer}", vdd)
            lines += [f"echo trim_code {slicer} $&value_{slicer}"]
    return lines


def widest(pair, target):
    """Control lines that set width and a target level to the middle of the widest bracket of the condition."""
    lines = ["let width = 0"]
    for condition, sign in CONDITIONS.items():
        lines += [f"if condition eq {sign}"]
        for slicer in pair:
            lines += [f"  if (high_{slicer}_{condition} - low_{slicer}_{condition}) gt width",
                      f"    let width = high_{slicer}_{condition} - low_{slicer}_{condition}",
                      f"    let {target} = (high_{slicer}_{condition} + low_{slicer}_{condition})/2", "  end"]
        lines += ["end"]
    return lines


def check_lines(corner, step_start):
    vdd = corner.vdd
    # the first level changes LEVEL_LEAD before a rise of the first pass's first slicer
    first_phase = PHASE[PASSES[0][1][0]]
    align = (FIRST_RISE + first_phase * PERIOD - LEVEL_LEAD
             - (step_start + 2 * (WINDOW_SETTLE + WINDOW_LENGTH))) % PERIOD
    lines = ["", "* restore the parked slicer, unmute, and hold zero input"]
    lines += set_value("even_edge", "value_even_edge", vdd)
    lines += ["alter Vc_mute dc = 0", f"alter Vc_force_value dc = {vdd}",
              f"let zero_start = step_start + {WINDOW_SETTLE:.4e}", f"let zero_stop = zero_start + {WINDOW_LENGTH:.4e}",
              "echo zero_window $&zero_start $&zero_stop", "stop when time = $&zero_stop", "resume",
              "", "* hold a known level",
              f"alter Vlevel dc = {GAIN_LEVEL}",
              f"let gain_start = zero_stop + {WINDOW_SETTLE:.4e}", f"let gain_stop = gain_start + {WINDOW_LENGTH:.4e}",
              "echo gain_window $&gain_start $&gain_stop",
              f"let level_time = gain_stop + {align:.4e}",
              "stop when time = $&level_time", "resume"]

    # each pass bisects two slicers that sample half a period apart
    phase = first_phase
    for name, group, force_value in PASSES:
        lines += ["", f"* check the {name} pass"]
        shift = (PHASE[group[0]] - phase) % 1.0 * PERIOD
        phase = PHASE[group[0]]
        if shift:
            lines += [f"let level_time = level_time + {shift:.4e}", "stop when time = $&level_time", "resume"]
        lines += [f"alter Vc_force_value dc = {force_value * vdd}"]
        for slicer in group:
            for condition in CONDITIONS:
                lines += [f"let low_{slicer}_{condition} = {-SWEEP_RANGE}",
                          f"let high_{slicer}_{condition} = {SWEEP_RANGE}"]
        lines += ["let levels = 0", "let pending = 0", "let condition = 1", "let level = 0"]

        # stir for the first level, a period ahead
        lines += widest(group, "next_level")
        lines += [f"let stir = next_level + condition*{STIR}", "alter Vlevel dc = $&stir",
                  f"let level_time = level_time + {PERIOD:.4e}", "stop when time = $&level_time", "resume",
                  "let going = 1", "while going gt 0", "  let step_start = level_time"]

        # hold the level of this cycle's condition for a period
        lines += ["  " + line for line in widest(group, "level")]
        lines += [f"  let active = width ge {SWEEP_RESOLUTION}", "  alter Vlevel dc = $&level",
                  "  if active gt 0", f"    echo check_level {name} $&level_time $&level $&condition", "  end",
                  f"  let stir_time = level_time + {PERIOD:.4e}", "  stop when time = $&stir_time", "  resume",
                  "  let condition = -condition"]

        # narrow the brackets with the level of the cycle before, read by now
        lines += ["  if pending gt 0"]
        for slicer in group:
            offset = level_lead(slicer) - 2 * PERIOD
            lines += ["    " + line for line in read_decision(OUTPUT[slicer], offset + READ_START,
                                                              offset + READ_STOP, "one", vdd)]
            for condition, sign in CONDITIONS.items():
                lines += [f"    if condition eq {sign}",
                          f"      if previous_level gt low_{slicer}_{condition} and "
                          f"previous_level lt high_{slicer}_{condition}",
                          "        if one gt 0", f"          let high_{slicer}_{condition} = previous_level",
                          "        else", f"          let low_{slicer}_{condition} = previous_level", "        end",
                          "      end", "    end"]
        lines += ["  end"]

        # stir for the next cycle, which takes the other condition
        lines += ["  " + line for line in widest(group, "next_level")]
        lines += [f"  let stir = next_level + condition*{STIR}", "  alter Vlevel dc = $&stir",
                  "  let pending = active", "  let previous_level = level", "  let levels = levels + active",
                  f"  let going = ((width ge {SWEEP_RESOLUTION}) or (pending gt 0)) and (levels lt {MAX_LEVELS})",
                  f"  let level_time = level_time + {2 * PERIOD:.4e}", "  stop when time = $&level_time", "  resume",
                  "end"]
        for slicer in group:
            for condition in CONDITIONS:
                lines += [f"echo check_bracket {slicer} {condition} $&low_{slicer}_{condition} "
                          f"$&high_{slicer}_{condition}"]
    return lines


def level_lead(slicer):
    return offset_trim.pass_lead(PASSES, slicer, LEVEL_LEAD, PERIOD / 2)


def deck(corner):
    vectors = ["v(ctlep)", "v(ctlen)"] + [f"v({clock})" for clock in CLOCK.values()]
    vectors += [f"v({output})" for output in ("even_data", "odd_data", "even_edge", "odd_edge")]
    step_start = FIRST_RISE + 2 * PERIOD - 0.3 * NS
    longest = (step_start + (18 + MAX_REPEATS) * STEP + 2 * (WINDOW_SETTLE + WINDOW_LENGTH)
               + len(PASSES) * (MAX_LEVELS + 2) * 2 * PERIOD + 4 * PERIOD)
    lines = circuit_lines(corner)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}", f"let first_stop = {step_start:.6e}", "stop when time = $&first_stop",
              f"tran 10p {longest:.4e} 0 50p"]
    lines += trim_lines(corner, step_start)
    lines += check_lines(corner, step_start)
    lines += ["", f"wrdata offset.txt {' '.join(vectors)}", "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines), [vector[2:-1] for vector in vectors]


# run

def run(corner, text):
    folder = os.path.join(corner.folder, "offset")
    os.makedirs(folder, exist_ok=True)
    # The HSPICE-compatible parser expands the kit's parameterised devices in linear time. This file hides
    # signoff's own, so it also stops the reference value that ngspice would print at every time point.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset norefvalue\n")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    log("trim and check run started")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(output)
    failed = result.returncode != 0 or any(
        marker in output for marker in ("Error", "error:", "Transient op failed", "timestep too small",
                                        "can't find", "Can't"))
    if failed:
        tail = "\n".join(output.splitlines()[-20:])
        raise SystemExit(f"offset: run failed (exit {result.returncode})\n{tail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log(f"run finished in {cpu:.1f} CPU seconds, peak {after.ru_maxrss / 1024:.0f} MB")
    return folder, output, cpu


def measure(corner, folder, output, names):
    codes, levels, windows, repeats = offset_trim.parse_log(output, SLICERS)
    offset_trim.check_brackets(output, SLICERS, SWEEP_RESOLUTION)
    waves = offset_trim.read_waves(os.path.join(folder, "offset.txt"), names)
    time = waves["time"]
    ctle = waves["ctlep"] - waves["ctlen"]
    threshold = corner.vdd / 2

    # settled CTLE output at zero input and at the known level
    zero_output = offset_trim.window_mean(time, ctle, *windows["zero"])
    level_output = offset_trim.window_mean(time, ctle, *windows["gain"])
    gain = (level_output - zero_output) / GAIN_LEVEL
    log(f"CTLE output {zero_output * 1e3:.2f} mV at zero input, low-frequency gain {gain:.3f}")

    residuals = {}
    for slicer in SLICERS:
        clock = waves[CLOCK[PHASE[slicer]]]

        # decision at each check level of this slicer's pass
        lead = level_lead(slicer)
        group = next(name for name, members, _ in PASSES if slicer in members)
        inputs, decisions, conditions = [], [], []
        for pass_name, start, level, condition in levels:
            if pass_name != group:
                continue
            rise = offset_trim.rising_crossing(time, clock, threshold, start + lead - 0.2 * NS,
                                               start + lead + 0.2 * NS)
            inputs.append(level)
            conditions.append(condition)
            decisions.append(offset_trim.decision(time, waves[OUTPUT[slicer]], rise + READ_START,
                                                  rise + READ_STOP, threshold))
        try:
            trip, trips = offset_trim.conditional_trip(inputs, decisions, conditions)
        except MeasurementError as error:
            raise MeasurementError(f"{slicer}: {error} within {SWEEP_RANGE * 1e3:.0f} mV at the driver") from error
        residuals[slicer] = offset_trim.residual(trip, zero_output, level_output, GAIN_LEVEL)
        memory = offset_trim.residual(trips["below"] - trips["above"], zero_output, level_output, GAIN_LEVEL)
        log(f"{slicer}: code {codes[slicer]}, {len(inputs)} levels, trip {trip * 1e3:.2f} mV at the driver, "
            f"residual {residuals[slicer] * 1e3:.2f} mV at the CTLE output, "
            f"{memory * 1e3:.2f} mV between the trips after a stir above and below")
    return codes, residuals, repeats


def main():
    corner = Corner("offset")
    log(f"corner {corner.name}, {corner.vdd} V, seed {corner.seed}")
    text, names = deck(corner)
    folder, output, cpu = run(corner, text)
    try:
        codes, residuals, repeats = measure(corner, folder, output, names)
        name, value = offset_trim.worst(residuals)
        counts = offset_trim.solver_counts(output)
    except MeasurementError as error:
        raise SystemExit(f"offset: {error}")

    # report the solver's work, which unlike the CPU time does not depend on the machine's load
    log(f"{counts['accepted']} time points, {counts['rejected']} rejected, {counts['iterations']} Newton iterations")
    log(f"worst residual {value * 1e3:.2f} mV on {name}")
    print(f"residual_mv = {abs(value) * 1e3:.2f}")
    for slicer in SLICERS:
        print(f"{slicer}_residual_mv = {residuals[slicer] * 1e3:.2f}")
    for slicer in SLICERS:
        print(f"{slicer}_code = {codes[slicer]}")
    print(f"watch_repeats = {repeats}")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"timepoints = {counts['accepted']}")
    print(f"rejected_timepoints = {counts['rejected']}")
    print(f"newton_iterations = {counts['iterations']}")


if __name__ == "__main__":
    main()
