# ---------------------------------------------------------------------------
# breakdown.py   sine against DC error split by block
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, window_mean
from .spice import SimulationError, read_wrdata

# columns of dc_pos.txt, dc_neg.txt and sine.txt after the scale
CURRENTS = ("abs1", "abs2", "isq", "ifilt", "ifb", "iout")

# means that must be positive
POSITIVE = ("abs12", "abs12_ifb", "abs1", "abs2", "isq", "ifilt", "ifb", "iout")

# input RMS of the sine and level of the DC points
LEVEL = 1e-9

# the last ten periods of the 1 kHz sine
WINDOW = (20e-3, 30e-3)


# ---------------------------------------------------------------------------
# Chain factors
# ---------------------------------------------------------------------------
def ripple(means):
    """Gain that the ripple on IFB gives the squarer, the c of the filter's factor."""
    return means["abs12_ifb"] * means["ifb"] / means["abs12"]


def factors(means):
    """Gain of each block from the time means of its currents.

    The loop sets mean(IFB)^2 = m F s c A^2, and IOUT = g mean(IFB), so the
    output is g sqrt(m F s c) A exactly. A is the RMS of the rectifier
    outputs as the squarer multiplies them, s the squarer's own error, c the
    gain of the ripple on IFB that the filter leaves, F the filter's
    transfer, m and g the output mirror and trim.
    """
    for name in POSITIVE:
        value = means.get(name)
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"mean of {name} is missing or not finite")
        if value <= 0:
            raise MeasurementError(f"mean of {name} is {value:g}, not positive")
    return {
        "rect": math.sqrt(means["abs12"]),
        "squarer": means["isq"] / means["abs12_ifb"],
        "filter": means["ifilt"] / means["isq"] * ripple(means),
        "output": means["iout"] / means["ifb"] * math.sqrt(means["ifb"] / means["ifilt"]),
    }


def shares(sine, positive, negative, level=LEVEL):
    """Each block's share of the sine against DC error, in percent.

    The DC side of each factor is the mean of both polarities, as the DC
    reference of the output is. The square-law blocks count at the square
    root. The rest is what the product of the shares leaves of the total.
    filter_ripple_pct is the part of the filter's share that comes from the
    ripple it leaves on IFB.
    """
    if not level > 0:
        raise MeasurementError(f"input level {level:g} is not positive")
    wave, up, down = factors(sine), factors(positive), factors(negative)
    dc = {name: (up[name] + down[name]) / 2 for name in wave}
    ratio = {
        "rect": wave["rect"] / dc["rect"],
        "squarer": math.sqrt(wave["squarer"] / dc["squarer"]),
        "filter": math.sqrt(wave["filter"] / dc["filter"]),
        "output": wave["output"] / dc["output"],
    }
    total = sine["iout"] / ((positive["iout"] + negative["iout"]) / 2)
    rest = total / math.prod(ratio.values())
    figures = {f"share_{name}_pct": 100 * (value - 1) for name, value in ratio.items()}
    figures["share_rest_pct"] = 100 * (rest - 1)
    figures["filter_ripple_pct"] = 100 * (math.sqrt(ripple(sine) / ((ripple(positive) + ripple(negative)) / 2)) - 1)
    figures["err_pct"] = 100 * (total - 1)
    figures["rect_sine_pct"] = 100 * (wave["rect"] / level - 1)
    figures["rect_dc_pct"] = 100 * (dc["rect"] / level - 1)
    return figures


# ---------------------------------------------------------------------------
# Means of the records
# ---------------------------------------------------------------------------
def point_means(row):
    """Means of one operating point, a row of the six currents."""
    row = np.asarray(row, dtype=float)
    if row.shape != (len(CURRENTS),):
        raise MeasurementError(f"{row.size} currents at a DC point, expected {len(CURRENTS)}")
    means = dict(zip(CURRENTS, map(float, row)))
    means["abs12"] = means["abs1"] * means["abs2"]
    means["abs12_ifb"] = means["abs12"] / means["ifb"]
    return means


def wave_means(t, columns, start, stop):
    """Time means over [start, stop] of the six currents and of the products."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != len(CURRENTS):
        raise MeasurementError(f"waveform has {columns.shape} values, expected {len(CURRENTS)} columns")
    wave = dict(zip(CURRENTS, columns.T))
    if np.any(wave["ifb"] <= 0):
        raise MeasurementError("IFB is not positive everywhere in the record")
    means = {name: window_mean(t, y, start, stop) for name, y in wave.items()}
    product = wave["abs1"] * wave["abs2"]
    means["abs12"] = window_mean(t, product, start, stop)
    means["abs12_ifb"] = window_mean(t, product / wave["ifb"], start, stop)
    return means


def breakdown_figures(folder, window=WINDOW):
    folder = Path(folder)
    rows = {}
    for side in ("pos", "neg"):
        data = read_wrdata(folder / f"dc_{side}.txt", len(CURRENTS), least_rows=1)
        if len(data) != 1:
            raise SimulationError(f"{folder / f'dc_{side}.txt'}: {len(data)} rows, expected one operating point")
        rows[side] = point_means(data[0, 1:])
    data = read_wrdata(folder / "sine.txt", len(CURRENTS))
    sine = wave_means(data[:, 0], data[:, 1:], *window)
    return shares(sine, rows["pos"], rows["neg"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m oloid_rms.breakdown", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = breakdown_figures(folder)
    except (SimulationError, MeasurementError) as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
