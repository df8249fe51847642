"""Eye plot of a lane run"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, __file__.rsplit("/scripts/", 1)[0])
from scripts import measure  # noqa: E402


def main(source, target):
    table = measure.read_table(source, 3)
    samples = table[:, 1] * 1e3
    bits = table[:, 2].astype(int)
    _, h1, _ = measure.first_postcursor(samples, bits)
    corrected = samples[1:] - h1 * (2 * bits[:-1] - 1)
    current = bits[1:]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for value, colour in ((1, "tab:blue"), (0, "tab:red")):
        chosen = corrected[current == value]
        axes.plot(np.flatnonzero(current == value), chosen, ".", color=colour, label=f"bit {value}")
    eye = corrected[current == 1].min() - corrected[current == 0].max()
    axes.axhline(corrected[current == 1].min(), color="grey", linewidth=0.8)
    axes.axhline(corrected[current == 0].max(), color="grey", linewidth=0.8)
    axes.set_xlabel("bit")
    axes.set_ylabel("CTLE output after h1 (mV)")
    axes.set_title(f"DFE-corrected samples, eye {eye:.0f} mV, h1 {h1:.0f} mV")
    axes.legend(loc="right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_eye: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py EYE_TABLE PNG")
    main(sys.argv[1], sys.argv[2])
