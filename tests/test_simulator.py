# ---------------------------------------------------------------------------
# test_simulator.py   simulator settings of the sign-off configuration
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from oloid_rms import spice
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


# ---------------------------------------------------------------------------
# Command bench setting
# ---------------------------------------------------------------------------
def test_command_setting_reads_the_environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    setting = spice.CommandSetting("build/x")
    assert setting.corner == (70.0, 1.98)
    assert setting.netlist == "* cells\n" and setting.folder == tmp_path / "run"


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_command_setting_without_a_variable_fails(tmp_path, monkeypatch, missing):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_TEMP", "0"), ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(spice.SimulationError):
        spice.CommandSetting("build/x")


@pytest.mark.parametrize("temp, netlist_name", [("hot", "cells.spice"), ("0", "absent.spice")])
def test_command_setting_with_garbled_corner_or_missing_netlist_fails(tmp_path, monkeypatch, temp, netlist_name):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / netlist_name))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    with pytest.raises(spice.SimulationError):
        spice.CommandSetting("build/x")


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------
AVERAGE = re.compile(r"^average_output = (\S+)$")


def test_printed_value_known_answer():
    assert spice.printed_value("x\naverage_output = -1.25e-09\n", AVERAGE, "case") == -1.25e-9


@pytest.mark.parametrize("log", ["x\n", "average_output = 1e-9\naverage_output = 2e-9\n",
                                 "average_output = 1e-9x\n", "average_output = nan\n"])
def test_missing_repeated_or_garbled_value_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.printed_value(log, AVERAGE, "case")
