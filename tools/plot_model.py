#!/usr/bin/env python3
"""Plot the model's band error and every state's ripple sidebands at each corner."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
DIRECTIONS = (("tx", "TX"), ("rx", "RX"))
FREQUENCIES = (26, 27, 28, 29, 30)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """Figures printed as 'name = value' in a model run's log."""
    print(f"reading {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def pick(figures, name, path):
    if name not in figures or not np.isfinite(figures[name]):
        raise SystemExit(f"error: {path} has no figure {name}")
    return figures[name]


def main(argv):
    if len(argv) != 4:
        print("usage: plot_model.py build/signoff/phasor/spec/model BAND.png SIDEBANDS.png", file=sys.stderr)
        return 2
    runs = {}
    for corner in CORNERS:
        path = os.path.join(argv[1], corner, "command.log")
        runs[corner] = (read_figures(path), path)

    # draw the RMS errors over the band
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for corner, (figures, path) in runs.items():
        for column, (direction, title) in enumerate(DIRECTIONS):
            phase = [pick(figures, f"{direction}_rms_phase_{f}ghz_deg", path) for f in FREQUENCIES]
            gain = [pick(figures, f"{direction}_rms_gain_{f}ghz_db", path) for f in FREQUENCIES]
            axes[0, column].plot(FREQUENCIES, phase, marker="o", label=corner)
            axes[1, column].plot(FREQUENCIES, gain, marker="o", label=corner)
            axes[0, column].set_title(f"{title}, typical tables, model")
    for column in range(2):
        axes[0, column].set_ylabel("RMS phase error (deg)")
        axes[1, column].set_ylabel("RMS gain error (dB)")
        axes[1, column].set_xlabel("frequency (GHz)")
        for row in range(2):
            axes[row, column].grid(True, alpha=0.3)
    axes[0, 1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    print(f"wrote {argv[2]}")

    # draw every state's worst sideband
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner, (figures, path) in runs.items():
        for column, (direction, title) in enumerate(DIRECTIONS):
            levels = [pick(figures, f"{direction}_sideband_s{k:02d}_dbc", path) for k in range(16)]
            axes[column].plot(range(16), levels, marker="o", label=corner)
            axes[column].set_title(f"{title} sidebands, model")
    for column in range(2):
        axes[column].axhline(-40, color="black", linewidth=0.8)
        axes[column].set_xticks(range(0, 16, 3))
        axes[column].set_xlabel("state")
        axes[column].grid(True, alpha=0.3)
    axes[0].set_ylabel("worst sideband (dBc)")
    axes[0].set_ylim(top=-38)
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=80)
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
