# ---------------------------------------------------------------------------
# test_measure.py   waveform measurements and the settle post-processor
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from oloid_rms import post
from oloid_rms.measure import (MeasurementError, peak_over_final, ripple_pp_pct,
                               settle_time, window_mean)
from oloid_rms.spice import SimulationError


def test_window_mean_known_answers():
    t = np.linspace(0, 1, 1001)
    assert window_mean(t, t, 0.0, 1.0) == pytest.approx(0.5, rel=1e-6)
    # a full-wave rectified sine averages 2/pi of its peak
    assert window_mean(t, np.abs(np.sin(2 * np.pi * 5 * t)), 0.0, 1.0) == pytest.approx(2 / np.pi, rel=1e-3)


def test_window_mean_uneven_steps():
    t = np.array([0.0, 0.1, 0.2, 0.9, 1.0])
    assert window_mean(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0, rel=1e-9)


def test_ripple_known_answer():
    t = np.linspace(0, 0.01, 20001)
    y = 1e-9 * (1 + 0.01 * np.sin(2 * np.pi * 1e3 * t))
    assert ripple_pp_pct(t, y, 0.0, 0.01) == pytest.approx(2.0, rel=1e-3)


def test_settle_time_rising_and_falling():
    t = np.linspace(0, 20, 200001)
    rising = 1 - np.exp(-t)
    falling = 1 + np.exp(-t)
    assert settle_time(t, rising, 1.0, 0.01) == pytest.approx(math.log(100), rel=1e-4)
    assert settle_time(t, falling, 1.0, 0.01) == pytest.approx(math.log(100), rel=1e-4)


def test_settle_time_takes_the_last_excursion_in_either_order():
    t = np.linspace(0, 10, 10001)
    early = np.where((t > 1) & (t < 2), 1.5, 1.0)
    late = np.where((t > 6) & (t < 7), 0.5, 1.0)
    both = np.where((t > 1) & (t < 2), 1.5, late)
    reversed_order = np.where((t > 6) & (t < 7), 1.5, np.where((t > 1) & (t < 2), 0.5, 1.0))
    assert settle_time(t, early, 1.0, 0.01) == pytest.approx(2.0, abs=2e-3)
    assert settle_time(t, both, 1.0, 0.01) == pytest.approx(7.0, abs=2e-3)
    assert settle_time(t, reversed_order, 1.0, 0.01) == pytest.approx(7.0, abs=2e-3)


def test_settle_time_counts_from_the_step():
    t = np.linspace(0, 20, 200001)
    y = np.where(t < 5, 0.0, 1 - np.exp(-(t - 5)))
    assert settle_time(t, y, 1.0, 0.01, start=5.0) == pytest.approx(math.log(100), rel=1e-3)


def test_output_that_never_settles():
    t = np.linspace(0, 10, 101)
    assert settle_time(t, 0.5 * np.ones_like(t), 1.0, 0.01) is None
    # settled at a wrong level is not settled
    assert settle_time(t, 1.05 * (1 - np.exp(-t)), 1.0, 0.01) is None


def test_peak_over_final():
    t = np.linspace(0, 10, 101)
    y = np.where(t < 3, 2.0, 1.0)
    assert peak_over_final(t, y, 1.0) == pytest.approx(2.0)
    assert peak_over_final(t, y, 1.0, start=5.0) == pytest.approx(1.0)


@pytest.mark.parametrize("t, y", [
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_garbled_waveforms_fail(t, y):
    with pytest.raises(MeasurementError):
        window_mean(t, y, 0.0, 1.0)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError):
        window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def _write_run(folder, reference_text, rows):
    (folder / "reference.txt").write_text(reference_text)
    (folder / "output.txt").write_text("\n".join(f"{a:.9e} {b:.9e}" for a, b in rows) + "\n")


def test_post_settle_known_answer(tmp_path):
    times = np.linspace(0, 0.06, 6001)
    values = np.where(times < 1e-3, 0.0, 1e-9 * (1 - np.exp(-(times - 1e-3) / 5e-3)))
    _write_run(tmp_path, "reference 1e-09\n", zip(times, values))
    figures = post.settle_figures(tmp_path, 1e-3)
    assert figures["settle_ms"] == pytest.approx(5 * math.log(100), rel=1e-3)
    assert figures["settled"] == 1


def test_post_reports_an_output_stuck_low(tmp_path):
    times = np.linspace(0, 0.06, 601)
    _write_run(tmp_path, "reference 1e-09\n", [(x, 5e-11) for x in times])
    figures = post.settle_figures(tmp_path, 0.0)
    assert figures["settled"] == 0
    assert figures["settle_ms"] == pytest.approx(60.0)


@pytest.mark.parametrize("text", ["", "reference\n", "reference abc\n", "reference -1e-9\n", "ref 1e-9\n"])
def test_post_garbled_reference_fails(tmp_path, text):
    _write_run(tmp_path, text, [(x * 1e-3, 1e-9) for x in range(20)])
    with pytest.raises(SimulationError):
        post.settle_figures(tmp_path, 0.0)


def test_post_missing_output_fails(tmp_path):
    (tmp_path / "reference.txt").write_text("reference 1e-9\n")
    with pytest.raises(SimulationError):
        post.settle_figures(tmp_path, 0.0)
    assert post.main(["nonsense"]) == 2
