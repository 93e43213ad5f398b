# ---------------------------------------------------------------------------
# headroom.py   least VDS - VDSsat of every block at its operating point
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from .accuracy import deck, header_text, testbench, top_text
from .netlist import transistors
from .spice import SimulationError, run_deck
from .trim import NOMINAL_CODE

ROOT = Path(__file__).resolve().parent.parent
# devices that carry less are off by design (start-up, switches off at the code)
LEAST_CURRENT = 1e-12
# DC inputs: the 1 nA RMS level and the peak of the 10 nA triangle
INPUTS = {"p1": "1n", "m1": "-1n", "p17": "17.3n", "m17": "-17.3n"}
# blocks of the conveyor headroom table
CONVEYORS = ("rails", "rectifier", "vref")


def probes(text=None):
    """(block, device, ngspice name) of every transistor, MOS capacitors left out."""
    if text is None:
        text = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    return [(d.block, d.name, d.path) for d in transistors(text) if d.drain != d.source]


LINE = re.compile(r"^margin (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
ROW = re.compile(r"^branch (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


def probe_log(header, netlist, folder, devices, name, tag, quantities):
    """One operating point at each input, printing a line "tag case cell
    device value ..." with the magnitude of each quantity of every device."""
    control = []
    for case, current in INPUTS.items():
        control += [f"alter idc dc={current}", "op"]
        for k, (cell, device, path) in enumerate(devices):
            control += [f"let {quantity}_{k} = abs(@{path}[{quantity}])" for quantity in quantities]
            values = " ".join(f"$&{quantity}_{k}" for quantity in quantities)
            control.append(f"echo \"{tag} {case} {cell} {device} {values}\"")
    return run_deck(deck(name, header, netlist, testbench(NOMINAL_CODE), "\n".join(control)), folder, name)


def margins(header, netlist, folder):
    devices = probes(netlist + "\n" + top_text())
    log = probe_log(header, netlist, folder, devices, "headroom", "margin", ("vds", "vdsat", "id"))
    return least_margins(log, len(devices) * len(INPUTS))


def branches(header, netlist, folder, blocks=CONVEYORS):
    """VGS, VDS, VDSsat and current of every transistor of the blocks at each input."""
    devices = [d for d in probes(netlist + "\n" + top_text()) if d[0] in blocks]
    if not devices:
        raise SimulationError(f"no transistors of {', '.join(blocks)}")
    log = probe_log(header, netlist, folder, devices, "branches", "branch",
                    ("vgs", "vds", "vdsat", "id"))
    return branch_rows(log, len(devices) * len(INPUTS))


def branch_rows(log, expected):
    """{(block, device): (least VDS - VDSsat, case, VGS, VDS, VDSsat, current)} over the inputs
    at which the device conducts; a device that never conducts keeps its first case."""
    rows, found = {}, 0
    for line in log.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        found += 1
        case, cell, device = match.group(1), match.group(2), match.group(3)
        try:
            vgs, vds, sat, current = (float(match.group(k)) for k in range(4, 8))
        except ValueError:
            raise SimulationError(f"unparsed branch '{line.strip()}'")
        entry = (vds - sat, case, vgs, vds, sat, current)
        key = (cell, device)
        if key not in rows or (current >= LEAST_CURRENT and
                               (rows[key][5] < LEAST_CURRENT or entry[0] < rows[key][0])):
            rows[key] = entry
    if found != expected:
        raise SimulationError(f"{found} branches read, {expected} expected")
    return rows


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


def print_branches(rows):
    print(f"{'block':<10} {'device':<7} {'case':<4} {'VGS mV':>7} {'VDS mV':>7} {'VDSsat mV':>9} {'margin mV':>9} {'I nA':>8}")
    for (cell, device), (margin, case, vgs, vds, sat, current) in sorted(rows.items()):
        print(f"{cell:<10} {device:<7} {case:<4} {1e3 * vgs:7.0f} {1e3 * vds:7.0f} {1e3 * sat:9.0f} "
              f"{1e3 * margin:9.0f} {1e9 * current:8.3g}")


def main():
    try:
        header = header_text(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/headroom"))
        if "--branches" in sys.argv[1:]:
            print_branches(branches(header, netlist, folder))
            return 0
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
