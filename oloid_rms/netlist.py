# ---------------------------------------------------------------------------
# netlist.py   transistors of the converter from its SPICE cells
# ---------------------------------------------------------------------------
from collections import namedtuple

from .spice import SimulationError

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
TOP = "oloid_rms"
TOP_INSTANCE = "xdut"

Transistor = namedtuple("Transistor", "path block name model width length drain source")


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: [instance lines split into words]} of every .subckt."""
    cells, body = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            body = None
        elif body is not None and keyword.startswith("x"):
            body.append(words)
    return cells


def parameters(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def transistors(text, top=TOP, prefix=TOP_INSTANCE):
    """Every kit transistor below top, with its ngspice path and its block.

    The block is the subcircuit just below the top cell, or just below the
    core for the blocks that the core holds."""
    cells = subcircuits(text)
    if top not in cells:
        raise SimulationError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell, path, block):
        for words in cells[cell]:
            name = words[0].lower()
            nets = [w.lower() for w in words if "=" not in w]
            model = nets[-1]
            if model in MODELS:
                values = parameters(words)
                try:
                    width, length = float(values["w"]), float(values["l"])
                except (KeyError, ValueError):
                    raise SimulationError(f"{cell}: {name} has no readable W and L")
                found.append(Transistor(f"m.{path}.{name}.m{model}", block, name, model,
                                        width, length, nets[1], nets[3]))
            elif model in cells:
                walk(model, f"{path}.{name}", model if block in (None, "core") else block)

    walk(top, prefix, None)
    if not found:
        raise SimulationError(f"no transistors below {top}")
    return found
