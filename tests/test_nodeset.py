# ---------------------------------------------------------------------------
# test_nodeset.py   operating-point starts from a print-all file
# ---------------------------------------------------------------------------
import pytest

from oloid_rms import nodeset
from oloid_rms.spice import SimulationError

PRINTED = """\
ibias = 7.522357e-01
iin = 4.364286e-01
iout = 6.000000e-01
m.xdut.xbias.xcba_0.msky130_fd_pr__nfet_01v8#body = 0.000000e+00
t5 = 1.800000e+00
vdd = 1.800000e+00
vdd#branch = -4.1e-08
xdut.xcore.xrect_vgn = -1.062000e-01
"""


def test_node_voltages_without_driven_or_internal_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(PRINTED)
    nodes = nodeset.read_nodes(path)
    assert nodes == {"ibias": pytest.approx(0.7522357), "iin": pytest.approx(0.4364286),
                     "xdut.xcore.xrect_vgn": pytest.approx(-0.1062)}


def test_nodeset_lines_keep_sign_and_value():
    text = nodeset.nodeset_text({"xdut.xcore.xrect_vgn": -0.1062, "iin": 0.4364286})
    assert text.splitlines() == [".nodeset v(iin)=0.4364286", ".nodeset v(xdut.xcore.xrect_vgn)=-0.1062"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        nodeset.read_nodes(tmp_path / "nodes.txt")


@pytest.mark.parametrize("text", ["iin = 0.43\nvref is 0.43\n", "iin = 0.4x3\n", "vdd = 1.8\nt5 = 1.8\n", ""])
def test_garbled_or_empty_file_fails(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        nodeset.read_nodes(path)



def test_start_from_a_dumped_file(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(PRINTED)
    assert nodeset.start_from(path).splitlines()[0] == ".nodeset v(ibias)=0.7522357"
