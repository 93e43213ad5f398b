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


def control(paths):
    lines = []
    for index, path in enumerate(["nominal", *paths]):
        if index:
            lines.append(f"alter @{path}[delvto]={STEP}")
        # each value is printed in the plot of its own operating point
        for sign in ("+", "-"):
            lines += [f"alter idc dc={sign}1n", "op", "let output = i(vout)",
                      f"echo \"gain {index} {sign} = $&output\""]
        if index:
            lines.append(f"alter @{path}[delvto]=0")
        lines.append("destroy all")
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
        setting = CommandSetting("build/mismatch", corner=False)
        header = setting.header
    except (OSError, SimulationError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    netlist, folder = setting.netlist, setting.folder
    try:
        found = transistors(netlist + "\n" + accuracy.top_text())
        chunks = [found[k::WORKERS] for k in range(WORKERS)]

        def run(index):
            chunk = chunks[index]
            text = accuracy.deck("mismatch sensitivities", header, netlist,
                                 accuracy.testbench(32), control([d.path for d in chunk]))
            return read_gains(run_deck(text, folder / f"part{index}", "run"), len(chunk))

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(run, range(WORKERS)))
    except SimulationError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    nominal = results[0][0]
    ordered = [d for chunk in chunks for d in chunk]
    shifted = [g for result in results for g in result[1:]]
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
