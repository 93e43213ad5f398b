# ---------------------------------------------------------------------------
# test_stability.py   figures of the loop-gain runs
# ---------------------------------------------------------------------------
import pytest

from oloid_rms import stability
from oloid_rms.spice import SimulationError

LOG = """\
pm_rect_p3 = 24.77
fc_rect_p3_khz = 34.43
dcgain_rect_p3_db = 77.53
pm_vref_p3 = 70.32
fc_vref_p3_khz = 15.91
dcgain_vref_p3_db = 49.8
"""


def test_figures_of_a_point():
    figures = stability.read_figures(LOG, "p3")
    assert figures["pm_rect_p3"] == pytest.approx(24.77)
    assert figures["fc_vref_p3_khz"] == pytest.approx(15.91)
    assert len(figures) == 6


def test_missing_figure_fails():
    with pytest.raises(SimulationError):
        stability.read_figures(LOG.replace("pm_vref_p3 = 70.32\n", ""), "p3")
    with pytest.raises(SimulationError):
        stability.read_figures(LOG, "m3")


def test_garbled_figure_fails():
    with pytest.raises(SimulationError):
        stability.read_figures(LOG.replace("70.32", "70.3x"), "p3")


@pytest.mark.parametrize("first, second", [(-1.0, 41.9), (41.9, -1.0)])
def test_least_margin_in_either_order(first, second):
    figures = {"pm_rect_m1": first, "fc_rect_m1_khz": -50.0, "pm_vref_m1": second}
    assert stability.least_margin(figures) == -1.0


def test_no_margin_fails():
    with pytest.raises(SimulationError):
        stability.least_margin({"fc_rect_m1_khz": 20.0})


def test_point_names_and_levels():
    assert stability.point_name(-1, 17.3) == "m17"
    control = "\n".join(stability.point_control(-1, 17.3))
    assert "alter iin dc=-17.3n" in control
    assert control.count("ac dec 20 10 10meg") == 4


def test_circuit_has_no_control_or_include():
    text = stability.circuit_text().lower()
    assert ".control" not in text and ".include" not in text and "xcore" in text
