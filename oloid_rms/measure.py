# ---------------------------------------------------------------------------
# measure.py   waveform measurements of the benches
# ---------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasurementError("time and value vectors must be equal and longer than one")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, y


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal on the simulator's own steps."""
    t, y = _checked(t, y)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start} to {stop} outside the record {t[0]} to {t[-1]}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.trapezoid(values, grid) / (stop - start))


def ripple_pp_pct(t, y, start, stop):
    """Peak-to-peak over mean of y in [start, stop], in percent."""
    t, y = _checked(t, y)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasurementError("too few samples in the ripple window")
    mean = window_mean(t, y, start, stop)
    if mean <= 0:
        raise MeasurementError(f"mean {mean} is not positive")
    return float(100 * (y[inside].max() - y[inside].min()) / mean)


def settle_time(t, y, reference, tolerance, start=0.0):
    """Time from start until y stays within tolerance x reference of reference.

    Returns None when the last sample lies outside the band, because then the
    output never settled within the record.
    """
    t, y = _checked(t, y)
    if not reference > 0:
        raise MeasurementError(f"reference {reference} is not positive")
    outside = np.abs(y - reference) > tolerance * reference
    outside[t < start] = True
    if outside[-1]:
        return None
    last = np.nonzero(outside)[0]
    if len(last) == 0:
        return 0.0
    k = last[-1]
    # crossing into the band between samples k and k + 1
    edge = reference + np.sign(y[k] - reference) * tolerance * reference
    if y[k + 1] != y[k] and t[k] >= start:
        crossing = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    else:
        crossing = t[k + 1]
    return float(max(crossing, start) - start)


def peak_over_final(t, y, reference, start=0.0):
    """Largest y after start over the reference value."""
    t, y = _checked(t, y)
    if not reference > 0:
        raise MeasurementError(f"reference {reference} is not positive")
    return float(y[t >= start].max() / reference)
