#!/usr/bin/env python3
"""Lane bench"""

import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import lane_codes, measure, pi_table, pwl  # noqa: E402
from scripts.prbs import prbs7  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
CLOCK_EDGE = 50e-12 / 0.6
CLOCK_START = 1.1e-9
SETTLE_BITS = 20
COMPARED_BITS = 140
WORD_LATENCY = 8e-9
PRBS_SEED = 0x5B
WORD_BITS = 10
SLICER_CODES = {"zero": 0, "up": 12, "down": -12}
CODE_NAMES = ["dcode", "ecode", "epcode", "emcode", "opcode", "omcode", "eecode", "oecode"]
EDGE_CLEAR = 0.04
APERTURE_LEVEL = 0.2
APERTURE_OFFSETS_PS = np.arange(-150.0, 151.0, 5.0)
# at most two ngspice runs at once, a whole lane deck holds several GB
SIMULATORS = threading.BoundedSemaphore(2)


def log(message):
    sys.stdout.write(f"lane: {message}\n")
    sys.stdout.flush()


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise SystemExit(f"lane: {error.args[0]} is not set; run the bench through signoff")

    def preamble(self, title, parents=(), channel=False):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 ".option klu reltol=1e-3"]
        lines += [f".include {ROOT}/{path}" for path in parents]
        if channel:
            lines.append(f".include {ROOT}/channel/channel.spice")
        return lines


# deck running

def run_deck(corner, name, lines):
    """Run one deck in its own folder; returns the folder and the child's CPU seconds and peak MB."""
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    # the HSPICE-compatible parser expands the kit's parameterised devices in linear time
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [".end", ""]))
    with SIMULATORS:
        log(f"{name} run started")
        log_path = os.path.join(folder, "ngspice.log")
        with open(log_path, "w") as output:
            child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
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


def control(analysis, vectors, output):
    """Control block that keeps only the vectors it writes."""
    saved = [vector.replace("i(", "").replace(")", "#branch") if vector.startswith("i(") else vector
             for vector in vectors]
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(saved)}", analysis, f"wrdata {output} {' '.join(vectors)}", "quit", ".endc"]


def read_vectors(path, count):
    return measure.read_table(path, count + 1, header=True)


# bench sources

def driver_lines(bits, launch, idle_after=False):
    """Bench driver behind 50 ohm a side into the channel, bit k crossing at launch + k UI."""
    sources = pwl.driver_lines(bits, delay=0.0, settle=launch, idle_after=idle_after)
    return sources.splitlines() + ["Rdrivep sourcep drvp 50", "Rdriven sourcen drvn 50",
                                    "Xlink drvp drvn padp padn channel_link"]


def clock_lines(vdd):
    """Bench quadrature clocks through 50 ohm, ck0 rising at CLOCK_START."""
    lines = []
    for phase, low, high, delay in ((0, 0, vdd, 0), (90, 0, vdd, 250e-12), (180, vdd, 0, 0), (270, vdd, 0, 250e-12)):
        lines += [f"Vck{phase} cksrc{phase} 0 PULSE({low} {high} {CLOCK_START + delay:.4e} {CLOCK_EDGE:.4e} "
                  f"{CLOCK_EDGE:.4e} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
                  f"Rck{phase} cksrc{phase} ck{phase} 50"]
    return lines


def supply_lines(vdd):
    return [f"Vdd vdd 0 {vdd}", f"Vhigh high 0 {vdd}"]


# block runs

def pulse_run(corner):
    launch = 3e-9
    lines = corner.preamble("lane pulse response", ["circuits/slicer_pair.spice", "circuits/edge_slicer.spice"],
                            channel=True)
    lines += supply_lines(corner.vdd)
    lines += driver_lines([1], launch, idle_after=True)
    lines += ["Xtermination padp padn 0 vdd 0 termination",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              "Xctle padp padn ctlep ctlen bias_ctle vdd 0 ctle"]
    lines += slicer_loads()
    lines += control("tran 5p 16n 0 10p", ["v(ctlep)", "v(ctlen)"], "pulse.txt")
    folder, _, _ = run_deck(corner, "pulse", lines)
    table = read_vectors(os.path.join(folder, "pulse.txt"), 2)
    time = table[:, 0]
    differential = table[:, 1] - table[:, 2]
    baseline = np.median(differential[(time > launch - 1.5e-9) & (time < launch - 0.5e-9)])
    cursors = lane_codes.pulse_cursors(time, differential - baseline, launch)
    cursors["common_mode"] = float(np.mean(0.5 * (table[:, 1] + table[:, 2])[time < launch]))
    cursors["offset"] = float(baseline)
    np.savetxt(os.path.join(folder, "response.txt"), np.column_stack([time, differential - baseline]))
    return cursors


def slicer_loads():
    """The six slicers on the CTLE outputs, clocks held in reset."""
    zeros = " ".join(["0"] * 6)
    return [f"Xload_even ctlep ctlen 0 {zeros} {zeros} 0 0 0 bias_dac load_even vdd 0 slicer_pair",
            f"Xload_odd ctlep ctlen 0 {zeros} {zeros} 0 0 0 bias_dac load_odd vdd 0 slicer_pair",
            f"Xload_eedge ctlep ctlen 0 {zeros} bias_dac load_eedge vdd 0 edge_slicer",
            f"Xload_oedge ctlep ctlen 0 {zeros} bias_dac load_oedge vdd 0 edge_slicer"]


def interpolator_run(corner):
    """Phase tables of both interpolators from the code sweep of the pi bench, one code a period."""
    with open(os.path.join(ROOT, "benches", "pi.sp")) as handle:
        body = [line for line in handle.read().splitlines()[1:] if line.strip().lower() != ".end"]
    folder, _, _ = run_deck(corner, "interpolator", corner.preamble("lane interpolator tables") + body)
    waves = pi_table.read_waves(os.path.join(folder, pi_table.WAVES),
                                ["reference", "data_out", "edge_out", "data_code", "edge_code", "supply"])
    tables = {}
    for name in ("data", "edge"):
        first_code, run, period_ps = pi_table.measure_sweep(waves, f"{name}_out", f"{name}_code")
        tables[name] = pi_table.write_table(os.path.join(folder, f"{name}_table.txt"), first_code, run, period_ps)
    return tables


def slicer_run(corner, name, value, common_mode):
    """Trip point of one slicer with its DAC at a code, from a slow sweep with the previous decision stirred."""
    steps = 160
    span = 0.24
    stir = 0.1
    start = CLOCK_START + 4 * PERIOD
    bits = lane_codes.code_bits(value)
    codes = " ".join("high" if bit else "0" for bit in bits)

    # sweep levels on even cycles, a large level of alternating sign on odd cycles
    levels = []
    for step in range(steps):
        levels.append(-span / 2 + span * step / (steps - 1))
        levels.append(stir if step % 2 == 0 else -stir)
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels):
        change = start + cycle * PERIOD - PERIOD / 4
        points += [(change, points[-1][1]), (change + CLOCK_EDGE, level)]
    text = " ".join(f"{time:.5e} {level:.5f}" for time, level in points[1:])
    stop = start + len(levels) * PERIOD

    lines = corner.preamble(f"lane slicer trip {name}", ["circuits/edge_slicer.spice"])
    lines += supply_lines(corner.vdd) + clock_lines(corner.vdd)
    lines += [f"Vdiff diff 0 PWL(0 {levels[0]:.5f} {text})",
              f"Bp inp 0 V={common_mode:.4f}+0.5*v(diff)",
              f"Bn inn 0 V={common_mode:.4f}-0.5*v(diff)",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              f"Xslicer inp inn ck0 {codes} bias_dac decision vdd 0 edge_slicer"]
    lines += control(f"tran 10p {stop:.4e} 0 20p", ["v(ck0)", "v(diff)", "v(decision)"], "trip.txt")
    folder, _, _ = run_deck(corner, f"slicer_{name}", lines)
    table = read_vectors(os.path.join(folder, "trip.txt"), 3)
    time = table[:, 0]

    # judge each sweep level at the end of its evaluation
    falling = measure.crossings(time, table[:, 1], corner.vdd / 2, rising=False)
    sweep_ends = start + np.arange(0, len(levels), 2) * PERIOD + PERIOD / 2
    index = np.searchsorted(falling, sweep_ends - PERIOD / 4)
    if np.any(index >= falling.size):
        raise measure.MeasurementError("slicer sweep ends before its last evaluation")
    judged = falling[index]
    inputs = measure.sample(time, table[:, 2], judged - PERIOD / 4)
    decisions = measure.sample(time, table[:, 3], judged + PERIOD / 8) > corner.vdd / 2
    return lane_codes.trip_point(inputs, decisions.astype(int))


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
    text = " ".join(f"{time:.6e} {value:.5f}" for time, value in points[1:])
    stop = start + len(offsets) * PERIOD

    lines = corner.preamble("lane slicer aperture", ["circuits/edge_slicer.spice"])
    lines += supply_lines(corner.vdd) + clock_lines(corner.vdd)
    lines += [f"Vdiff diff 0 PWL(0 {points[0][1]:.5f} {text})",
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


# whole lane

def lane_run(corner, codes, sent, launch, stop):
    lines = corner.preamble("lane transistor deck", ["circuits/slicer_pair.spice", "circuits/edge_slicer.spice",
                                                     "circuits/rx_lane.spice"], channel=True)
    lines += supply_lines(corner.vdd) + clock_lines(corner.vdd)
    lines += driver_lines(sent.tolist(), launch)
    pins = []
    for name in CODE_NAMES:
        pins += ["high" if bit else "0" for bit in codes[name]]
    data = " ".join(f"data{bit}" for bit in range(9, -1, -1))
    edges = " ".join(f"edge{bit}" for bit in range(9, -1, -1))
    lines += [f"Xlane padp padn ck0 ck90 ck180 ck270 {' '.join(pins)} 0 0 0 {data} {edges} word_clock vdd 0 rx_lane"]
    vectors = ["v(xlane.ctlep)", "v(xlane.ctlen)", "v(xlane.theta)", "v(xlane.thetab)", "v(word_clock)",
               "i(Vdd)"] + [f"v(data{bit})" for bit in range(10)] + [f"v(edge{bit})" for bit in range(10)]
    vectors += ["v(xlane.etheta)", "v(xlane.ethetab)"]
    lines += control(f"tran 5p {stop:.4e} 0 20p", vectors, "lane.txt")
    folder, cpu, peak_mb = run_deck(corner, "lane", lines)
    return read_vectors(os.path.join(folder, "lane.txt"), len(vectors)), folder, cpu, peak_mb


def words(table, vdd):
    time = table[:, 0]
    # the outputs are stable around the falling edge of word_clock
    instants = measure.crossings(time, table[:, 5], vdd / 2, rising=False)
    data = np.concatenate([measure.sample(time, table[:, 7 + bit], instants)[:, None] for bit in range(10)], axis=1)
    edge = np.concatenate([measure.sample(time, table[:, 17 + bit], instants)[:, None] for bit in range(10)], axis=1)
    return (data > vdd / 2).astype(int).ravel(), (edge > vdd / 2).astype(int).ravel(), instants


def save_traces(path, time, signal, instants, previous):
    """Two-UI traces of the CTLE output centred on each sampling instant, with the previous bit."""
    offsets = np.linspace(-UI, UI, 81)
    rows = []
    for instant, bit in zip(instants, previous):
        values = measure.sample(time, signal, instant + offsets)
        rows.append(np.concatenate([[bit], values]))
    np.savetxt(path, np.array(rows), fmt="%.5g")


def lane_figures(corner, table, folder, sent, launch, settle, cursors, thresholds, aperture):
    """Bits, edge check, eye and energy of one whole-lane record."""
    received, edge_bits, instants = words(table, corner.vdd)
    settled = instants > settle + WORD_LATENCY
    if not settled.any():
        raise measure.MeasurementError("the lane record holds no word after settling")
    first_word = int(np.argmax(settled))
    received = received[first_word * WORD_BITS:]
    edge_bits = edge_bits[first_word * WORD_BITS:]
    errors, bits, latency = measure.compare_bits(sent, received, sent.size - 127)
    received = received[:bits]
    log(f"compared {bits} bits at a latency of {latency} bits")

    # data sampling instants of the compared bits, by phase
    time = table[:, 0]
    differential = table[:, 1] - table[:, 2]
    phase_clocks = [measure.crossings(time, table[:, column], corner.vdd / 2) for column in (3, 4)]
    clocks = np.concatenate(phase_clocks)
    phases = np.concatenate([np.zeros(phase_clocks[0].size, int), np.ones(phase_clocks[1].size, int)])
    order = np.argsort(clocks)
    clocks, phases = clocks[order], phases[order]
    index = np.round((clocks - launch - cursors["peak_delay_ps"] * 1e-12) / UI).astype(int)
    keep = (index >= latency) & (index < latency + bits)
    if np.count_nonzero(keep) != bits or np.any(np.diff(index[keep]) != 1):
        raise measure.MeasurementError("the data clocks do not give one sampling instant to each compared bit")

    # edge samples judged between equal bits and at transitions clear of zero
    edge_clocks = [measure.crossings(time, table[:, column], corner.vdd / 2) for column in (27, 28)]
    edge_clock_at, edge_offsets = measure.edge_instants(clocks[keep], phases[keep], edge_clocks)
    edge_levels = measure.sample(time, differential, edge_clock_at + aperture)
    misplaced = np.abs(edge_offsets) > UI / 4
    edge_miss, equal_pairs, transitions = measure.edge_errors(received, edge_bits[:bits - 1], edge_levels,
                                                              EDGE_CLEAR, misplaced)
    log(f"{equal_pairs} edge samples judged between equal bits, {transitions} at transitions clear of zero, "
        f"{np.count_nonzero(misplaced)} with the edge clock more than a quarter UI from the middle")
    log(f"edge clock {np.mean(edge_offsets) * 1e12:.1f} ps from the middle of the data instants on average, "
        f"{np.max(np.abs(edge_offsets)) * 1e12:.1f} ps at most")

    # eye of the applied thresholds at the effective sampling instants
    samples = measure.sample(time, differential, clocks[keep] + aperture)
    sampled_bits = sent[index[keep]]
    previous = received[:-1]
    eye = measure.threshold_eye(samples[1:], sampled_bits[1:], previous, thresholds["plus"], thresholds["minus"])
    eye_nodfe = measure.threshold_eye(samples[1:], sampled_bits[1:], previous, thresholds["edge"],
                                      thresholds["edge"])
    _, h1_fit, _ = measure.first_postcursor(samples, sampled_bits)
    np.savetxt(os.path.join(folder, "eye.txt"), np.column_stack([clocks[keep] + aperture, samples, sampled_bits]))
    save_traces(os.path.join(folder, "eye_traces.txt"), time, differential, clocks[keep] + aperture,
                sent[index[keep] - 1])
    with open(os.path.join(folder, "thresholds.txt"), "w") as handle:
        handle.write(f"{thresholds['plus']:.6g} {thresholds['minus']:.6g} {thresholds['edge']:.6g}\n")

    # energy over the compared bits
    start, end = clocks[keep][0], clocks[keep][-1]
    energy = measure.energy_per_bit(time, -table[:, 6], corner.vdd, start, end, (end - start) / UI)
    return {"errors": errors, "bits": bits, "latency": latency, "edge_errors": edge_miss,
            "transitions": transitions, "edge_offset": float(np.max(np.abs(edge_offsets))), "eye": eye, "eye_nodfe": eye_nodfe, "h1_fit": h1_fit, "energy": energy}


def block_runs(corner):
    """Pulse response, interpolator tables, slicer DAC step and aperture at the corner."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        table_job = pool.submit(interpolator_run, corner)
        cursors = pulse_run(corner)
        trip_jobs = {name: pool.submit(slicer_run, corner, name, value, cursors["common_mode"])
                     for name, value in SLICER_CODES.items()}
        aperture_job = pool.submit(aperture_run, corner, cursors["common_mode"])
        trips = {name: job.result() for name, job in trip_jobs.items()}
        aperture = aperture_job.result()
        tables = table_job.result()
    return cursors, tables, trips, aperture


def applied_trips(corner, values, trips, common_mode):
    """Trip points at the trim codes that the lane applies, reusing the sweep of a code already run."""
    known = {SLICER_CODES[name]: trip for name, trip in trips.items()}
    wanted = sorted(set(values.values()) - set(known))
    with ThreadPoolExecutor(max_workers=len(wanted) or 1) as pool:
        jobs = {value: pool.submit(slicer_run, corner, f"code{value:+d}", value, common_mode) for value in wanted}
        known.update({value: job.result() for value, job in jobs.items()})
    return {name: known[value] for name, value in values.items()}


def first_cut_codes(cursors, tables, trips, aperture, launch):
    """Interpolator and trim codes from the block runs."""
    lsb = (trips["up"] - trips["down"]) / (SLICER_CODES["up"] - SLICER_CODES["down"])

    # the slicer samples one aperture after its clock crossing, so the crossing leads the pulse peak
    target = launch + cursors["peak_delay_ps"] * 1e-12 - aperture - (CLOCK_START + CLOCK_EDGE / 2)
    data_code, phase_error = lane_codes.data_code(tables["data"], target * 1e12)
    edge_code = lane_codes.edge_code(data_code)
    h1 = cursors["h1"]
    values = {"plus": lane_codes.trim_value(h1, trips["zero"], lsb),
              "minus": lane_codes.trim_value(-h1, trips["zero"], lsb),
              "edge": lane_codes.trim_value(0.0, trips["zero"], lsb)}

    # binary interpolator codes drive the pins in Gray code
    codes = {"dcode": lane_codes.pin_bits(data_code), "ecode": lane_codes.pin_bits(edge_code)}
    for name in ("epcode", "opcode"):
        codes[name] = lane_codes.code_bits(values["plus"])
    for name in ("emcode", "omcode"):
        codes[name] = lane_codes.code_bits(values["minus"])
    for name in ("eecode", "oecode"):
        codes[name] = lane_codes.code_bits(values["edge"])
    return codes, data_code, edge_code, phase_error, lsb, values


def main():
    corner = Corner()
    log(f"corner {corner.name}, {corner.vdd} V")

    # block runs
    cursors, tables, trips, aperture = block_runs(corner)
    log(f"pulse peak {cursors['peak_delay_ps']:.0f} ps after launch, main {cursors['main'] * 1e3:.1f} mV, "
        f"h1 {cursors['h1'] * 1e3:.1f} mV, common mode {cursors['common_mode']:.3f} V")
    log(f"slicer aperture {aperture * 1e12:.1f} ps after the clock crossing")

    # first-cut codes
    launch = CLOCK_START + 2 * PERIOD
    codes, data_code, edge_code, phase_error, lsb, values = first_cut_codes(cursors, tables, trips, aperture, launch)
    log(f"slicer trip {trips['zero'] * 1e3:.2f} mV at code 0, DAC step {lsb * 1e3:.2f} mV")
    log(f"data code {data_code}, edge code {edge_code}, phase error {phase_error:.1f} ps, "
        f"trims +h1 {values['plus']}, -h1 {values['minus']}, edge {values['edge']}")

    # thresholds at the applied codes
    thresholds = applied_trips(corner, values, trips, cursors["common_mode"])
    log(f"applied thresholds +h1 {thresholds['plus'] * 1e3:.2f} mV, -h1 {thresholds['minus'] * 1e3:.2f} mV, "
        f"edge {thresholds['edge'] * 1e3:.2f} mV")

    # transistor lane
    arrival = launch + cursors["peak_delay_ps"] * 1e-12
    settle = arrival + SETTLE_BITS * UI
    stop = settle + WORD_LATENCY + COMPARED_BITS * UI
    sent = prbs7(int(np.ceil((stop - launch) / UI)) + 4, seed=PRBS_SEED)
    with open(os.path.join(corner.folder, "lane_inputs.json"), "w") as handle:
        json.dump({"launch": launch, "settle": settle, "stop": stop, "cursors": cursors, "thresholds": thresholds,
                   "aperture": aperture, "codes": codes}, handle, indent=1)
    table, folder, lane_cpu, lane_peak_mb = lane_run(corner, codes, sent, launch, stop)
    figures = lane_figures(corner, table, folder, sent, launch, settle, cursors, thresholds, aperture)
    simulated_bits = (stop - launch) / UI

    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"edge_errors = {figures['edge_errors']}")
    print(f"eye_mv = {figures['eye'] * 1e3:.1f}")
    print(f"eye_nodfe_mv = {figures['eye_nodfe'] * 1e3:.1f}")
    print(f"main_mv = {cursors['main'] * 1e3:.1f}")
    print(f"h1_mv = {cursors['h1'] * 1e3:.1f}")
    print(f"eye_h1_mv = {figures['h1_fit'] * 1e3:.1f}")
    print(f"energy_pj_per_bit = {figures['energy'] * 1e12:.2f}")
    print(f"data_code = {data_code}")
    print(f"edge_code = {edge_code}")
    print(f"trim_plus = {values['plus']}")
    print(f"trim_minus = {values['minus']}")
    print(f"trim_edge = {values['edge']}")
    print(f"threshold_plus_mv = {thresholds['plus'] * 1e3:.2f}")
    print(f"threshold_minus_mv = {thresholds['minus'] * 1e3:.2f}")
    print(f"threshold_edge_mv = {thresholds['edge'] * 1e3:.2f}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    print(f"sampling_delay_ps = {cursors['peak_delay_ps']:.1f}")
    print(f"phase_error_ps = {phase_error:.1f}")
    print(f"latency_bits = {figures['latency']}")
    print(f"edge_transitions_judged = {figures['transitions']}")
    print(f"edge_clock_offset_ps = {figures['edge_offset'] * 1e12:.1f}")
    print(f"cpu_s_per_bit = {lane_cpu / simulated_bits:.2f}")
    print(f"peak_memory_mb = {lane_peak_mb:.0f}")


if __name__ == "__main__":
    main()
