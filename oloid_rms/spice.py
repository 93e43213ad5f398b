# ---------------------------------------------------------------------------
# spice.py   batch ngspice runs on the SKY130 kit
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_INIT = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "spinit"

# name: (kit section, supply V, temperature C)
CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_cold": ("ss", 1.62, 0.0),
    "ff_hot": ("ff", 1.98, 70.0),
}


# the same lines as [spice] init of the sign-off configuration: a failed
# operating point must stop the run, not fall back to a transient
INIT_LINES = ["optran 1 1 1 0 10u 0"]


class SimulationError(RuntimeError):
    pass


class CommandSetting:
    """What signoff hands a command bench: the header's path, the netlist's
    text, the run folder and, where asked for, the corner."""

    def __init__(self, default_folder, corner=True):
        try:
            self.header_path = os.environ["SIGNOFF_HEADER"]
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = None
            if corner:
                self.corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set")
        except ValueError as garbled:
            raise SimulationError(f"corner temperature or supply unparsed: {garbled}")
        except OSError as error:
            raise SimulationError(f"netlist unreadable: {error}")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))

    @property
    def header(self):
        return Path(self.header_path).read_text()


def printed_value(log, pattern, what):
    """The one finite number that a run printed on a line matching pattern,
    whose last group is the number."""
    found = [m.groups()[-1] for m in (pattern.match(line.strip()) for line in log.splitlines()) if m]
    if len(found) != 1:
        raise SimulationError(f"{what}: expected one printed value, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{what}: unparsed value {found[0]!r}")
    if not math.isfinite(value):
        raise SimulationError(f"{what}: value {found[0]!r} is not finite")
    return value


def spiceinit_text(init_lines=INIT_LINES):
    """The kit's start-up lines followed by the project's own."""
    return KIT_INIT.read_text() + "\n".join(init_lines) + "\n"


def run_deck(deck_text, folder, name="run"):
    """Write a deck into folder and run ngspice in batch mode there."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    # stderr apart, so that its notes cannot land inside a printed line
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low:
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log}")
    return result.stdout


def read_wrdata(path, columns, least_rows=10):
    """Read an ngspice wrdata file: one scale column, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no simulator output at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line '{line.strip()}'")
        if len(values) != columns + 1:
            raise SimulationError(f"{path}:{number}: {len(values)} columns, expected {columns + 1}")
        rows.append(values)
    if len(rows) < least_rows:
        raise SimulationError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return data
