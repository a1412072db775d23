"""Per-state table of the states bench."""

import os
import sys

import numpy as np

from . import measure
from .dataio import complex_vector, read_vectors
from .measure import MeasureError, exit_status

DIRECTIONS = (("TX", 0), ("RX", measure.STATES))
HEADER = (("state", "target", "relative", "phase", "gain", "gain", "common", "antenna"),
          ("", "phase", "phase", "error", "", "error", "port", "port"),
          ("", "(deg)", "(deg)", "(deg)", "(dB)", "(dB)", "(dB)", "(dB)"))
WIDTHS = (5,) + (10,) * 7


def read_states(folder):
    """Gains and port reflections of each direction's 16 states from the bench's states.dat."""
    path = os.path.join(folder, "states.dat")
    vectors = read_vectors(path, ["gain_re", "gain_im", "com_re", "com_im", "ant_re", "ant_im"])
    gain, common, antenna = (complex_vector(vectors, stem) for stem in ("gain", "com", "ant"))
    count = 2 * measure.STATES
    if not gain.size == common.size == antenna.size == count:
        raise MeasureError(f"{path}: expected {count} states of gain and reflection")
    return {direction: (gain[offset:offset + measure.STATES], common[offset:offset + measure.STATES],
                        antenna[offset:offset + measure.STATES])
            for direction, offset in DIRECTIONS}


def state_rows(gains, common, antenna):
    """One row for each state: state, target, relative phase, phase error, gain, gain error, reflections."""
    columns = (np.arange(measure.STATES), measure.target_phases_deg(), measure.relative_phases_deg(gains),
               measure.phase_errors_deg(gains), measure.gains_db(gains), measure.gain_errors_db(gains),
               measure.reflections_db(common), measure.reflections_db(antenna))
    if any(np.shape(column) != (measure.STATES,) for column in columns):
        raise MeasureError(f"expected {measure.STATES} states in every column")
    return [tuple(float(column[k]) for column in columns) for k in range(measure.STATES)]


def summary(gains, common, antenna):
    return {"rms_phase_deg": measure.rms_phase_error_deg(gains),
            "rms_gain_db": measure.rms_gain_error_db(gains),
            "avg_gain_db": measure.average_gain_db(gains),
            "states_steered": measure.states_steered(gains),
            "common_db": measure.worst_db(common),
            "antenna_db": measure.worst_db(antenna)}


def format_table(direction, rows, figures):
    lines = [f"== {direction} states at 28 GHz, reflection S11 at the common port and S22 at the antenna port"]
    lines += ["".join(name.rjust(width) for name, width in zip(names, WIDTHS)) for names in HEADER]
    for row in rows:
        state, *values = row
        cells = [f"{int(state)}"] + [f"{values[0]:.1f}"] + [f"{value:.2f}" for value in values[1:]]
        lines.append("".join(cell.rjust(width) for cell, width in zip(cells, WIDTHS)))
    lines.append(f"{direction}: RMS phase error {figures['rms_phase_deg']:.3f} deg, "
                 f"RMS gain error {figures['rms_gain_db']:.3f} dB, "
                 f"average gain {figures['avg_gain_db']:.2f} dB, "
                 f"{figures['states_steered']} states steered, "
                 f"worst common port {figures['common_db']:.2f} dB, "
                 f"worst antenna port {figures['antenna_db']:.2f} dB")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def table():
        if len(argv) != 1:
            raise MeasureError("usage: python3 -m phasor.states_table RUN_FOLDER")
        states = read_states(argv[0])
        tables = [format_table(direction, state_rows(*states[direction]), summary(*states[direction]))
                  for direction, _ in DIRECTIONS]
        print(f"states table from {os.path.join(argv[0], 'states.dat')}")
        print("\n".join(tables))

    return exit_status(table)


if __name__ == "__main__":
    sys.exit(main())
