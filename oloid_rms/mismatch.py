# ---------------------------------------------------------------------------
# mismatch.py   each block's share of the untrimmed gain spread
# ---------------------------------------------------------------------------
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import accuracy
from .netlist import MODELS, transistors
from .spice import CommandSetting, SimulationError, run_deck

# Pelgrom VT coefficients of the kit, V um
AVT = dict(zip(MODELS, (3.36e-3, 5.86e-3)))
STEP = 1e-3
WORKERS = 4


def sigma_vt(model, width, length):
    return AVT[model] / math.sqrt(width * length)


# ---------------------------------------------------------------------------
# Sensitivities
# ---------------------------------------------------------------------------
GAIN = re.compile(r"^gain (\d+) ([+-]) = (\S+)$")


def control(paths, sign):
    """Gains of one polarity, the nominal first, then each path's with its
    threshold raised by STEP."""
    lines = []
    for index, path in enumerate(["nominal", *paths]):
        if index:
            lines.append(f"alter @{path}[delvto]={STEP}")
        # each value is printed in the plot of its own operating point
        lines += [f"alter idc dc={sign}1n", "op", "let output = i(vout)",
                  f"echo \"gain {index} {sign} = $&output\""]
        # Setting the threshold back left later points drifting away from
        # the nominal part, so the circuit is read in again instead.
        lines += ["destroy all", "reset"]
    return "\n".join(lines)


def read_gains(log, count):
    """Gains at code 32, the nominal first, from a run's log."""
    outputs = {}
    for line in log.splitlines():
        match = GAIN.match(line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise SimulationError(f"unparsed gain line '{line.strip()}'")
            outputs.setdefault(int(match.group(1)), {})[match.group(2)] = value
    complete = [k for k in range(count + 1) if set(outputs.get(k, {})) == {"+", "-"}]
    if len(complete) != count + 1:
        raise SimulationError(f"expected {count + 1} gains, found {len(complete)}")
    return [(outputs[k]["+"] + outputs[k]["-"]) / 2 / 1e-9 for k in range(count + 1)]


# A 1 mV step that moves the gain by more than this has found another
# operating point, not a sensitivity.
JUMP = 0.1


def jumps(found, nominal, shifted):
    """Devices whose step moved the gain by more than JUMP."""
    return [device.path for device, gain in zip(found, shifted) if abs(gain / nominal - 1) > JUMP]


def shares(found, nominal, shifted):
    """Per-device and per-block contribution to sigma(G) in percent."""
    rows = []
    for device, gain in zip(found, shifted):
        slope = (gain - nominal) / STEP
        sigma = sigma_vt(device.model, device.width, device.length)
        rows.append((device.path, device.block, 100 * abs(slope) * sigma / nominal))
    blocks = {}
    for _, block, sigma in rows:
        blocks[block] = blocks.get(block, 0.0) + sigma ** 2
    total = sum(blocks.values())
    return rows, {b: math.sqrt(v) for b, v in blocks.items()}, math.sqrt(total)


def main():
    try:
        setting = CommandSetting("build/mismatch")
        header = setting.header
    except (OSError, SimulationError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    netlist, folder = setting.netlist, setting.folder

    # Each polarity's operating points start from the nominal part's, solved
    # once from scratch, because gmin stepping fails on some shifted devices.
    try:
        found = transistors(netlist + "\n" + accuracy.top_text())
        chunks = [found[k::WORKERS] for k in range(WORKERS)]
        _, starts = accuracy.reference_starts(header, netlist, folder / "reference", setting.corner)

        def run(index):
            chunk = chunks[index]
            logs = []
            for sign, name in (("+", "pos"), ("-", "neg")):
                text = accuracy.deck("mismatch sensitivities", header + "\n" + starts[f"{sign}1"], netlist,
                                     accuracy.testbench(32), control([d.path for d in chunk], sign))
                logs.append(run_deck(text, folder / f"part{index}_{name}", "run"))
            return read_gains("\n".join(logs), len(chunk))

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(run, range(WORKERS)))
    except SimulationError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    nominal = results[0][0]
    ordered = [d for chunk in chunks for d in chunk]
    shifted = [g for result in results for g in result[1:]]
    jumped = jumps(ordered, nominal, shifted)
    if jumped:
        print(f"mismatch: {len(jumped)} steps of {STEP * 1e3:g} mV moved the gain by more than "
              f"{100 * JUMP:g}%: {', '.join(jumped[:5])}", file=sys.stderr)
        return 1
    rows, blocks, total = shares(ordered, nominal, shifted)
    table = sorted(rows, key=lambda row: -row[2])
    (folder / "devices.txt").write_text(
        "".join(f"{path:70s} {block:10s} {sigma:8.4f}\n" for path, block, sigma in table))
    print(f"gain_nominal = {nominal:.6g}")
    for block, sigma in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"sigma_{block}_pct = {sigma:.4g}")
        print(f"share_{block}_pct = {100 * sigma ** 2 / total ** 2:.4g}")
    print(f"sigma_total_pct = {total:.4g}")
    for path, block, sigma in table[:10]:
        print(f"largest {path} ({block}) {sigma:.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
