# ---------------------------------------------------------------------------
# stability.py   loop gain of the rectifier and VREF buffer, Tian probes
# ---------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import nodeset
from .spice import CommandSetting, SimulationError, run_deck

CIRCUIT = Path(__file__).resolve().parent.parent / "benches" / "stability.sp"

# DC input magnitudes in nA, walked upwards from 1 nA
MAGNITUDES = (1, 3, 10, 17.3)

# loop: (series voltage probe, shunt current probe, sense node)
LOOPS = {"rect": ("vpr", "ipr", "rsense"), "vref": ("vpv", "ipv", "vsense")}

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


def point_control(sign, magnitude):
    """Operating point, then two AC runs a loop, combined into the loop gain
    T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))."""
    point = point_name(sign, magnitude)
    lines = ["option noinit", f"alter iin dc={sign * magnitude}n", "op", nodeset.dump_line(), "destroy all"]
    for loop, (vprobe, iprobe, node) in LOOPS.items():
        lines += [
            f"alter {vprobe} acmag = 1", f"alter {iprobe} acmag = 0",
            "ac dec 20 10 10meg", "set run1 = $curplot",
            f"alter {vprobe} acmag = 0", f"alter {iprobe} acmag = 1",
            "ac dec 20 10 10meg", f"alter {iprobe} acmag = 0",
            f"let v1 = {{$run1}}.v({node})", f"let i1 = {{$run1}}.{vprobe}#branch",
            f"let v2 = v({node})", f"let i2 = {vprobe}#branch",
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
    return lines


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


def least_margin(figures):
    margins = [value for name, value in figures.items() if name.startswith("pm_")]
    if not margins:
        raise SimulationError("no phase margins")
    return min(margins)


def polarity_points(header, netlist, folder, sign):
    """The points of one polarity, each started from the one below it; the
    first from scratch."""
    figures = {}
    start = nodeset.FROM_SCRATCH
    for magnitude in MAGNITUDES:
        point = point_name(sign, magnitude)
        text = "\n".join([f"* stability {point}", header, start, netlist, circuit_text(),
                          ".control", "set num_threads=1", *point_control(sign, magnitude),
                          ".endc", ".end", ""])
        run_folder = Path(folder) / point
        figures.update(read_figures(run_deck(text, run_folder, "run"), point))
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

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"pm_deg = {least:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
