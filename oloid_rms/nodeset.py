# ---------------------------------------------------------------------------
# nodeset.py   operating-point starts taken from a solved run
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .spice import SimulationError

NODES_FILE = "nodes.txt"

# nodes that the benches' voltage sources hold
DRIVEN = {"vdd", "iout", "t0", "t1", "t2", "t3", "t4", "t5"}

PRINTED = re.compile(r"^(\S+) = (\S+)$")
NODE_NAME = re.compile(r"[a-z0-9_.]+")


# A deck without a start goes straight to gmin stepping, because Newton's
# iteration from the zero start never converges on the extracted core and
# its failed attempt costs about a sixth of the operating point.
FROM_SCRATCH = ".options noopiter\n"


def dump_line(path=NODES_FILE):
    """Control line that writes every vector of the last operating point."""
    return f"print all > {path}"


def read_nodes(path):
    """{node: voltage} from a print-all file, device-internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no node voltages at {path}")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise SimulationError(f"{path}:{number}: unparsed line '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed value '{text}'")
        if NODE_NAME.fullmatch(name) and name not in DRIVEN:
            nodes[name] = value
    if not nodes:
        raise SimulationError(f"{path}: no node voltages")
    return nodes


def nodeset_text(nodes):
    """.nodeset lines that start Newton's iteration at the given voltages."""
    return "".join(f".nodeset v({name})={value:.7g}\n" for name, value in sorted(nodes.items()))


def start_from(path):
    """.nodeset lines of the node voltages that a run dumped at path."""
    return nodeset_text(read_nodes(path))
