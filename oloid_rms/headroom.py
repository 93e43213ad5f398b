# ---------------------------------------------------------------------------
# headroom.py   least VDS - VDSsat of every block at its operating point
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from .accuracy import deck, header_text, testbench
from .spice import SimulationError, run_deck
from .trim import NOMINAL_CODE

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+\S+\s+(\S+)\s+.*\s(sky130_fd_pr__[np]fet_01v8)\s", re.IGNORECASE)
# devices that carry less are off by design (start-up, switches off at the code)
LEAST_CURRENT = 1e-12
INSTANCE = re.compile(r"^(X\S+)\s+.*\s(\w+)\s*$")
# DC inputs: the 1 nA RMS level and the peak of the 10 nA triangle
INPUTS = {"p1": "1n", "m1": "-1n", "p17": "17.3n", "m17": "-17.3n"}


def cell_devices(path):
    """Transistor instances of one leaf cell file, MOS capacitors left out."""
    devices = []
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(2).lower() != match.group(3).lower():
            devices.append((match.group(1).lower(), match.group(4).lower()))
    return devices


def top_instances():
    """(instance, cell) pairs of the top subcircuit."""
    pairs = []
    for line in (ROOT / "cells" / "oloid_rms.spice").read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            pairs.append((match.group(1).lower(), match.group(2).lower()))
    return pairs


def probes():
    """ngspice names of every transistor under XDUT, with its block."""
    names = []
    for instance, cell in top_instances():
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            continue
        for device, model in cell_devices(path):
            names.append((cell, device, f"m.xdut.{instance}.{device}.m{model}"))
    if not names:
        raise SimulationError("no transistors found in the cells")
    return names


LINE = re.compile(r"^margin (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


def margins(header, netlist, folder):
    devices = probes()
    control = []
    for case, current in INPUTS.items():
        control += [f"alter idc dc={current}", "op"]
        for k, (cell, device, name) in enumerate(devices):
            control += [f"let vds_{k} = abs(@{name}[vds])", f"let sat_{k} = abs(@{name}[vdsat])",
                        f"let id_{k} = abs(@{name}[id])",
                        f"echo \"margin {case} {cell} {device} $&vds_{k} $&sat_{k} $&id_{k}\""]
    log = run_deck(deck("headroom", header, netlist, testbench(NOMINAL_CODE), "\n".join(control)),
                   folder, "headroom")
    return least_margins(log, len(devices) * len(INPUTS))


def least_margins(log, expected):
    """Least |VDS| - |VDSsat| of each conducting device of a block, with its device and case."""
    least = {}
    found = 0
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        found += 1
        case, cell, device = match.group(1), match.group(2), match.group(3)
        try:
            margin = float(match.group(4)) - float(match.group(5))
            current = float(match.group(6))
        except ValueError:
            raise SimulationError(f"unparsed margin '{line.strip()}'")
        if current < LEAST_CURRENT:
            continue
        if cell not in least or margin < least[cell][0]:
            least[cell] = (margin, device, case)
    if found != expected:
        raise SimulationError(f"{found} margins read, {expected} expected")
    return least


def main():
    try:
        header = header_text(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/headroom"))
        least = margins(header, netlist, folder)
    except (KeyError, SimulationError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for cell, (margin, device, case) in sorted(least.items()):
        print(f"{cell}_margin_mv = {1e3 * margin:.4g}")
        print(f"{cell}: least at {device}, input {case}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
