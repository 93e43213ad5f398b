# ---------------------------------------------------------------------------
# test_gain.py   untrimmed gain of a mismatch sample
# ---------------------------------------------------------------------------
import pytest

from oloid_rms import gain
from oloid_rms.spice import SimulationError


def test_gain_error_known_answer():
    assert gain.gain_error((1.10e-9, 1.02e-9)) == pytest.approx(6.0)
    assert gain.gain_error((0.90e-9, 0.86e-9)) == pytest.approx(-12.0)


def test_nominal_header_switches_mismatch_off():
    text = gain.nominal_header(".param MC_MM_SWITCH=1\n.option seed=4\n")
    assert ".param MC_MM_SWITCH=0" in text and "seed=4" in text


def test_header_without_switch_fails():
    with pytest.raises(SimulationError):
        gain.nominal_header(".option seed=4\n")
