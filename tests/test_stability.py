# ---------------------------------------------------------------------------
# test_stability.py   figures of the loop-gain and node runs
# ---------------------------------------------------------------------------
import math

import numpy as np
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

SCHEMATIC = """\
.subckt core VDD VSS SENSE_IIN FORCE_IIN SENSE_VREF FORCE_VREF
XRAILS VDD VSS IBRECT IBVREF VH VT VBN rails
XRECT  VDD VSS SENSE_IIN FORCE_IIN ABS1 ABS2 FORCE_VREF VH VBN VCP rectifier
XVREF  VDD VSS SENSE_VREF FORCE_VREF VH VBN vref
.ends core
"""

EXTRACTED = """\
.subckt core VDD VSS SENSE_IIN FORCE_IIN SENSE_VREF FORCE_VREF
X24 xrect_y SENSE_IIN vh VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X81 xvref_y xvref_y FORCE_VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
Cw41 FORCE_IIN xrect_y 1.12792e-15
.ends
"""


def rc_node(conductance, capacitance, start=1.0, stop=1e8):
    """Rows of a node of one conductance and capacitance driven by 1 A."""
    frequency = np.logspace(math.log10(start), math.log10(stop), 20 * round(math.log10(stop / start)) + 1)
    voltage = 1 / (conductance + 2j * math.pi * frequency * capacitance)
    return np.column_stack([frequency, voltage.real, voltage.imag])


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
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
    figures = {"pm_rect_m1": first, "fc_rect_m1_khz": -50.0, "cap_node_rect_m1_ff": -90.0,
               "pm_vref_m1": second}
    assert stability.least_margin(figures) == -1.0


def test_no_margin_fails():
    with pytest.raises(SimulationError):
        stability.least_margin({"fc_rect_m1_khz": 20.0})


def test_point_names_and_levels():
    nodes = {"rect": {"node": "iin", "out": "xcore.xrect.y"}, "vref": {"node": "vref", "out": "xcore.xvref.y"}}
    assert stability.point_name(-1, 17.3) == "m17"
    control = "\n".join(stability.point_control(-1, 17.3, nodes))
    assert "alter iin dc=-17.3n" in control
    assert control.count("ac dec 20 10 10meg") == 4
    assert control.count(stability.NODE_SWEEP) == 4
    assert "alter chout_rect = 0.001" in control and "let vr = real(v(iin))" in control
    assert "let vi = imag(v(xcore.xvref.y))" in control


def test_nominal_part_starts_from_scratch(tmp_path, monkeypatch):
    monkeypatch.setattr(stability, "run_deck", lambda *args: pytest.fail("no run expected"))
    start = stability.first_start(".param MC_MM_SWITCH=0\n", EXTRACTED, tmp_path, 1)
    assert start == stability.nodeset.FROM_SCRATCH


def test_sample_starts_from_the_nominal_part(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        folder.mkdir(parents=True)
        (folder / stability.nodeset.NODES_FILE).write_text("xcore.xrect_y = 0.7\nvdd = 1.8\n")
        return ""

    monkeypatch.setattr(stability, "run_deck", run)
    start = stability.first_start(".param MC_MM_SWITCH=1\n.option seed=3\n", EXTRACTED, tmp_path, -1)
    assert start == ".nodeset v(xcore.xrect_y)=0.7\n"
    assert ".param MC_MM_SWITCH=0" in decks[0] and "alter iin dc=-1n" in decks[0]
    with pytest.raises(SimulationError):
        stability.first_start(".option seed=3\n", EXTRACTED, tmp_path, -1)


def test_circuit_has_no_control_or_include():
    text = stability.circuit_text().lower()
    assert ".control" not in text and ".include" not in text and "xcore" in text


# ---------------------------------------------------------------------------
# Node probes
# ---------------------------------------------------------------------------
def test_inverter_output_in_schematic_and_extraction():
    assert stability.inner_node(SCHEMATIC, "xrect", "y") == "xcore.xrect.y"
    assert stability.inner_node(EXTRACTED, "xrect", "y") == "xcore.xrect_y"
    assert stability.probed_nodes(EXTRACTED)["vref"] == {"node": "vref", "out": "xcore.xvref_y"}


def test_unknown_inverter_output_fails():
    with pytest.raises(SimulationError):
        stability.inner_node(EXTRACTED.replace("xvref_y", "xvref_z"), "xvref", "y")
    with pytest.raises(SimulationError):
        stability.inner_node(EXTRACTED.replace(".subckt core", ".subckt top"), "xrect", "y")


def test_probe_lines_are_idle():
    text = stability.probe_lines(stability.probed_nodes(SCHEMATIC))
    assert "IJout_rect 0 xcore.xrect.y dc 0 ac 0" in text
    assert "CHnode_vref vref 0 0" in text
    assert text.count("\nIJ") == 4 and text.count("\nCH") == 4


# ---------------------------------------------------------------------------
# Node pole and capacitance
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("conductance, capacitance", [(1e-9, 0.78e-12), (2.5e-7, 45e-15)])
def test_node_pole_known_answer(conductance, capacitance):
    pole, found = stability.node_pole(rc_node(conductance, capacitance))
    assert pole == pytest.approx(conductance / (2 * math.pi * capacitance), rel=1e-3)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_node_pole_with_swapped_sign_fails():
    data = rc_node(1e-9, 0.78e-12)
    data[:, 2] = -data[:, 2]
    with pytest.raises(SimulationError):
        stability.node_pole(data)
    data = rc_node(1e-9, 0.78e-12)
    data[:, 1] = -data[:, 1]
    with pytest.raises(SimulationError):
        stability.node_pole(data)


def test_node_pole_outside_the_sweep_fails():
    with pytest.raises(SimulationError):
        stability.node_pole(rc_node(1e-6, 1e-18))
    with pytest.raises(SimulationError):
        stability.node_pole(rc_node(1e-12, 1e-9))


def test_garbled_node_rows_fail():
    data = rc_node(1e-9, 0.78e-12)
    with pytest.raises(SimulationError):
        stability.node_pole(data[:, :2])
    with pytest.raises(SimulationError):
        stability.node_pole(data[::-1])
    broken = data.copy()
    broken[5, 1] = np.nan
    with pytest.raises(SimulationError):
        stability.node_pole(broken)


def test_node_figures_from_files(tmp_path):
    for loop in stability.LOOPS:
        for kind in stability.NODES:
            np.savetxt(tmp_path / stability.data_file(kind, loop), rc_node(2e-9, 1e-12))
    figures = stability.node_figures(tmp_path, "p1")
    assert len(figures) == 8
    assert figures["pole_out_vref_p1_khz"] == pytest.approx(2e-9 / (2 * math.pi * 1e-12) / 1e3, rel=1e-3)
    assert figures["cap_node_rect_p1_ff"] == pytest.approx(1000, rel=1e-3)


def test_missing_or_garbled_node_file_fails(tmp_path):
    for loop in stability.LOOPS:
        for kind in stability.NODES:
            np.savetxt(tmp_path / stability.data_file(kind, loop), rc_node(2e-9, 1e-12))
    (tmp_path / stability.data_file("out", "rect")).unlink()
    with pytest.raises(SimulationError):
        stability.node_figures(tmp_path, "p1")
    (tmp_path / stability.data_file("out", "rect")).write_text("1.0 2.0 x\n" * 200)
    with pytest.raises(SimulationError):
        stability.node_figures(tmp_path, "p1")
