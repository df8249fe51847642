"""Cold training on the model, its sequence and a plot of the loop against time."""

import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if __package__ in (None, ""):
    sys.path.insert(0, ROOT)

from scripts import model_run, sv_build  # noqa: E402
from scripts.measure import MeasurementError  # noqa: E402

STATES = {0: "stop", 1: "precharge", 2: "calibrate", 3: "activity", 4: "acquire", 5: "shift", 6: "h1 search",
          7: "confirm", 8: "track", 9: "idle", 10: "wake", 15: "fault"}
TRACE = re.compile(r"^trace (\S+) us state (\d+) trained \d+ narrow \d+ locked \d+ phase +(\S+) frequency +(\S+) "
                   r"offset +\S+ h1 -?\d+ errors (\d+)\s*$")
SEQUENCE = re.compile(r"^sequence (\S+) us state (\d+)\s*$")
RELEASE_US = 0.1
TRACE_US = 0.05


def log(message):
    sys.stdout.write(f"plot_training: {message}\n")
    sys.stdout.flush()


def parse(text):
    """Trace rows (time from reset release in us, data code, frequency, errors) and state changes."""
    rows = []
    states = []
    for line in text.splitlines():
        match = TRACE.match(line)
        if match:
            try:
                rows.append([float(match.group(1)) - RELEASE_US, float(match.group(3)), float(match.group(4)),
                             float(match.group(5))])
            except ValueError as error:
                raise MeasurementError(f"trace line with a bad number: {line!r}") from error
            continue
        if line.startswith("trace "):
            raise MeasurementError(f"trace line not understood: {line!r}")
        match = SEQUENCE.match(line)
        if match:
            state = int(match.group(2))
            if state not in STATES:
                raise MeasurementError(f"unknown sequencer state {state}")
            states.append((float(match.group(1)) - RELEASE_US, STATES[state]))
    if len(rows) < 2:
        raise MeasurementError("the run printed no loop trace")
    if not states:
        raise MeasurementError("the run printed no sequencer states")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError("trace times do not rise")
    return table, states


def plot(table, states, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    # the code wraps from 63 to 0 at 1000 ppm, so it is drawn as points
    axes[0].plot(table[:, 0], table[:, 1], ".", markersize=1.5)
    axes[0].set_ylabel("data code")
    axes[0].set_ylim(0, 64)
    axes[1].plot(table[:, 0], table[:, 2], linewidth=0.8)
    axes[1].set_ylabel("frequency\n(codes/cycle)")
    axes[2].plot(table[:, 0], table[:, 3], linewidth=0.8)
    axes[2].set_ylabel("errors")
    axes[2].set_xlabel("time after reset release (us)")
    for axis in axes:
        for time, _ in states:
            axis.axvline(time, color="0.8", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the model from cold and plot the loop.")
    parser.add_argument("params", help="model parameter file of a model bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--ppm", type=float, default=1000.0)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "training"))
    parser.add_argument("--title", default="cold training on the model")
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.folder, exist_ok=True)
        binary = model_run.build(args.folder)
        text = sv_build.run(binary, [f"params={os.path.abspath(args.params)}", "scenario=train", f"ppm={args.ppm}",
                                     f"trace={TRACE_US}", "sequence"], cwd=args.folder, timeout=model_run.RUN_TIMEOUT_S,
                            log=log)
        figures = model_run.parse(text, ["train_us", "trained_us"])
        table, states = parse(text)
        plot(table, states, args.output, args.title)
    except (MeasurementError, sv_build.BuildError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    for time, name in states:
        print(f"{time:8.3f} us  {name}")
    print(f"trained_us = {figures['trained_us']:.2f}")
    print(f"train_us = {figures['train_us']:.2f}")
    log(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
