# ---------------------------------------------------------------------------
# test_headroom.py   least VDS - VDSsat of each block
# ---------------------------------------------------------------------------
import pytest

from oloid_rms import headroom
from oloid_rms.headroom import branch_rows, least_margins, probes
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
    assert {"rails", "rectifier", "vref", "squarer", "lpf", "outmirror", "trim", "bias"} <= cells


BRANCHES = """
branch p1 rectifier xmk 0.60 0.30 0.08 1e-9
branch p17 rectifier xmk 0.70 0.12 0.09 17e-9
branch m1 rectifier xmk 0.20 0.05 0.08 1e-15
branch p1 rectifier xmsa 0.30 0.90 0.07 1e-15
branch m17 rectifier xmsa 0.61 0.40 0.09 17e-9
"""


def test_branch_rows_known_answer():
    rows = branch_rows(BRANCHES, 5)
    margin, case, vgs, vds, sat, current = rows[("rectifier", "xmk")]
    # least margin over the cases where it conducts, with that case's VGS
    assert margin == pytest.approx(0.03)
    assert (case, vgs, current) == ("p17", pytest.approx(0.70), pytest.approx(17e-9))
    assert rows[("rectifier", "xmsa")][:2] == (pytest.approx(0.31), "m17")


def test_branch_rows_in_either_order():
    reversed_log = "\n".join(reversed(BRANCHES.strip().splitlines()))
    assert branch_rows(reversed_log, 5) == branch_rows(BRANCHES, 5)


def test_missing_or_garbled_branches_fail():
    with pytest.raises(SimulationError):
        branch_rows(BRANCHES, 4)
    with pytest.raises(SimulationError):
        branch_rows(BRANCHES.replace("0.61", "x"), 5)


def test_probe_log_prints_each_quantity_in_order(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(headroom, "run_deck", lambda text, folder, name: decks.append((text, name)) or "log")
    monkeypatch.setattr(headroom, "top_text", lambda: "")
    devices = [("rectifier", "xq", "m.xdut.xcore.xrect.xq.msky130_fd_pr__nfet_01v8")]
    assert headroom.probe_log("h", "n", tmp_path, devices, "branches", "branch", ("vgs", "vds")) == "log"
    text, name = decks[0]
    assert name == "branches"
    assert text.count("op\n") == len(headroom.INPUTS)
    assert "let vgs_0 = abs(@m.xdut.xcore.xrect.xq.msky130_fd_pr__nfet_01v8[vgs])" in text
    assert 'echo "branch p1 rectifier xq $&vgs_0 $&vds_0"' in text
