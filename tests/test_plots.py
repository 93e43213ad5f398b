# ---------------------------------------------------------------------------
# test_plots.py   tables and figures behind the datasheet curves
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from oloid_rms import plots
from oloid_rms.spice import SimulationError


def test_transfer_error_known_answer():
    table = np.array([[-2e-9, 2.04e-9], [1e-9, 0.97e-9]])
    magnitude, error = plots.transfer_error(table)
    assert magnitude == pytest.approx([2e-9, 1e-9])
    assert error == pytest.approx([2.0, -3.0])


def test_table_reads_its_columns(tmp_path):
    path = tmp_path / "law.csv"
    path.write_text("code,gain\n31,0.99\n32,1.0\n")
    assert plots.read_table(path, ("code", "gain")).tolist() == [[31, 0.99], [32, 1.0]]


@pytest.mark.parametrize("text", ["code,gain\n", "code,output\n31,0.99\n", "code,gain\n31,x\n",
                                  "code,gain\n31,0.99,4\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "law.csv"
    path.write_text(text)
    with pytest.raises(SimulationError):
        plots.read_table(path, ("code", "gain"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        plots.read_table(tmp_path / "law.csv", ("code", "gain"))
