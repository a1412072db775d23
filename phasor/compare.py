"""Model against ripple bench sidebands."""

import csv
import json
import os
import sys

from .measure import MeasureError, exit_status

RUN = os.path.join("build", "signoff", "phasor")
# the ripple bench's row and the model's row of each direction
PAIRS = {"tx": ("tx_ripple_sideband", "model_tx_ripple_sideband"),
         "rx": ("rx_ripple_sideband", "model_rx_ripple_sideband")}


def read_report(folder):
    """Worst value of each row of the run's report.json."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: not JSON") from error
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise MeasureError(f"{path}: no figures")
    worst = {}
    for key, entry in figures.items():
        value = entry.get("value") if isinstance(entry, dict) else entry
        if key.startswith("spec.") and isinstance(value, (int, float)):
            worst[key[len("spec."):]] = float(value)
    return worst


def read_values(folder):
    """Value of each row at each corner from the run's spec/values.csv, keyed by (row, corner)."""
    path = os.path.join(folder, "spec", "values.csv")
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    values[(record["row"], record["where"])] = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise MeasureError(f"{path}: garbled record {record}") from error
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    return values


def differences(worst, values):
    """Model less ripple bench sideband (dB) of each direction at each corner and at the worst corner."""
    result = {}
    for direction, (bench_row, model_row) in PAIRS.items():
        for row in (bench_row, model_row):
            if row not in worst:
                raise MeasureError(f"report.json has no figure for {row}")
        corners = sorted({where for row, where in values if row in (bench_row, model_row)})
        if not corners:
            raise MeasureError(f"values.csv has no corner of {bench_row} or {model_row}")
        for corner in corners:
            for row in (bench_row, model_row):
                if (row, corner) not in values:
                    raise MeasureError(f"values.csv has no value of {row} at {corner}")
            result[(direction, corner)] = (values[(model_row, corner)], values[(bench_row, corner)])
        result[(direction, "worst")] = (worst[model_row], worst[bench_row])
    return result


def run(folder):
    result = differences(read_report(folder), read_values(folder))
    print(f"{'direction':<10}{'corner':<10}{'model (dBc)':>12}{'bench (dBc)':>12}{'difference (dB)':>17}")
    for (direction, corner), (model, bench) in result.items():
        print(f"{direction:<10}{corner:<10}{model:>12.2f}{bench:>12.2f}{model - bench:>17.2f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else RUN
    return exit_status(lambda: run(folder))


if __name__ == "__main__":
    sys.exit(main())
