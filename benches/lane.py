#!/usr/bin/env python3
"""Lane and model bench"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_blocks  # noqa: E402
from model_blocks import (LANE_LAUNCH, SLICERS, UI, Corner, clock_lines, control, driver_lines, log,  # noqa: E402
                          read_vectors, run_deck, supply_lines)
from scripts import lane_codes, measure, model_run, slicer_model  # noqa: E402
from scripts.prbs import prbs7  # noqa: E402

SETTLE_BITS = 20
COMPARED_BITS = 140
WORD_LATENCY = 8e-9
PRBS_SEED = 0x5B
WORD_BITS = 10
CODE_NAMES = ["dcode", "ecode", "epcode", "emcode", "opcode", "omcode", "eecode", "oecode"]
# trim pins of each slicer, in the order of SLICERS
TRIM_PINS = {"even_plus": "epcode", "even_minus": "emcode", "odd_plus": "opcode", "odd_minus": "omcode",
             "even_edge": "eecode", "odd_edge": "oecode"}
EDGE_CLEAR = 0.04
PARAMS_FILE = "model_params.txt"
# peak memory of the whole-lane deck (3591 MB at tt, ss and ff, schematic, CI run of 2fc0054)
LANE_MB = 3700


# whole lane

def lane_run(corner, codes, sent, launch, stop):
    lines = corner.preamble("lane transistor deck", ["circuits/edge_slicer.spice", "circuits/rx_lane.spice"], channel=True)
    lines += supply_lines(corner.vdd) + clock_lines(corner.vdd)
    lines += driver_lines(sent.tolist(), launch, breakpoints=False)
    pins = []
    for name in CODE_NAMES:
        pins += ["high" if bit else "0" for bit in codes[name]]
    data = " ".join(f"data{bit}" for bit in range(9, -1, -1))
    edges = " ".join(f"edge{bit}" for bit in range(9, -1, -1))
    lines += [f"Xlane padp padn ck0 ck90 ck180 ck270 {' '.join(pins)} 0 0 0 0 {data} {edges} word_clock vdd 0 rx_lane"]
    vectors = ["v(xlane.ctlep)", "v(xlane.ctlen)", "v(xlane.theta)", "v(xlane.thetab)", "v(word_clock)",
               "i(Vdd)"] + [f"v(data{bit})" for bit in range(10)] + [f"v(edge{bit})" for bit in range(10)]
    vectors += ["v(xlane.etheta)", "v(xlane.ethetab)"]
    lines += control(f"tran 5p {stop:.4e} 0 20p", vectors, "lane.txt")
    folder, cpu, peak_mb = run_deck(corner, "lane", lines, LANE_MB)
    counts = model_blocks.transient_counts(os.path.join(folder, "ngspice.log"))
    return read_vectors(os.path.join(folder, "lane.txt"), len(vectors)), folder, cpu, peak_mb, counts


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
    """Bits, edge check, eye and energy of one whole-lane record.

    thresholds maps each slicer to the threshold its applied code gives, in volts.
    """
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

    # eye of each phase's applied thresholds at the effective sampling instants
    samples = measure.sample(time, differential, clocks[keep] + aperture)
    sampled_bits = sent[index[keep]]
    previous = received[:-1]
    even = phases[keep][1:] == 0
    plus = np.where(even, thresholds["even_plus"], thresholds["odd_plus"])
    minus = np.where(even, thresholds["even_minus"], thresholds["odd_minus"])
    offset = np.where(even, thresholds["even_edge"], thresholds["odd_edge"])
    eye = measure.threshold_eye(samples[1:], sampled_bits[1:], previous, plus, minus)
    eye_nodfe = measure.threshold_eye(samples[1:], sampled_bits[1:], previous, offset, offset)
    _, h1_fit, _ = measure.first_postcursor(samples, sampled_bits)
    np.savetxt(os.path.join(folder, "eye.txt"),
               np.column_stack([clocks[keep] + aperture, samples, sampled_bits, phases[keep]]))
    save_traces(os.path.join(folder, "eye_traces.txt"), time, differential, clocks[keep] + aperture,
                sent[index[keep] - 1])
    with open(os.path.join(folder, "thresholds.txt"), "w") as handle:
        handle.write(" ".join(f"{thresholds[slicer]:.6g}" for slicer in SLICERS) + "\n")

    # energy over the compared bits
    start, end = clocks[keep][0], clocks[keep][-1]
    energy = measure.energy_per_bit(time, -table[:, 6], corner.vdd, start, end, (end - start) / UI)
    return {"errors": errors, "bits": bits, "latency": latency, "edge_errors": edge_miss,
            "transitions": transitions, "edge_offset": float(np.max(np.abs(edge_offsets))), "eye": eye,
            "eye_nodfe": eye_nodfe, "h1_fit": h1_fit, "energy": energy}


# model

def handover_codes(handover):
    """Pin codes of the transistor deck from the model's handover figures.

    Binary interpolator codes drive the pins in Gray code. Each trim pin takes the logic's own sign and
    magnitude bits, code5 first, so a trim of zero keeps the sign the logic gave it.
    """
    codes = {"dcode": lane_codes.pin_bits(handover["data_code"]),
             "ecode": lane_codes.pin_bits(handover["edge_code"])}
    values = {}
    for slicer in SLICERS:
        raw = handover[TRIM_PINS[slicer]]
        if not 0 <= raw < 64:
            raise measure.MeasurementError(f"{TRIM_PINS[slicer]} = {raw} is not a 6-bit code")
        codes[TRIM_PINS[slicer]] = [(raw >> bit) & 1 for bit in range(5, -1, -1)]
        values[slicer] = handover[f"trim_{slicer}"]
        if (raw & 31) != abs(values[slicer]) or (values[slicer] > 0) != bool(raw & 32) and values[slicer] != 0:
            raise measure.MeasurementError(f"{TRIM_PINS[slicer]} = {raw} does not hold the trim {values[slicer]}")
    return codes, values


def applied_thresholds(corner, values, common_mode, clocks):
    """Thresholds of the six slicers at their applied codes, measured in one trip run on the bench's clock run."""
    searches = [{slicer: values[slicer] for slicer in ("even_plus", "odd_plus", "even_edge", "odd_edge")},
                {slicer: values[slicer] for slicer in ("even_minus", "odd_minus", "even_edge", "odd_edge")}]
    trips = model_blocks.trip_run(corner, "applied", searches, common_mode, clocks)
    return {slicer: trips[(slicer, values[slicer])] for slicer in SLICERS}


def start_build(pool, corner):
    """Find the model bench that make model-build made, or start a build of its own beside the block runs."""
    folder = os.path.join(corner.folder, "model")
    os.makedirs(folder, exist_ok=True)
    return folder, pool.submit(model_run.bench_binary, folder)


def blocks_and_params(corner):
    blocks = model_blocks.block_runs(corner)
    model_blocks.report(blocks)
    path = model_blocks.write_params(corner, blocks, os.path.join(corner.folder, PARAMS_FILE))
    log(f"model parameters written to {path}")
    return blocks, path


def print_blocks(blocks):
    cursors = blocks["cursors"]
    print(f"main_mv = {cursors['main'] * 1e3:.1f}")
    print(f"h1_mv = {cursors['h1'] * 1e3:.1f}")
    print(f"aperture_ps = {blocks['aperture'] * 1e12:.1f}")
    print(f"sampling_delay_ps = {cursors['peak_delay_ps']:.1f}")
    for slicer in SLICERS:
        print(f"trip_{slicer}_mv = {blocks['trips'][slicer] * 1e3:.2f}")
    print(f"dac_step_mv = {(blocks['dac'][-1] - blocks['dac'][0]) / 62 * 1e3:.2f}")
    print(f"dac_plus31_mv = {blocks['dac'][-1] * 1e3:.2f}")
    print(f"dac_minus31_mv = {blocks['dac'][0] * 1e3:.2f}")
    print(f"integration_ps = {blocks['noise']['integration'] * 1e12:.1f}")
    print(f"noise_mv = {blocks['noise']['noise'] * 1e3:.3f}")


def h1_lines(figures, table):
    """The h1 search's codes with errors on each side and the middle it took, in codes and in mV."""
    lines = []
    for name in ("h1_lower", "h1_code", "h1_upper"):
        code = figures[name]
        lines.append(f"{name} = {code}")
        # every mark and middle lies within the table's codes
        lines.append(f"{name}_mv = {slicer_model.applied_shift(table, code) * 1e3:.1f}")
    lines += [f"h1_upper_errors = {figures['h1_upper_errors']}", f"h1_lower_errors = {figures['h1_lower_errors']}"]
    return lines


def model_bench(corner):
    """Block runs, parameter file, and the train, wake and ber scenarios of the logic on the model."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        folder, build_job = start_build(pool, corner)
        blocks, params = blocks_and_params(corner)
        binary = build_job.result()

    # Each scenario runs even when one before it failed. A logic that does not train is a result, not a
    # failed run, so train_us takes the bench's limit and fails its row, and wake and ber print nothing.
    results = {}
    failed = {}
    untrained = {}
    for name in ("train", "wake", "ber"):
        try:
            results[name] = model_run.SCENARIOS[name](params, folder, binary)
        except model_run.NotTrained as error:
            log(f"{name}: the logic did not train: {error}")
            untrained[name] = error
        except measure.MeasurementError as error:
            log(f"{name} failed: {error}")
            failed[name] = str(error)

    print_blocks(blocks)
    if "train" in untrained:
        log(f"train_us is the bench's limit of {untrained['train'].limit_us:.0f} us, because the logic did not train")
        print(f"train_us = {untrained['train'].limit_us:.2f}")
    if "train" in results:
        figures = results["train"]
        print(f"train_us = {figures['train_us']:.2f}")
        print(f"train_us_plus = {figures['train_us_+1000']:.2f}")
        print(f"train_us_minus = {figures['train_us_-1000']:.2f}")
        print("\n".join(h1_lines(figures, blocks["dac"])))
        print(f"h1_sides_on_errors = {figures['h1_sides_on_errors']}")
    if "wake" in results:
        figures = results["wake"]
        print(f"wake_us = {figures['wake_us']:.3f}")
        print(f"wake_us_data = {figures['wake_us_data']:.3f}")
        print(f"wake_us_return = {figures['wake_us_return']:.3f}")
    if "ber" in results:
        figures = results["ber"]
        for name in ("ber_errors", "ber_bits", "ber_slips"):
            print(f"{name} = {figures[name]}")
        print(f"ber_jitter_ps = {figures['ber_jitter_ps']:.2f}")
        print(f"ber_noise_mv = {figures['ber_noise_mv']:.3f}")
    if failed:
        raise SystemExit(f"lane: model scenarios failed: {', '.join(failed)}\n"
                         + "\n".join(f"lane: {name}: {reason}" for name, reason in failed.items()))
    if untrained:
        log(f"the logic did not train in {', '.join(untrained)}: {next(iter(untrained.values()))}")


# lane

def lane_bench(corner):
    """Block runs, the model's handover at 0 ppm, and the whole transistor lane at the handed-over codes."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        folder, build_job = start_build(pool, corner)
        blocks, params = blocks_and_params(corner)
        binary = build_job.result()
    cursors = blocks["cursors"]
    aperture = blocks["aperture"]

    # model handover at the deck's launch, clock phase and channel delay
    handover = model_run.handover(params, folder, binary)
    codes, values = handover_codes(handover)
    log(f"handover: data code {handover['data_code']}, edge code {handover['edge_code']}, trims "
        + ", ".join(f"{slicer} {values[slicer]}" for slicer in SLICERS)
        + f", model eye {handover['eye_mv']:.1f} mV, sampling {handover['sample_offset_ps']:.1f} ps from the peak")

    # transistor lane, with the applied thresholds measured beside it
    launch = LANE_LAUNCH
    arrival = launch + cursors["peak_delay_ps"] * 1e-12
    settle = arrival + SETTLE_BITS * UI
    stop = settle + WORD_LATENCY + COMPARED_BITS * UI
    sent = prbs7(int(np.ceil((stop - launch) / UI)) + 4, seed=PRBS_SEED)
    with ThreadPoolExecutor(max_workers=2) as pool:
        threshold_job = pool.submit(applied_thresholds, corner, values, cursors["common_mode"], blocks["clocks"])
        lane_job = pool.submit(lane_run, corner, codes, sent, launch, stop)
        thresholds = threshold_job.result()
        table, lane_folder, lane_cpu, lane_peak_mb, counts = lane_job.result()
    log("applied thresholds " + ", ".join(f"{slicer} {thresholds[slicer] * 1e3:.2f}" for slicer in SLICERS)
        + " mV")
    with open(os.path.join(corner.folder, "lane_inputs.json"), "w") as handle:
        json.dump({"launch": launch, "settle": settle, "stop": stop, "cursors": cursors, "thresholds": thresholds,
                   "aperture": aperture, "codes": codes, "handover": handover}, handle, indent=1)
    figures = lane_figures(corner, table, lane_folder, sent, launch, settle, cursors, thresholds, aperture)
    eye_error = measure.eye_error_pct(handover["eye_mv"] * 1e-3, figures["eye"])
    simulated_bits = (stop - launch) / UI

    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"edge_errors = {figures['edge_errors']}")
    print(f"eye_mv = {figures['eye'] * 1e3:.1f}")
    print(f"model_eye_mv = {handover['eye_mv']:.1f}")
    print(f"eye_error_pct = {eye_error:.1f}")
    print(f"eye_nodfe_mv = {figures['eye_nodfe'] * 1e3:.1f}")
    print(f"eye_h1_mv = {figures['h1_fit'] * 1e3:.1f}")
    print(f"energy_pj_per_bit = {figures['energy'] * 1e12:.2f}")
    print_blocks(blocks)
    print(f"data_code = {handover['data_code']}")
    print(f"edge_code = {handover['edge_code']}")
    for slicer in SLICERS:
        print(f"trim_{slicer} = {values[slicer]}")
    for slicer in SLICERS:
        print(f"threshold_{slicer}_mv = {thresholds[slicer] * 1e3:.2f}")
    print("\n".join(h1_lines(handover, blocks["dac"])))
    print(f"sampling_instant_ps = {handover['sampling_instant_ps']:.1f}")
    print(f"phase_error_ps = {handover['sample_offset_ps']:.1f}")
    print(f"latency_bits = {figures['latency']}")
    print(f"edge_transitions_judged = {figures['transitions']}")
    print(f"edge_clock_offset_ps = {figures['edge_offset'] * 1e12:.1f}")
    print(f"cpu_s_per_bit = {lane_cpu / simulated_bits:.2f}")
    print(f"time_points = {counts['points']}")
    print(f"rejected_points = {counts['rejected']}")
    print(f"newton_iterations = {counts['iterations']}")
    print(f"load_time_pct = {100 * counts['load_s'] / counts['analysis_s']:.0f}")
    print(f"peak_memory_mb = {lane_peak_mb:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lane bench, or with --model the model bench.")
    parser.add_argument("--model", action="store_true", help="run the logic on the model and stop there")
    args = parser.parse_args(argv)
    corner = Corner()
    log(f"{'model' if args.model else 'lane'} bench at corner {corner.name}, {corner.vdd} V")
    try:
        if args.model:
            model_bench(corner)
        else:
            lane_bench(corner)
    except measure.MeasurementError as error:
        raise SystemExit(f"lane: {error}")


if __name__ == "__main__":
    main()
