# ---------------------------------------------------------------------------
# test_breakdown.py   sine against DC error split by block
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from oloid_rms import breakdown
from oloid_rms.breakdown import breakdown_figures, point_means, shares, wave_means
from oloid_rms.measure import MeasurementError
from oloid_rms.spice import SimulationError

NA = 1e-9


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def chain(abs_rms, squarer=1.0, transfer=1.0, output=1.0):
    """Means of a converter whose blocks have the given gains, IFB flat."""
    abs12 = abs_rms ** 2
    ifb = math.sqrt(squarer * transfer) * abs_rms
    isq = squarer * abs12 / ifb
    return {"abs1": abs_rms, "abs2": abs_rms, "abs12": abs12, "abs12_ifb": abs12 / ifb,
            "isq": isq, "ifilt": transfer * isq, "ifb": ifb, "iout": output * ifb}


def test_ideal_chain_has_no_share():
    dc = chain(NA)
    figures = shares(chain(NA), dc, dc)
    for value in figures.values():
        assert value == pytest.approx(0, abs=1e-9)


def test_shares_known_answers():
    dc = chain(0.99 * NA)
    sine = chain(0.97 * NA, squarer=0.98, transfer=1.04, output=1.001)
    figures = shares(sine, dc, dc)
    assert figures["share_rect_pct"] == pytest.approx(100 * (0.97 / 0.99 - 1), rel=1e-9)
    assert figures["share_squarer_pct"] == pytest.approx(100 * (math.sqrt(0.98) - 1), rel=1e-9)
    assert figures["share_filter_pct"] == pytest.approx(100 * (math.sqrt(1.04) - 1), rel=1e-9)
    assert figures["share_output_pct"] == pytest.approx(0.1, rel=1e-9)
    assert figures["share_rest_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["filter_ripple_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["rect_sine_pct"] == pytest.approx(-3.0, rel=1e-9)
    assert figures["rect_dc_pct"] == pytest.approx(-1.0, rel=1e-9)
    total = 0.97 / 0.99 * math.sqrt(0.98 * 1.04) * 1.001
    assert figures["err_pct"] == pytest.approx(100 * (total - 1), rel=1e-9)


def test_ripple_on_ifb_counts_in_the_filter():
    dc = chain(NA)
    sine = chain(NA)
    # the squarer divides by a rippled IFB: 2% more than by its mean
    sine["abs12_ifb"] *= 1.02
    sine["isq"] *= 1.02
    sine["ifilt"] *= 1.02
    figures = shares(sine, dc, dc)
    assert figures["share_squarer_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["share_filter_pct"] == pytest.approx(100 * (math.sqrt(1.02) - 1), rel=1e-9)
    assert figures["filter_ripple_pct"] == pytest.approx(100 * (math.sqrt(1.02) - 1), rel=1e-9)


def test_dc_reference_is_the_mean_of_both_polarities():
    low, high = chain(0.98 * NA), chain(1.02 * NA)
    sine = chain(NA)
    one = shares(sine, low, high)
    other = shares(sine, high, low)
    assert one == pytest.approx(other, rel=1e-12)
    assert one["rect_dc_pct"] == pytest.approx(0, abs=1e-9)
    assert one["share_rect_pct"] == pytest.approx(0, abs=1e-9)


def test_rectified_sine_has_the_dc_rms():
    t = np.linspace(0, 30e-3, 60001)
    rectified = np.abs(math.sqrt(2) * NA * np.sin(2 * np.pi * 1e3 * t))
    ifb = np.full_like(t, 2 * NA)
    columns = np.column_stack([rectified, rectified, rectified ** 2 / ifb, rectified ** 2 / ifb, ifb, ifb])
    means = wave_means(t, columns, 20e-3, 30e-3)
    assert means["abs12"] == pytest.approx(NA ** 2, rel=1e-5)
    assert means["abs12_ifb"] == pytest.approx(NA / 2, rel=1e-5)
    assert means["abs1"] == pytest.approx(2 * math.sqrt(2) / math.pi * NA, rel=1e-5)


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
def test_missing_or_reversed_current_fails():
    dc = chain(NA)
    missing = dict(dc)
    del missing["isq"]
    with pytest.raises(MeasurementError):
        shares(missing, dc, dc)
    reversed_output = dict(dc, iout=-NA)
    with pytest.raises(MeasurementError):
        shares(dc, reversed_output, dc)
    with pytest.raises(MeasurementError):
        shares(dc, dc, dict(dc, ifb=float("nan")))


def test_short_row_and_wave_fail():
    with pytest.raises(MeasurementError):
        point_means([NA] * 5)
    t = np.linspace(0, 30e-3, 101)
    with pytest.raises(MeasurementError):
        wave_means(t, np.full((101, 5), NA), 20e-3, 30e-3)
    with pytest.raises(MeasurementError):
        wave_means(t, np.full((101, 6), -NA), 20e-3, 30e-3)


def write_records(folder, sine_rows=None):
    row = " ".join(["1.8"] + [f"{NA:.6e}"] * 6)
    (folder / "dc_pos.txt").write_text(row + "\n")
    (folder / "dc_neg.txt").write_text(row + "\n")
    t = np.linspace(0, 30e-3, 301)
    lines = sine_rows or [" ".join(f"{value:.9e}" for value in [time] + [NA] * 6) for time in t]
    (folder / "sine.txt").write_text("\n".join(lines) + "\n")


def test_records_read_back(tmp_path):
    write_records(tmp_path)
    figures = breakdown_figures(tmp_path)
    assert figures["err_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["share_rect_pct"] == pytest.approx(0, abs=1e-9)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    (tmp_path / "dc_neg.txt").unlink()
    with pytest.raises(SimulationError):
        breakdown_figures(tmp_path)
    write_records(tmp_path)
    with (tmp_path / "sine.txt").open("a") as handle:
        handle.write("0.031 1e-9 garbled\n")
    with pytest.raises(SimulationError):
        breakdown_figures(tmp_path)
    write_records(tmp_path)
    (tmp_path / "dc_pos.txt").write_text("1.8 1e-9 1e-9\n")
    with pytest.raises(SimulationError):
        breakdown_figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert breakdown.main([]) == 1
    assert "breakdown:" in capsys.readouterr().err


def test_short_record_fails(tmp_path):
    # a sine record that stops before the window's end
    rows = [" ".join(f"{value:.9e}" for value in [time] + [NA] * 6) for time in np.linspace(0, 25e-3, 301)]
    write_records(tmp_path, rows)
    with pytest.raises(MeasurementError):
        breakdown_figures(tmp_path)
