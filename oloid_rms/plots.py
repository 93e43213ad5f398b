# ---------------------------------------------------------------------------
# plots.py   datasheet curves from the sign-off and curves runs
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import trim
from .spice import SimulationError, read_wrdata

SIZE = (6.0, 3.4)
DPI = 100


def read_table(path, columns):
    """Rows of a CSV table with the given header, as a float array."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table at {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != tuple(columns):
            raise SimulationError(f"{path}: columns {header} are not {list(columns)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append([float(x) for x in row])
            except ValueError:
                raise SimulationError(f"{path}:{number}: unparsed row {row}")
            if len(row) != len(columns):
                raise SimulationError(f"{path}:{number}: {len(row)} fields")
    if not rows:
        raise SimulationError(f"{path}: no rows")
    return np.array(rows)


def transfer_error(table):
    """Input magnitude and percent error of the output against it."""
    magnitude = np.abs(table[:, 0])
    return magnitude, 100 * (table[:, 1] / magnitude - 1)


def plot_transfer(table, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for sign, style, label in ((1, "o-", "positive"), (-1, "s--", "negative")):
        rows = table[np.sign(table[:, 0]) == sign]
        magnitude, error = transfer_error(rows)
        left.loglog(1e9 * magnitude, 1e9 * rows[:, 1], style, markersize=3, label=label)
        right.semilogx(1e9 * magnitude, error, style, markersize=3, label=label)
    left.set_xlabel("DC input (nA)")
    left.set_ylabel("output (nA)")
    right.set_xlabel("DC input (nA)")
    right.set_ylabel("error (%)")
    right.axhspan(-3, 3, color="0.9")
    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_trim_law(table, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    codes = np.arange(len(trim.CODES))
    axis.plot(table[:, 0], table[:, 1], "o", markersize=3, label="measured gain")
    designed = np.array([trim.gain_law(int(code)) for code in codes])
    # the designed law scaled to the measured gain at the nominal code
    nominal = table[table[:, 0] == trim.NOMINAL_CODE, 1]
    if len(nominal) != 1:
        raise SimulationError("trim law lacks the nominal code")
    scale = nominal[0] / trim.gain_law(trim.NOMINAL_CODE)
    axis.plot(codes, scale * designed, "-", linewidth=0.8, label="designed law, scaled")
    axis.axhline(1.0, color="0.5", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain at +-1 nA")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_responses(settle, startup, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(1e3 * (settle[:, 0] - 50e-3), 1e9 * settle[:, 1], label="input step 0 to 1 nA at t = 0")
    axis.plot(1e3 * startup[:, 0], 1e9 * startup[:, 1], label="supply ramp at t = 0, 1 nA input")
    axis.set_xlim(-5, 60)
    # the pin current of the supply ramp's first microseconds is off the scale
    axis.set_ylim(-0.2, 1.5)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("output (nA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--curves", default="build/signoff/datasheet/spec/curves/tt")
    parser.add_argument("--signoff", default="build/signoff/oloid_rms/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        transfer = read_table(Path(args.curves) / "transfer.csv", ("input_a", "output_a"))
        law = read_table(Path(args.curves) / "trim_law.csv", ("code", "gain"))
        settle = read_wrdata(Path(args.signoff) / "settle" / "tt" / "output.txt", 1)
        startup = read_wrdata(Path(args.signoff) / "startup" / "tt" / "output.txt", 1)
        plot_transfer(transfer, out / "transfer.png")
        plot_trim_law(law, out / "trim_law.png")
        plot_responses(settle, startup, out / "responses.png")
    except SimulationError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
