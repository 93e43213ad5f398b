# ---------------------------------------------------------------------------
# test_trimmed.py   distribution of the trimmed samples' errors
# ---------------------------------------------------------------------------
import math

import pytest

from oloid_rms import trimmed
from oloid_rms.spice import SimulationError


def test_distribution_of_known_errors():
    figures = trimmed.distribution([1.0, -3.0, 2.0])
    assert figures["mean"] == pytest.approx(0.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(7.0))
    assert (figures["least"], figures["largest"]) == (-3.0, 2.0)


@pytest.mark.parametrize("errors, worst", [([0.5, -2.5, 2.0], -2.5), ([-0.5, 2.5, -2.0], 2.5)])
def test_worst_is_the_largest_magnitude_in_either_order(errors, worst):
    assert trimmed.distribution(errors)["worst"] == worst
    assert trimmed.distribution(list(reversed(errors)))["worst"] == worst


@pytest.mark.parametrize("errors", [[], [1.0], [1.0, float("nan")], [1.0, None]])
def test_missing_or_garbled_errors_fail(errors):
    with pytest.raises(SimulationError):
        trimmed.distribution(errors)


def test_sample_error_is_the_corner_gain_against_unity(monkeypatch, tmp_path):
    monkeypatch.setattr(trimmed, "mismatch_header", lambda header, seed: header)
    monkeypatch.setattr(trimmed, "trimmed_gains", lambda *args: (33, 1.001, 0.97))
    assert trimmed.sample_error("h", "n", tmp_path, (0, 1.62), 4, {}) == (33, pytest.approx(-3.0))
