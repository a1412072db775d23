#!/usr/bin/env python3
"""Plot the 16 states of each direction at every corner of a signoff run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from phasor import measure  # noqa: E402
from phasor.dataio import complex_vector, read_vectors  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_states.py build/signoff/phasor/spec/states OUT.png (one folder per corner)", file=sys.stderr)
        return 2
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for corner in CORNERS:
        path = os.path.join(argv[1], corner, "states.dat")
        print(f"reading {path}")
        gains = complex_vector(read_vectors(path, ["gain_re", "gain_im"]), "gain")
        for column, (offset, direction) in enumerate(((0, "TX"), (16, "RX"))):
            states = gains[offset:offset + 16]
            axes[0, column].plot(range(16), measure.phase_errors_deg(states), marker="o", label=corner)
            axes[1, column].plot(range(16), measure.gains_db(states), marker="o", label=corner)
            axes[0, column].set_title(f"{direction}, 28 GHz, typical tables")

    for column in range(2):
        axes[0, column].set_ylabel("phase error (deg)")
        axes[1, column].set_ylabel("gain (dB)")
        axes[1, column].set_xlabel("state")
        for row in range(2):
            axes[row, column].grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("jerboa-phasor, channel with the extracted core (vga, dacs)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
