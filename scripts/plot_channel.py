"""Channel loss plot."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.channel_pulse import (AC_FILE, CIRCUITS, INPUT_PORT, RETURN_LOSS_BAND, PulseError,  # noqa: E402
                                   read_ac, return_loss)

DECK = ROOT / "benches" / "channel.sp"
SCRATCH = ROOT / "build" / "channel_plot"
FIGURE = ROOT / "doc" / "figures" / "channel_loss.png"
TOP_FREQUENCY = 5e9


def run_deck(folder):
    """Run the channel deck in folder and return the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    # Turn off the reference value printed at every time point, because this .spiceinit hides signoff's.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset norefvalue\n")
    deck = folder / "channel.sp"
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    print(f"plot_channel: running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PulseError(f"ngspice failed, see {folder / 'run.log'}")
    return folder


def plot(folder, figure):
    """Draw the differential insertion loss of both circuits and the channel's return loss to 5 GHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, vectors = read_ac(folder / AC_FILE, CIRCUITS + (INPUT_PORT,))
    keep = frequency <= TOP_FREQUENCY
    labels = {"bare": "channel, matched ports", "link": "with coupling and 200 fF pads"}
    drawing, (axes, lower) = plt.subplots(2, 1, figsize=(6, 6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for circuit, label in labels.items():
        loss = -20 * np.log10(np.abs(2 * vectors[circuit][keep]))
        style = "-" if circuit == "bare" else "--"
        axes.plot(frequency[keep] / 1e9, loss, style, label=label)

    # Nyquist point
    bare = -20 * np.log10(np.abs(2 * vectors["bare"]))
    at_nyquist = np.interp(1e9, frequency, bare)
    axes.plot([1], [at_nyquist], "ko")
    axes.annotate(f"{at_nyquist:.1f} dB at 1 GHz", (1, at_nyquist), xytext=(1.3, at_nyquist - 3))

    axes.set_xlim(0, TOP_FREQUENCY / 1e9)
    axes.invert_yaxis()
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("channel model, ngspice .ac of benches/channel.sp", fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")

    # return loss of the channel alone, worst point of the band marked
    reflection = np.abs(2 * vectors[INPUT_PORT][keep] - 1)
    lower.plot(frequency[keep] / 1e9, -20 * np.log10(np.maximum(reflection, 1e-10)))
    worst, at = return_loss(frequency, vectors[INPUT_PORT])
    low, high = RETURN_LOSS_BAND
    lower.axvspan(low / 1e9, high / 1e9, color="0.9")
    lower.plot([at / 1e9], [worst], "ko")
    lower.annotate(f"{worst:.1f} dB worst from {low / 1e9:.1f} to {high / 1e9:.0f} GHz", (at / 1e9, worst),
                   xytext=(at / 1e9 + 0.3, worst - 8))
    lower.set_ylim(0, 60)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("return loss (dB)")
    lower.grid(True, alpha=0.4)

    drawing.tight_layout()
    figure.parent.mkdir(parents=True, exist_ok=True)
    drawing.savefig(figure)
    print(f"plot_channel: wrote {figure} ({figure.stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the channel's differential insertion and return loss.")
    parser.add_argument("--run", type=Path, help="existing run folder of the channel deck")
    parser.add_argument("--output", type=Path, default=FIGURE)
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.run or run_deck(SCRATCH)
        plot(folder, arguments.output)
    except PulseError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
