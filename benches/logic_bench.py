#!/usr/bin/env python3
"""Logic bench"""

import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import model_params, sv_build  # noqa: E402

TOP = "logic_bench"
SOURCES = ["tb/logic_bench.sv", "tb/logic_checker.sv", "model/model_parameters.sv", "model/far_end.sv",
           "model/rx_lane_model.sv", "model/interpolator_model.sv", "model/select_mux_model.sv",
           "model/divider_model.sv", "model/deserializer_model.sv", "rtl/word_step.sv", "rtl/cdr_filter.sv",
           "rtl/offset_calibration.sv", "rtl/h1_search.sv", "rtl/prbs7.sv", "rtl/sequencer.sv",
           "rtl/registers.sv", "rtl/rx_logic.sv"]
# Registers start from random values, so the reset reaches every one of them through an edge.
COMPILE_OPTIONS = ["--assert", "--x-initial", "unique", "--x-assign", "unique"]
RUN_OPTIONS = ["+verilator+rand+reset+2", "+verilator+seed+7", "+verilator+error+limit+1000"]
CASES_FOLDER = "tests/cases"

# case name, parameter set
CASES = [
    ("cold_plus", "logic_typical.txt"),
    ("cold_minus", "logic_typical.txt"),
    ("unreachable", "logic_unreachable.txt"),
    ("boundary", "logic_boundary.txt"),
    ("bursts", "logic_bursts.txt"),
    ("idle_wake", "logic_typical.txt"),
    ("d10_track", "logic_typical.txt"),
    ("d10_cold", "logic_typical.txt"),
    ("late_data", "logic_typical.txt"),
    ("shift_plus", "logic_typical.txt"),
    ("shift_minus", "logic_typical.txt"),
    ("wake_noise", "logic_wake_noise.txt"),
    ("wake_phases", "logic_typical.txt"),
    ("track_hold", "logic_typical.txt"),
    ("calibration_trips", "logic_trips.txt"),
    ("h1_reach", "logic_h1_reach.txt"),
    ("h1_unbounded", "logic_h1_unbounded.txt"),
    ("h1_dac_end", "logic_h1_dac_end.txt"),
    ("h1_dac_end_trims", "logic_h1_dac_end_trims.txt"),
    ("shift_through", "logic_typical.txt"),
    ("cold_phases_zero", "logic_typical.txt"),
    ("cold_phases_plus50", "logic_typical.txt"),
    ("cold_phases_minus50", "logic_typical.txt"),
]

# Parameter sets: the typical model set with each case's own slicer offsets, noise and mute leakage.
# Slicer order is even +h1, even -h1, odd +h1, odd -h1, even edge, odd edge.
TYPICAL = "model_typical.txt"
OFFSETS_MV = [7.0, -9.0, 3.0, -12.0, 10.0, -5.0]
PARAMETER_SETS = {
    "logic_typical.txt": ("own offsets, 1 mV rms noise", OFFSETS_MV, None, None),
    # the even -h1 slicer sits beyond the DAC's reach of 184 mV
    "logic_unreachable.txt": ("even -h1 slicer beyond the DAC's reach", [7.0, 230.0, 3.0, -12.0, 10.0, -5.0],
                              None, None),
    # the even edge slicer 0.5 mV from the boundary between trims 1 and 2
    "logic_boundary.txt": ("even edge slicer 0.5 mV from a code boundary", None, "boundary", None),
    # a sending far end reaches about 70 mV through the mute, half the main cursor
    "logic_bursts.txt": ("far-end leakage of half the line signal through the mute", OFFSETS_MV, None, 0.5),
    # the +h1 threshold about 3 sigma of noise above an idle line
    "logic_wake_noise.txt": ("h1 of the lane's ff pulse run and 6 mV rms noise", OFFSETS_MV, "wake_noise", None),
    # trips 0.5 to 3.5 mV from their nearest codes
    "logic_trips.txt": ("the typical set's own trip points", None, "own_trips", None),
    # the even +h1 trim near +30, so the h1 search reaches the DAC's end one code up
    "logic_h1_reach.txt": ("even +h1 slicer trimmed near the top of the DAC", [-178.0, -9.0, 3.0, -12.0, 10.0, -5.0],
                           None, None),
    # the odd +h1 trim near -30 as well, so the search reaches the DAC's end one code down too
    "logic_h1_unbounded.txt": ("+h1 slicers trimmed near both ends of the DAC", [-178.0, -9.0, 178.0, -12.0, 10.0, -5.0],
                               None, None),
    # a DAC that ends below the +h1 eye's upper edge, every trip at zero, so the search's upper side steps clean
    # to code +31 with every trim at 0
    "logic_h1_dac_end.txt": ("DAC ending below the +h1 eye's upper edge, trips at zero", [0.0] * 6, "short_dac",
                             None),
    # the same DAC with the +h1 trips one step up and the -h1 trips one step down, so the +h1 trims come out at
    # -1 and the -h1 trims at +1, and the reach test alone would let the upper side step to +32
    "logic_h1_dac_end_trims.txt": ("DAC ending below the +h1 eye's upper edge, +h1 trims -1, -h1 trims +1", None,
                                   "short_dac_trims", None),
}

# DAC shift at code +31 of the short-DAC sets. On the typical pulse the h1 search meets its first errors near
# +140 mV and -61 mV (a DAC ending at 145 mV, errors at codes +30 and -13), so a DAC ending at 120 mV reaches the
# lower edge and not the upper one.
SHORT_DAC_MV = 120.0

# Cursors of the transistor lane's pulse run at ff (main 148.3 mV, h1 20.4 mV), the smallest h1 of the corners
WAKE_NOISE_MAIN_MV = 148.3
WAKE_NOISE_WIDTH_PS = 110.0
WAKE_NOISE_MV = 6.0
CASE_TIMEOUT = 600
FIGURE = re.compile(r"^(failures|bits_checked|calibration_fault_flagged) = (\d+)\s*$")
ASSERTION = re.compile(r"%Error|Assertion failed|^ERROR")


def log(message):
    sys.stdout.write(f"logic: {message}\n")
    sys.stdout.flush()


class CaseError(RuntimeError):
    """A case whose simulation did not finish or printed no figures."""


def parse_case(output, returncode):
    """Failures, bits checked and the calibration fault flag of one case's output.

    Every assertion message counts as a failure. A run that exits non-zero or lacks a figure raises CaseError.
    """
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise CaseError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in ("failures", "bits_checked", "calibration_fault_flagged") if name not in figures]
    if missing:
        raise CaseError(f"no {', '.join(missing)} in the output (exit {returncode})")
    assertions = [line for line in output.splitlines() if ASSERTION.search(line)]
    failures = figures["failures"] + len(assertions)
    # Verilator exits non-zero after an assertion message, which is already counted
    if returncode != 0 and not assertions:
        raise CaseError(f"the simulation exited with {returncode}")
    if figures["calibration_fault_flagged"] not in (0, 1):
        raise CaseError(f"calibration_fault_flagged is {figures['calibration_fault_flagged']}")
    return failures, figures["bits_checked"], figures["calibration_fault_flagged"]


def run_case(binary, name, parameters, folder):
    """Run one case and return its failures, bits checked and calibration fault flag."""
    plusargs = [f"params={os.path.join(ROOT, CASES_FOLDER, parameters)}", f"case={name}"] + RUN_OPTIONS
    command = sv_build.run_command(binary, plusargs)
    log(f"case {name} started")
    start = time.time()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=CASE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CaseError(f"case {name} did not finish within {CASE_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        if line.startswith("check ") or line.startswith("logic bench") or ASSERTION.search(line):
            log(f"  {line}")
    try:
        failures, bits, flagged = parse_case(output, result.returncode)
    except CaseError as error:
        raise CaseError(f"case {name}: {error}") from error
    log(f"case {name} finished in {time.time() - start:.1f} s with {failures} failures")
    return failures, bits, flagged


def read_records(path):
    """Records of a parameter file as a list of (name, values) in file order."""
    records = []
    with open(path) as handle:
        tokens = [line.split("#")[0].split() for line in handle]
    words = [word for line in tokens for word in line]
    index = 0
    while index < len(words):
        name = words[index]
        try:
            float(name)
        except ValueError:
            pass
        else:
            raise ValueError(f"{path}: value {name} where a record name was expected")
        values = []
        index += 1
        while index < len(words):
            try:
                values.append(float(words[index]))
            except ValueError:
                break
            index += 1
        records.append((name, values))
    return records


def format_value(value):
    return f"{value:.6g}"


def write_cases():
    """Write the bench's parameter sets from the typical model set."""
    typical = os.path.join(ROOT, CASES_FOLDER, TYPICAL)
    records = read_records(typical)
    dac = dict(records)["dac_mv"][1:]
    short_dac = [value * SHORT_DAC_MV / dac[-1] for value in dac]
    for name, (title, offsets, special, leak) in PARAMETER_SETS.items():
        lines = ["# lane model parameters for the logic bench",
                 f"# written by benches/logic_bench.py --write-cases from {TYPICAL}: {title}"]
        for record, values in records:
            if record == "trip_mv" and special != "own_trips":
                trips = list(offsets or OFFSETS_MV)
                if special == "boundary":
                    # the SAR decision at trim 2 flips where trip + dac(2) = 0
                    trips[4] = -dac[31 + 2] + 0.5
                elif special == "short_dac_trims":
                    # trip + dac(-1) = 0 on the +h1 slicers and trip + dac(+1) = 0 on the -h1 slicers
                    trips = [short_dac[31 + 1], -short_dac[31 + 1], short_dac[31 + 1], -short_dac[31 + 1], 0.0, 0.0]
                values = [6] + trips
            elif record == "noise_mv":
                values = [6] + [WAKE_NOISE_MV if special == "wake_noise" else 1.0] * 6
            elif record == "pulse_mv" and special == "wake_noise":
                pulse = model_params.typical_pulse(main_mv=WAKE_NOISE_MAIN_MV, width_ps=WAKE_NOISE_WIDTH_PS)
                values = [pulse.size] + list(pulse)
            elif record == "mute_leak" and leak is not None:
                values = [leak]
            elif record == "dac_mv" and special in ("short_dac", "short_dac_trims"):
                values = [len(short_dac)] + short_dac
            if len(values) == 1:
                lines.append(f"{record} {format_value(values[0])}")
            else:
                lines.append(f"{record} {int(values[0])}")
                body = values[1:]
                lines += [" ".join(format_value(value) for value in body[start:start + 10])
                          for start in range(0, len(body), 10)]
        with open(os.path.join(ROOT, CASES_FOLDER, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        log(f"wrote {name}")


def main():
    if sys.argv[1:] == ["--write-cases"]:
        write_cases()
        return 0
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic_bench"))
    os.makedirs(folder, exist_ok=True)
    selected = sys.argv[1:]
    cases = [case for case in CASES if not selected or case[0] in selected]

    # Build
    try:
        binary = sv_build.build(TOP, [os.path.join(ROOT, path) for path in SOURCES], os.path.join(folder, "build"),
                                extra=COMPILE_OPTIONS, log=log)
    except sv_build.BuildError as error:
        log(f"build failed: {error}")
        return 1

    # Run the cases
    failures = 0
    bits = 0
    flagged = 0
    for name, parameters in cases:
        try:
            case_failures, case_bits, case_flagged = run_case(binary, name, parameters, folder)
        except CaseError as error:
            log(str(error))
            return 1
        failures += case_failures
        bits += case_bits
        flagged = max(flagged, case_flagged)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"children used {usage.ru_utime + usage.ru_stime:.1f} CPU s, peak {usage.ru_maxrss / 1024:.0f} MB")
    print(f"failures = {failures}")
    print(f"bits_checked = {bits}")
    print(f"calibration_fault_flagged = {flagged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
