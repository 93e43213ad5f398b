# ---------------------------------------------------------------------------
# test_headroom.py   least VDS - VDSsat of each block
# ---------------------------------------------------------------------------
import pytest

from oloid_rms.headroom import least_margins, probes
from oloid_rms.spice import SimulationError

LOG = """
margin p1 squarer xa 0.40 0.10 1e-9
margin p1 squarer xb 0.25 0.10 1e-9
margin m17 squarer xa 0.12 0.07 17e-9
margin p1 lpf xmd 0.50 0.05 1e-9
margin p1 lpf xsw 0.01 0.05 1e-15
"""


def test_least_margin_known_answer():
    least = least_margins(LOG, 5)
    assert least["squarer"][0] == pytest.approx(0.05)
    assert least["squarer"][1:] == ("xa", "m17")
    # the switch that carries no current is off, not short of headroom
    assert least["lpf"][0] == pytest.approx(0.45)


def test_least_margin_in_either_order():
    reversed_log = "\n".join(reversed(LOG.strip().splitlines()))
    assert least_margins(reversed_log, 5) == least_margins(LOG, 5)


def test_missing_or_garbled_margins_fail():
    with pytest.raises(SimulationError):
        least_margins(LOG, 6)
    with pytest.raises(SimulationError):
        least_margins(LOG.replace("0.12", "nan-ish"), 5)


def test_every_block_of_the_top_has_transistors():
    cells = {cell for cell, _, _ in probes()}
    assert {"rectifier", "vref", "squarer", "lpf", "outmirror", "trim", "bias"} <= cells
