# ---------------------------------------------------------------------------
# test_mismatch.py   netlist walk and gain shares of the mismatch table
# ---------------------------------------------------------------------------
import math

import pytest

from oloid_rms import mismatch
from oloid_rms.netlist import Transistor, transistors
from oloid_rms.spice import SimulationError

NETLIST = """
.subckt mirror VDD IN OUT
XA IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1 as=1 pd=1 ps=1 $ diode
XB OUT IN VDD VDD sky130_fd_pr__pfet_01v8
+ W=1 L=1
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends mirror
.subckt sink VSS IN
* comment line
XN IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8
.ends sink
.subckt core VDD VSS A B
X1 VDD A B mirror
.ends core
.subckt oloid_rms VDD VSS A B
XCORE VDD VSS A B core
XBIAS VSS A sink
.ends oloid_rms
"""


def test_devices_walk_the_hierarchy_with_blocks_below_the_core():
    found = transistors(NETLIST)
    assert [(d.path, d.block) for d in found] == [
        ("m.xdut.xcore.x1.xa.msky130_fd_pr__pfet_01v8", "mirror"),
        ("m.xdut.xcore.x1.xb.msky130_fd_pr__pfet_01v8", "mirror"),
        ("m.xdut.xbias.xn.msky130_fd_pr__nfet_01v8", "sink"),
    ]
    assert (found[1].width, found[1].length) == (1.0, 1.0)
    assert (found[0].drain, found[0].source) == ("in", "vdd")


def test_device_without_size_fails():
    with pytest.raises(SimulationError):
        transistors(NETLIST.replace("W=2 L=8", "W=2"))


def test_netlist_without_top_fails():
    with pytest.raises(SimulationError):
        transistors(NETLIST.replace("oloid_rms", "other"))


def test_sigma_vt_known_answer():
    assert mismatch.sigma_vt("sky130_fd_pr__pfet_01v8", 4.0, 4.0) == pytest.approx(5.86e-3 / 4)
    assert mismatch.sigma_vt("sky130_fd_pr__nfet_01v8", 1.0, 1.0) == pytest.approx(3.36e-3)


def test_shares_add_in_quadrature_per_block():
    found = [Transistor(path, block, path, model, 1.0, 1.0, "d", "s") for path, block, model in (
        ("a", "one", "sky130_fd_pr__nfet_01v8"),
        ("b", "one", "sky130_fd_pr__nfet_01v8"),
        ("c", "two", "sky130_fd_pr__pfet_01v8"))]
    # slopes of -10 /V and +10 /V on a gain of 1 are the same size of spread
    shifted = [1 - 10 * mismatch.STEP, 1 + 10 * mismatch.STEP, 1 + 20 * mismatch.STEP]
    rows, blocks, total = mismatch.shares(found, 1.0, shifted)
    assert rows[0][2] == pytest.approx(100 * 10 * 3.36e-3)
    assert blocks["one"] == pytest.approx(100 * 10 * 3.36e-3 * math.sqrt(2))
    assert blocks["two"] == pytest.approx(100 * 20 * 5.86e-3)
    assert total == pytest.approx(math.hypot(blocks["one"], blocks["two"]))


def test_read_gains_in_order():
    log = "gain 1 + = 2e-9\ngain 1 - = 2e-9\ngain 0 - = 1.2e-9\ngain 0 + = 1e-9\n"
    assert mismatch.read_gains(log, 1) == [pytest.approx(1.1), pytest.approx(2.0)]


@pytest.mark.parametrize("log", ["gain 0 + = 1e-9\ngain 0 - = 1e-9\n",
                                 "gain 0 + = 1e-9\ngain 0 - = 1e-9\ngain 1 + = 1e-9\n",
                                 "gain 0 + = 1e-9\ngain 0 - = 1e-9\ngain 1 + = x\ngain 1 - = 1e-9\n"])
def test_missing_or_garbled_gain_fails(log):
    with pytest.raises(SimulationError):
        mismatch.read_gains(log, 1)


@pytest.mark.parametrize("sign", ["+", "-"])
def test_control_runs_one_polarity_and_restores_each_device(sign):
    text = mismatch.control(["m.a", "m.b"], sign)
    assert text.count(f"alter idc dc={sign}1n") == 3
    assert "alter idc dc=" + ("-" if sign == "+" else "+") not in text
    assert text.count("alter @m.a[delvto]=0.001") == 1 and text.count("alter @m.b[delvto]=0.001") == 1
    assert text.count("reset") == 3
    assert text.index("alter @m.a[delvto]=0.001") < text.index("reset", text.index("gain 1")) \
        < text.index("alter @m.b[delvto]=0.001")


@pytest.mark.parametrize("shifted, jumped", [([1.05, 0.95], []), ([1.2, 0.99], ["a"]), ([1.0, 0.85], ["b"])])
def test_jumps_name_steps_that_found_another_point(shifted, jumped):
    found = [Transistor(path, "blk", path, "sky130_fd_pr__nfet_01v8", 1.0, 1.0, "d", "s") for path in ("a", "b")]
    assert mismatch.jumps(found, 1.0, shifted) == jumped
