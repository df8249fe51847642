"""Model bench scenarios."""

import argparse
import glob
import os
import resource
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if __package__ in (None, ""):
    sys.path.insert(0, ROOT)

from scripts import measure, sv_build
from scripts.measure import MeasurementError

TOP = "model_bench"
MODEL_FILES = ["model_parameters.sv", "far_end.sv", "interpolator_model.sv", "select_mux_model.sv",
               "divider_model.sv", "deserializer_model.sv", "rx_lane_model.sv"]
TRAIN_PPM = (1000.0, -1000.0)
WAKE_PPM = 1000.0
BER_PPM = 1000.0
BER_BITS = 1000000
EYE_BITS = 20000
RUN_TIMEOUT_S = 1800
PREBUILT = os.path.join(ROOT, "build", "model")


class NotTrained(MeasurementError):
    """The bench ran to its end, and the logic did not train within the bench's limit."""

    def __init__(self, message, limit_us):
        super().__init__(message)
        self.limit_us = limit_us


def log(message):
    sys.stdout.write(f"model_run: {message}\n")
    sys.stdout.flush()


# build

def sources():
    """Model, logic and bench sources, the parameter package first."""
    files = [os.path.join(ROOT, "model", name) for name in MODEL_FILES]
    logic = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not logic:
        raise MeasurementError("no logic sources in rtl/")
    return files + logic + [os.path.join(ROOT, "tb", "model_checker.sv"), os.path.join(ROOT, "tb", "model_bench.sv")]


def build(folder, simulator="verilator"):
    try:
        return sv_build.build(TOP, sources(), os.path.join(folder, f"build_{simulator}"), simulator, log=log)
    except sv_build.BuildError as error:
        raise MeasurementError(str(error)) from error


def build_once(simulator="verilator", folder=PREBUILT):
    """Build the bench into build/model/<key>/ before a sign-off run, so that its benches share one binary."""
    try:
        return sv_build.build_once(TOP, sources(), folder, simulator, log=log)
    except sv_build.BuildError as error:
        raise MeasurementError(str(error)) from error


def bench_binary(folder, simulator="verilator", prebuilt=PREBUILT):
    """The binary that make model-build made of these sources, or else one built in the bench's folder.

    A copy of the project whose sources differ, such as a fault's, finds no binary of its key and builds its own.
    """
    try:
        binary, key = sv_build.built(TOP, sources(), prebuilt, simulator)
    except sv_build.BuildError as error:
        raise MeasurementError(str(error)) from error
    if binary:
        log(f"{TOP}: using {binary}, built by make model-build from these sources")
        return binary
    log(f"{TOP}: no binary of key {key} in {prebuilt}, so this run builds its own")
    return build(folder, simulator)


# results

def parse(text, names):
    """Figures `name = value` printed by the bench; every name must appear once and the bench must not fail."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or " " in parts[0].strip():
            continue
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError:
            continue
        if name in figures:
            raise MeasurementError(f"bench printed {name} twice")
        figures[name] = value
    if "model_failures" not in figures:
        raise MeasurementError("bench printed no model_failures line")
    if figures["model_failures"] != 0:
        failed = [line for line in text.splitlines() if "FAIL" in line]
        message = f"bench reported {int(figures['model_failures'])} failures: " + "; ".join(failed[:5])
        if figures.get("trained") == 0:
            if "train_limit_us" not in figures:
                raise MeasurementError(f"{message}; the bench printed no train_limit_us")
            raise NotTrained(message, figures["train_limit_us"])
        raise MeasurementError(message)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"bench printed no {', '.join(missing)}")
    return figures


def worst(results, name):
    """Largest figure over several runs, with the run that gave it."""
    if not results:
        raise MeasurementError(f"no runs to take the worst {name} from")
    key = max(results, key=lambda item: results[item][name])
    return results[key][name], key


def run_scenario(binary, params, scenario, folder, names, **plusargs):
    """Run one scenario of the bench in its own folder and return its figures."""
    tags = "".join(f"_{key}{value}" for key, value in plusargs.items() if os.sep not in str(value))
    run_folder = os.path.join(folder, scenario + tags)
    os.makedirs(run_folder, exist_ok=True)
    arguments = [f"params={os.path.abspath(params)}", f"scenario={scenario}"]
    arguments += [f"{key}={value}" for key, value in plusargs.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        text = sv_build.run(binary, arguments, cwd=run_folder, timeout=RUN_TIMEOUT_S, log=log)
    except sv_build.BuildError as error:
        raise MeasurementError(f"{scenario}: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(run_folder, "bench.log"), "w") as handle:
        handle.write(text)
    figures = parse(text, names)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log(f"{scenario} {plusargs}: " + ", ".join(f"{name} {figures[name]:g}" for name in names)
        + f" ({cpu:.1f} CPU s, peak {after.ru_maxrss / 1024:.0f} MB)")
    return figures


# scenarios

H1_FIGURES = ["h1_code", "h1_upper", "h1_lower", "h1_upper_errors", "h1_lower_errors"]


def sides_on_errors(results):
    """Fewest sides of the h1 search, of two, that ended on errors rather than on the DAC's reach, over the runs."""
    counts = []
    for key, figures in results.items():
        flags = [figures[name] for name in ("h1_upper_errors", "h1_lower_errors")]
        if any(flag not in (0, 1) for flag in flags):
            raise MeasurementError(f"run {key}: h1 side flags {flags} are not 0 or 1")
        counts.append(int(sum(flags)))
    if not counts:
        raise MeasurementError("no training run to read the h1 search from")
    return min(counts)


def train(params, folder, binary=None):
    """Cold training at both frequency offsets; train_us is the worse, with that run's h1 search.

    h1_sides_on_errors counts the sides of the h1 search that ended on errors, the fewer of the two runs.
    """
    binary = binary or build(folder)
    results = {ppm: run_scenario(binary, params, "train", folder, ["train_us", *H1_FIGURES], ppm=ppm)
               for ppm in TRAIN_PPM}
    value, ppm = worst(results, "train_us")
    figures = {"train_us": value, "train_worst_ppm": ppm}
    figures.update({f"train_us_{ppm:+.0f}": results[ppm]["train_us"] for ppm in TRAIN_PPM})
    figures.update({name: int(results[ppm][name]) for name in H1_FIGURES})
    figures["h1_sides_on_errors"] = sides_on_errors(results)
    return figures


def wake(params, folder, binary=None):
    """Wake from eight phases, with data at the wake command and with the far end returning 10 us later."""
    binary = binary or build(folder)
    results = {scenario: run_scenario(binary, params, scenario, folder, ["wake_us"], ppm=WAKE_PPM)
               for scenario in ("wake", "wake_return")}
    value, scenario = worst(results, "wake_us")
    return {"wake_us": value, "wake_worst_case": scenario, "wake_us_data": results["wake"]["wake_us"],
            "wake_us_return": results["wake_return"]["wake_us"]}


def ber(params, folder, binary=None, bits=BER_BITS):
    """Errors over a long run in the narrow gear, an estimate with the jitter and noise it names."""
    binary = binary or build(folder)
    figures = run_scenario(binary, params, "ber", folder,
                           ["ber_errors", "ber_bits", "ber_slips", "ber_jitter_ps", "ber_noise_mv"], ppm=BER_PPM,
                           bits=bits)
    if figures["ber_bits"] < bits:
        raise MeasurementError(f"ber run checked {figures['ber_bits']:.0f} bits, fewer than {bits}")
    result = {name: figures[name] for name in ("ber_jitter_ps", "ber_noise_mv")}
    result.update({name: int(figures[name]) for name in ("ber_errors", "ber_bits", "ber_slips")})
    return result


def eye_figures(path):
    """DFE-corrected eye from the recorded samples: applied thresholds, and the lane's fitted h1."""
    table = measure.read_table(path, 4)
    instants, samples, bits, thresholds = table[:, 0], table[:, 1], table[:, 2].astype(int), table[:, 3]
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError(f"{path}: sampling instants do not rise")
    margins = np.where(bits == 1, samples - thresholds, thresholds - samples)
    if not bits.any() or bits.all():
        raise MeasurementError(f"{path}: the eye needs both ones and zeros")
    applied = float(margins[bits == 1].min() + margins[bits == 0].min())
    _, h1, _ = measure.first_postcursor(samples, bits)
    fitted = measure.dfe_eye(samples, bits, h1)
    return {"eye_mv": applied, "eye_fit_mv": fitted, "eye_h1_mv": float(h1), "eye_samples": int(bits.size)}


def handover(params, folder, binary=None, bits=EYE_BITS):
    """Training at 0 ppm: the settled phase rounded, the six trims and the eye at those codes."""
    binary = binary or build(folder)
    codes = ["data_code", "edge_code", "trim_even_plus", "trim_even_minus", "trim_odd_plus", "trim_odd_minus",
             "trim_even_edge", "trim_odd_edge", "epcode", "emcode", "opcode", "omcode", "eecode", "oecode",
             "h1_code", "h1_upper", "h1_lower", "h1_upper_errors", "h1_lower_errors", "held_errors", "held_bits"]
    names = codes + ["sampling_instant_ps", "sample_offset_ps", "eye_mv"]
    eye_path = os.path.join(os.path.abspath(folder), "handover_eye.txt")
    figures = run_scenario(binary, params, "handover", folder, names, ppm=0.0, bits=bits, eye=eye_path)
    result = {name: figures[name] for name in names}
    result.update({name: int(figures[name]) for name in codes})
    if result["held_errors"] != 0:
        raise MeasurementError(f"{result['held_errors']} errors at the handed-over codes")
    fitted = eye_figures(eye_path)
    if abs(fitted["eye_mv"] - figures["eye_mv"]) > 0.1:
        raise MeasurementError(f"eye from the samples {fitted['eye_mv']:.2f} mV differs from the bench's "
                               f"{figures['eye_mv']:.2f} mV")
    result.update(fitted)
    return result


SCENARIOS = {"train": train, "wake": wake, "ber": ber, "handover": handover}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model bench scenarios on a parameter file.")
    parser.add_argument("params", nargs="?")
    parser.add_argument("--build-once", action="store_true",
                        help="build the bench into build/model/<key>/ for the sign-off run and stop")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"))
    parser.add_argument("--simulator", choices=sv_build.SIMULATORS, default="verilator")
    parser.add_argument("--scenarios", nargs="+", choices=list(SCENARIOS), default=list(SCENARIOS))
    args = parser.parse_args(argv)
    if args.build_once:
        try:
            print(build_once(args.simulator))
        except MeasurementError as error:
            print(f"model_run: {error}", file=sys.stderr)
            return 1
        return 0
    if args.params is None:
        parser.error("a parameter file is needed unless --build-once is given")
    try:
        os.makedirs(args.folder, exist_ok=True)
        binary = build(args.folder, args.simulator)
        figures = {}
        for name in args.scenarios:
            figures.update(SCENARIOS[name](args.params, args.folder, binary))
    except MeasurementError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
