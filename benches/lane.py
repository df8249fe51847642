#!/usr/bin/env python3
"""Lane bench"""

import os
import subprocess
import sys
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

    def preamble(self, title, parents=()):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 ".option klu reltol=1e-3"]
        lines += [f".include {ROOT}/{path}" for path in parents]
        lines.append(f".include {ROOT}/channel/channel.spice")
        return lines


# deck running

def run_deck(corner, name, lines):
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    # the HSPICE-compatible parser expands the kit's parameterised devices in linear time
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [".end", ""]))
    log(f"{name} run started")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = result.returncode != 0 or any(
        marker in result.stdout + result.stderr
        for marker in ("Error:", "error:", "Simulation interrupted", "Transient op failed", "timestep too small"))
    if failed:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise SystemExit(f"lane: {name} run failed (exit {result.returncode})\n{tail}")
    log(f"{name} run finished")
    return folder


def control(analysis, vectors, output):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            analysis, f"wrdata {output} {' '.join(vectors)}", "quit", ".endc"]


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
    lines = corner.preamble("lane pulse response", ["circuits/slicer_pair.spice", "circuits/edge_slicer.spice"])
    lines += supply_lines(corner.vdd)
    lines += driver_lines([1], launch, idle_after=True)
    lines += ["Xtermination padp padn 0 vdd 0 termination",
              "Xbias bias_ctle bias_dac vdd 0 bias",
              "Xctle padp padn ctlep ctlen bias_ctle vdd 0 ctle"]
    lines += slicer_loads()
    lines += control("tran 5p 16n 0 10p", ["v(ctlep)", "v(ctlen)"], "pulse.txt")
    folder = run_deck(corner, "pulse", lines)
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
    folder = run_deck(corner, "interpolator", corner.preamble("lane interpolator tables") + body)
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
    folder = run_deck(corner, f"slicer_{name}", lines)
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


# whole lane

def lane_run(corner, codes, sent, launch, stop):
    lines = corner.preamble("lane transistor deck", ["circuits/slicer_pair.spice", "circuits/edge_slicer.spice",
                                                     "circuits/rx_lane.spice"])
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
    lines += control(f"tran 5p {stop:.4e} 0 20p", vectors, "lane.txt")
    folder = run_deck(corner, "lane", lines)
    return read_vectors(os.path.join(folder, "lane.txt"), len(vectors)), folder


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


def main():
    corner = Corner()
    log(f"corner {corner.name}, {corner.vdd} V")

    # block runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulse_job = pool.submit(pulse_run, corner)
        table_job = pool.submit(interpolator_run, corner)
        cursors = pulse_job.result()
        with ThreadPoolExecutor(max_workers=3) as slicers:
            trips = {name: slicers.submit(slicer_run, corner, name, value, cursors["common_mode"])
                     for name, value in SLICER_CODES.items()}
            trips = {name: job.result() for name, job in trips.items()}
        tables = table_job.result()
    log(f"pulse peak {cursors['peak_delay_ps']:.0f} ps after launch, main {cursors['main'] * 1e3:.1f} mV, "
        f"h1 {cursors['h1'] * 1e3:.1f} mV, common mode {cursors['common_mode']:.3f} V")
    lsb = (trips["up"] - trips["down"]) / (SLICER_CODES["up"] - SLICER_CODES["down"])
    log(f"slicer trip {trips['zero'] * 1e3:.2f} mV at code 0, DAC step {lsb * 1e3:.2f} mV")

    # first-cut codes
    launch = CLOCK_START + 2 * PERIOD
    target = launch + cursors["peak_delay_ps"] * 1e-12 - (CLOCK_START + CLOCK_EDGE / 2)
    data_code, phase_error = lane_codes.data_code(tables["data"], target * 1e12)
    codes = {}
    codes["dcode"] = [(data_code >> bit) & 1 for bit in range(5, -1, -1)]
    edge_code = lane_codes.edge_code(data_code)
    codes["ecode"] = [(edge_code >> bit) & 1 for bit in range(5, -1, -1)]
    h1 = cursors["h1"]
    plus = lane_codes.trim_value(h1, trips["zero"], lsb)
    minus = lane_codes.trim_value(-h1, trips["zero"], lsb)
    zero = lane_codes.trim_value(0.0, trips["zero"], lsb)
    for name in ("epcode", "opcode"):
        codes[name] = lane_codes.code_bits(plus)
    for name in ("emcode", "omcode"):
        codes[name] = lane_codes.code_bits(minus)
    for name in ("eecode", "oecode"):
        codes[name] = lane_codes.code_bits(zero)
    log(f"data code {data_code}, edge code {edge_code}, phase error {phase_error:.1f} ps, "
        f"trims +h1 {plus}, -h1 {minus}, edge {zero}")

    # transistor lane
    arrival = launch + cursors["peak_delay_ps"] * 1e-12
    settle = arrival + SETTLE_BITS * UI
    stop = settle + WORD_LATENCY + COMPARED_BITS * UI
    sent = prbs7(int(np.ceil((stop - launch) / UI)) + 4, seed=PRBS_SEED)
    table, folder = lane_run(corner, codes, sent, launch, stop)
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
    edge_miss, judged = measure.edge_errors(received, edge_bits[:bits - 1])
    log(f"{judged} edge samples judged between equal bits")

    # eye at the sampling instants
    time = table[:, 0]
    differential = table[:, 1] - table[:, 2]
    clocks = np.sort(np.concatenate([measure.crossings(time, table[:, 3], corner.vdd / 2),
                                     measure.crossings(time, table[:, 4], corner.vdd / 2)]))
    index = np.round((clocks - launch - cursors["peak_delay_ps"] * 1e-12) / UI).astype(int)
    keep = (index >= latency) & (index < latency + bits)
    samples = measure.sample(time, differential, clocks[keep])
    sampled_bits = sent[index[keep]]
    _, h1_fit, _ = measure.first_postcursor(samples, sampled_bits)
    eye = measure.dfe_eye(samples, sampled_bits, h1_fit)
    np.savetxt(os.path.join(folder, "eye.txt"), np.column_stack([clocks[keep], samples, sampled_bits]))
    save_traces(os.path.join(folder, "eye_traces.txt"), time, differential, clocks[keep], sent[index[keep] - 1])

    # energy over the compared bits
    start, stop = clocks[keep][0], clocks[keep][-1]
    energy = measure.energy_per_bit(time, -table[:, 6], corner.vdd, start, stop, (stop - start) / UI)

    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"edge_errors = {edge_miss}")
    print(f"eye_mv = {eye * 1e3:.1f}")
    print(f"eye_h1_mv = {h1_fit * 1e3:.1f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.2f}")
    print(f"data_code = {data_code}")
    print(f"edge_code = {edge_code}")
    print(f"trim_plus = {plus}")
    print(f"trim_minus = {minus}")
    print(f"trim_edge = {zero}")
    print(f"sampling_delay_ps = {cursors['peak_delay_ps']:.1f}")
    print(f"phase_error_ps = {phase_error:.1f}")
    print(f"latency_bits = {latency}")


if __name__ == "__main__":
    main()
