# ---------------------------------------------------------------------------
# test_gmid.py   gm/ID sweep and its reduction
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from oloid_rms import gmid
from oloid_rms.spice import SimulationError, read_wrdata

UT_27C = gmid.BOLTZMANN_OVER_Q * 300.15


def test_weak_inversion_approaches_one_over_n_ut(tmp_path):
    rows = gmid.sweep("nfet_01v8", "tt", tmp_path)
    long_rows = [r for r in rows if r["l_um"] == 4.0]
    peak = max(r["gm_id"] for r in long_rows)
    n = 1.0 / (UT_27C * peak)
    # a slope factor of 1.2 to 1.6 is the physical band; a factor of 2 either way falls outside
    assert 1.2 < n < 1.6
    weak = [r for r in long_rows if r["ic"] < 0.01]
    assert weak and all(r["gm_id"] > 0.85 * peak for r in weak)


def test_pfet_sweep_sign(tmp_path):
    rows = gmid.sweep("pfet_01v8", "tt", tmp_path)
    current = [r["id_per_w"] for r in rows if r["l_um"] == 2.0]
    # pfet current rises with VSG, as for the nfet with VGS
    assert current[-1] > 100 * current[len(current) // 2] > 0


def test_inversion_coefficient_known_answer():
    # EKV: IC = 1 gives gm n UT / ID = 2 / (1 + sqrt(5))
    n = 1.3
    g = 2.0 / (1.0 + math.sqrt(5.0))
    gm_id = np.array([g / (n * UT_27C)])
    assert gmid.inversion_coefficient(gm_id, n, UT_27C)[0] == pytest.approx(1.0, rel=1e-6)
    # deep weak inversion gives IC near zero, strong inversion a large one
    weak, strong = gmid.inversion_coefficient(np.array([0.999, 0.1]) / (n * UT_27C), n, UT_27C)
    assert weak < 0.01 < 10 < strong


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", 15)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12 2e-12\n0.005 nan-ish 3e-12\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, 2)


def test_short_row_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    good = "\n".join(f"{0.005 * k} 1e-12 2e-12" for k in range(20))
    path.write_text(good + "\n0.1 1e-12\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, 2)
