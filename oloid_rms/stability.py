# ---------------------------------------------------------------------------
# stability.py   loop gain, poles and node capacitances of both conveyors
# ---------------------------------------------------------------------------
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import nodeset
from .gain import nominal_header
from .netlist import subcircuits
from .spice import CommandSetting, SimulationError, read_wrdata, run_deck

CIRCUIT = Path(__file__).resolve().parent.parent / "benches" / "stability.sp"

# DC input magnitudes in nA, walked upwards from 1 nA
MAGNITUDES = (1, 3, 10, 17.3)

# loop: (series voltage probe, shunt current probe, sense node, conveyor
# node, inverter instance in the core)
LOOPS = {"rect": ("vpr", "ipr", "rsense", "iin", "xrect"),
         "vref": ("vpv", "ipv", "vsense", "vref", "xvref")}

# the two high-impedance nodes of each loop
NODES = ("node", "out")
INVERTER_OUTPUT = "y"

HOLD_FARAD = 1e-3
NODE_SWEEP = "ac dec 20 1 100meg"
LEAST_ROWS = 100

FIGURE = re.compile(r"^((?:pm|fc|dcgain)_\w+) = (\S+)$")


def circuit_text():
    """The bench's circuit: its lines after the title, up to the control section."""
    lines = CIRCUIT.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.lower().startswith(".control"):
            break
        if not line.lower().startswith((".include", ".end")):
            body.append(line)
    return "\n".join(body)


def point_name(sign, magnitude):
    return f"{'p' if sign > 0 else 'm'}{int(magnitude)}"


# ---------------------------------------------------------------------------
# Node probes
# ---------------------------------------------------------------------------
def inner_node(netlist, instance, net):
    """ngspice path of a net inside one of the core's blocks: below the
    block's instance in the schematic, a flat net with the instance's name
    as prefix in the extraction."""
    cells = subcircuits(netlist)
    if "core" not in cells:
        raise SimulationError("no subcircuit core in the netlist")
    lines = cells["core"]
    if any(words[0].lower() == instance for words in lines):
        return f"xcore.{instance}.{net}"
    flat = f"{instance}_{net}"
    if any(flat in (word.lower() for word in words[1:]) for words in lines):
        return f"xcore.{flat}"
    raise SimulationError(f"the core has neither an instance {instance} nor a net {flat}")


def probed_nodes(netlist):
    """{loop: {'node': conveyor node, 'out': inverter output}}."""
    return {loop: {"node": node, "out": inner_node(netlist, instance, INVERTER_OUTPUT)}
            for loop, (_, _, _, node, instance) in LOOPS.items()}


def probe_lines(nodes):
    """An AC current source and an idle hold capacitor on every probed node."""
    lines = ["* node probes"]
    for loop, pair in nodes.items():
        for kind in NODES:
            lines.append(f"IJ{kind}_{loop} 0 {pair[kind]} dc 0 ac 0")
            lines.append(f"CH{kind}_{loop} {pair[kind]} 0 0")
    return "\n".join(lines)


def data_file(kind, loop):
    return f"{kind}_{loop}.txt"


# ---------------------------------------------------------------------------
# Control lines of one input level
# ---------------------------------------------------------------------------
def loop_gain_lines(loop, point):
    """Two AC runs, combined into the loop gain
    T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))."""
    vprobe, iprobe, sense = LOOPS[loop][:3]
    return [
        f"alter {vprobe} acmag = 1", f"alter {iprobe} acmag = 0",
        "ac dec 20 10 10meg", "set run1 = $curplot",
        f"alter {vprobe} acmag = 0", f"alter {iprobe} acmag = 1",
        "ac dec 20 10 10meg", f"alter {iprobe} acmag = 0",
        f"let v1 = {{$run1}}.v({sense})", f"let i1 = {{$run1}}.{vprobe}#branch",
        f"let v2 = v({sense})", f"let i2 = {vprobe}#branch",
        "let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))",
        "let gain_db = db(loopgain)", "let phase_deg = 180/pi*cph(loopgain)",
        "meas ac fc_hz when gain_db=0 fall=1",
        "meas ac phase_c find phase_deg when gain_db=0 fall=1",
        "let pm = 180 + phase_c", "let fck = fc_hz / 1e3", "let dc_db = gain_db[0]",
        f"echo \"pm_{loop}_{point} = $&pm\"",
        f"echo \"fc_{loop}_{point}_khz = $&fck\"",
        f"echo \"dcgain_{loop}_{point}_db = $&dc_db\"",
        "destroy all",
    ]


def node_lines(loop, nodes):
    """One AC run a node: 1 A into it while the loop's other high-impedance
    node is held at AC ground, its voltage written out."""
    lines = []
    for kind, other in (("node", "out"), ("out", "node")):
        lines += [
            f"alter ch{other}_{loop} = {HOLD_FARAD:g}", f"alter ij{kind}_{loop} acmag = 1",
            NODE_SWEEP,
            f"alter ch{other}_{loop} = 0", f"alter ij{kind}_{loop} acmag = 0",
            f"let vr = real(v({nodes[kind]}))", f"let vi = imag(v({nodes[kind]}))",
            f"wrdata {data_file(kind, loop)} vr vi",
            "destroy all",
        ]
    return lines


def operating_point_lines(sign, magnitude):
    return ["option noinit", f"alter iin dc={sign * magnitude}n", "op", nodeset.dump_line(), "destroy all"]


def point_control(sign, magnitude, nodes):
    point = point_name(sign, magnitude)
    lines = ["set wr_singlescale", *operating_point_lines(sign, magnitude)]
    for loop in LOOPS:
        lines += loop_gain_lines(loop, point) + node_lines(loop, nodes[loop])
    return lines


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def read_figures(log, point):
    """{figure: value} of one point, every loop's three figures present."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure '{line.strip()}'")
    expected = [f"{kind}_{loop}_{point}{unit}" for loop in LOOPS
                for kind, unit in (("pm", ""), ("fc", "_khz"), ("dcgain", "_db"))]
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"point {point} gave no {', '.join(missing)}")
    return {name: found[name] for name in expected}


def node_pole(data, what="node"):
    """(pole in Hz, capacitance in F) of a node driven by 1 A AC, from the
    rows (frequency, real V, imaginary V). The pole is where the admittance's
    susceptance first reaches its conductance, and the capacitance is the
    susceptance over omega there."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2:
        raise SimulationError(f"{what}: expected rows of frequency, real and imaginary voltage")
    frequency = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{what}: frequencies not positive and rising, or values not finite")
    voltage = data[:, 1] + 1j * data[:, 2]
    if np.any(voltage == 0):
        raise SimulationError(f"{what}: zero node voltage")
    admittance = 1 / voltage
    conductance, susceptance = admittance.real, admittance.imag
    if conductance[0] <= 0:
        raise SimulationError(f"{what}: conductance {conductance[0]:.3g} S at {frequency[0]:g} Hz is not positive")
    ratio = susceptance / np.abs(conductance)
    above = np.nonzero(ratio >= 1)[0]
    if not len(above):
        raise SimulationError(f"{what}: no pole below {frequency[-1]:g} Hz")
    if above[0] == 0:
        raise SimulationError(f"{what}: pole below {frequency[0]:g} Hz")

    # log-log between the two rows around the crossing, exact for one R and C
    k = above[0]
    low, high = math.log(frequency[k - 1]), math.log(frequency[k])
    if ratio[k - 1] > 0:
        share = -math.log(ratio[k - 1]) / (math.log(ratio[k]) - math.log(ratio[k - 1]))
    else:
        share = (1 - ratio[k - 1]) / (ratio[k] - ratio[k - 1])
    pole = math.exp(low + share * (high - low))
    capacitance = np.interp(math.log(pole), [low, high],
                            susceptance[k - 1:k + 1] / (2 * math.pi * frequency[k - 1:k + 1]))
    if capacitance <= 0:
        raise SimulationError(f"{what}: capacitance {capacitance:.3g} F at the pole is not positive")
    return pole, float(capacitance)


def node_figures(folder, point):
    """Pole (kHz) and capacitance (fF) of both nodes of both loops."""
    figures = {}
    for loop in LOOPS:
        for kind in NODES:
            path = Path(folder) / data_file(kind, loop)
            pole, capacitance = node_pole(read_wrdata(path, 2, LEAST_ROWS), f"{loop} {kind} at {point}")
            figures[f"pole_{kind}_{loop}_{point}_khz"] = pole / 1e3
            figures[f"cap_{kind}_{loop}_{point}_ff"] = capacitance * 1e15
    return figures


def least_margin(figures):
    margins = [value for name, value in figures.items() if name.startswith("pm_")]
    if not margins:
        raise SimulationError("no phase margins")
    return min(margins)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def deck(title, header, start, netlist, circuit, control):
    return "\n".join([f"* {title}", header, start, netlist, circuit, ".control",
                      "set num_threads=1", *control, ".endc", ".end", ""])


def first_start(header, netlist, folder, sign):
    """Start of a polarity's lowest level: from scratch for the nominal
    part. Gmin stepping from scratch fails on some mismatch draws, so a
    sample starts from the nominal part's solution."""
    nominal = nominal_header(header)
    if nominal == header:
        return nodeset.FROM_SCRATCH
    point = point_name(sign, MAGNITUDES[0])
    run_folder = Path(folder) / "nominal" / point
    (run_folder / nodeset.NODES_FILE).unlink(missing_ok=True)
    text = deck(f"stability nominal {point}", nominal, nodeset.FROM_SCRATCH, netlist, circuit_text(),
                operating_point_lines(sign, MAGNITUDES[0]))
    run_deck(text, run_folder, "run")
    return nodeset.start_from(run_folder / nodeset.NODES_FILE)


def polarity_points(header, netlist, folder, sign):
    """The points of one polarity, each started from the one below it."""
    nodes = probed_nodes(netlist)
    circuit = circuit_text() + "\n" + probe_lines(nodes)
    figures = {}
    start = first_start(header, netlist, folder, sign)
    for magnitude in MAGNITUDES:
        point = point_name(sign, magnitude)
        text = deck(f"stability {point}", header, start, netlist, circuit, point_control(sign, magnitude, nodes))
        run_folder = Path(folder) / point

        # a file left by an earlier run must not stand in for this one's
        for loop in LOOPS:
            for kind in NODES:
                (run_folder / data_file(kind, loop)).unlink(missing_ok=True)
        figures.update(read_figures(run_deck(text, run_folder, "run"), point))
        figures.update(node_figures(run_folder, point))
        start = nodeset.start_from(run_folder / nodeset.NODES_FILE)
    return figures


def main():
    try:
        setting = CommandSetting("build/stability", corner=False)
        header = setting.header
    except (OSError, SimulationError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    netlist, folder = setting.netlist, setting.folder

    # Walking up from 1 nA, every operating point starts next to its
    # solution; from scratch the +-10 and +-17.3 nA points fail at tt.
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(polarity_points, header, netlist, folder, sign) for sign in (1, -1)]
        try:
            figures = {}
            for job in jobs:
                figures.update(job.result())
            least = least_margin(figures)
        except SimulationError as error:
            print(f"stability: {error}", file=sys.stderr)
            pool.shutdown(cancel_futures=True)
            return 1

    # least margin first, so that a sample summary shows it ahead of the rest
    print(f"pm_deg = {least:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
