# ---------------------------------------------------------------------------
# test_simulator.py   simulator settings of the sign-off configuration
# ---------------------------------------------------------------------------
import shutil
import subprocess
import tomllib
from pathlib import Path

from oloid_rms.spice import INIT_LINES, spiceinit_text

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "op_no_solution.sp"


def spice_section():
    return tomllib.loads((ROOT / "signoff" / "oloid_rms.toml").read_text())["spice"]


def run_case(folder, init_lines):
    shutil.copyfile(CASE, folder / "case.sp")
    (folder / ".spiceinit").write_text(spiceinit_text(init_lines))
    return subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def test_tolerances_sit_below_the_signal():
    options = dict(item.split("=") for item in spice_section()["options"].split())
    assert float(options["abstol"]) <= 1e-15
    assert float(options["gmin"]) <= 1e-15


def test_own_runs_use_the_configuration_init():
    assert spice_section()["init"] == INIT_LINES


def test_failed_operating_point_is_an_error(tmp_path):
    result = run_case(tmp_path, spice_section()["init"])
    assert result.returncode != 0
    assert "Transient op started" not in result.stdout
