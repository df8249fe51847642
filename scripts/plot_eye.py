"""Eye plot of a lane run"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import measure  # noqa: E402

UI_PS = 500.0


def main(folder, target, title):
    samples = measure.read_table(os.path.join(folder, "eye.txt"), 4)
    traces = measure.read_table(os.path.join(folder, "eye_traces.txt"), 82)
    # thresholds of the six slicers: even +h1 and -h1, odd +h1 and -h1, then the edge slicers
    even_plus, even_minus, odd_plus, odd_minus, _, _ = measure.read_table(
        os.path.join(folder, "thresholds.txt"), 6, minimum_rows=1)[0] * 1e3
    values = samples[:, 1] * 1e3
    bits = samples[:, 2].astype(int)
    odd = samples[:, 3].astype(int) == 1
    previous_bits = traces[:, 0].astype(int)
    plus = np.where(odd, odd_plus, even_plus)
    minus = np.where(odd, odd_minus, even_minus)
    eye = measure.threshold_eye(values[1:], bits[1:], previous_bits[1:], plus[1:], minus[1:])
    offsets = np.linspace(-UI_PS, UI_PS, traces.shape[1] - 1)

    # subtract the threshold that the previous bit selects on each sample's phase from each trace
    figure, (raw, corrected) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72, sharey=True)
    for index, (previous, trace) in enumerate(zip(previous_bits, traces[:, 1:] * 1e3)):
        colour = "tab:blue" if previous else "tab:orange"
        raw.plot(offsets, trace, color=colour, linewidth=0.4, alpha=0.5)
        threshold = plus[index] if previous else minus[index]
        corrected.plot(offsets, trace - threshold, color=colour, linewidth=0.4, alpha=0.5)
    for axes in (raw, corrected):
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.set_xlabel("time from sampling instant (ps)")
    raw.set_ylabel("CTLE output (mV differential)")
    raw.set_title("CTLE output, by previous bit")
    corrected.set_title(f"against +h1 {even_plus:.0f} / {odd_plus:.0f}, -h1 {even_minus:.0f} / {odd_minus:.0f} mV, "
                        f"eye {eye:.0f} mV", fontsize=9)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_eye: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_eye.py RUN_FOLDER PNG TITLE")
    main(*sys.argv[1:])
