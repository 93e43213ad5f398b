# ---------------------------------------------------------------------------
# curves.py   DC transfer and trim law of the converter, for the datasheet
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from . import nodeset, trim
from .accuracy import (POLARITIES, TRIM_TEMP, TRIM_VDD, deck, header_text, measure_codes,
                       pin_lines, production_trim, reference_starts, testbench)
from .spice import CommandSetting, SimulationError, printed_value, run_deck

# DC inputs in nA, walked outwards from 1 nA. A dc sweep with 0.25 nA steps
# loses convergence above 4.75 nA at tt, while an operating point started
# from the level below converges.
UPWARDS = (1.0, 1.5, 2.2, 3.3, 4.7, 6.8, 10.0, 15.0, 22.0, 30.0)
DOWNWARDS = (1.0, 0.68, 0.47, 0.33, 0.22, 0.15, 0.1)
LEVEL = re.compile(r"^output at (\S+) nA = (\S+)$")


def level_output(header, netlist, folder, code, level, start):
    """Output at one DC input, and the nodeset of its operating point."""
    control = pin_lines(code, TRIM_VDD) + [
        f"alter idc dc={level:.4g}n", "op", nodeset.dump_line(), "let output = i(vout)",
        f"echo \"output at {level:.4g} nA = $&output\""]
    run_folder = Path(folder) / f"level_{level:+.4g}"
    log = run_deck(deck("dc transfer", header + "\n" + start, netlist,
                        testbench(trim.NOMINAL_CODE), "\n".join(control)), run_folder, "run")
    output = printed_value(log, LEVEL, str(run_folder))
    return output, nodeset.start_from(run_folder / nodeset.NODES_FILE)


def transfer(header, netlist, folder, code, starts):
    """Output against DC input of both polarities, from 0.1 to 30 nA."""
    rows = []
    for sign_text, _ in POLARITIES:
        sign = 1 if sign_text == "+1" else -1
        for levels in (UPWARDS, DOWNWARDS):
            start = starts[sign_text]
            for magnitude in levels:
                output, start = level_output(header, netlist, Path(folder) / "transfer", code,
                                             sign * magnitude, start)
                rows.append((sign * magnitude * 1e-9, output))
    return sorted(set(rows))


def trim_law(header, netlist, folder, starts):
    """Gain at every code, averaged over +-1 nA."""
    outputs, _ = measure_codes(list(trim.CODES), header, netlist, Path(folder) / "trim_law", starts)
    return {code: trim.polarity_gain(*value) for code, value in outputs.items()}


def write_table(path, columns, rows):
    lines = [",".join(columns)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        setting = CommandSetting("build/curves", corner=False)
        header = header_text(setting.header_path, TRIM_TEMP, TRIM_VDD)
    except (OSError, SimulationError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 2
    netlist, folder = setting.netlist, setting.folder

    try:
        nominal, starts = reference_starts(header, netlist, folder / "reference")
        code, _ = production_trim(header, netlist, folder / "trim", starts, nominal)
        rows = transfer(header, netlist, folder, code, starts)
        law = trim_law(header, netlist, folder, starts)
    except (SimulationError, trim.TrimError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    write_table(folder / "transfer.csv", ("input_a", "output_a"), rows)
    write_table(folder / "trim_law.csv", ("code", "gain"), sorted(law.items()))
    print(f"trim_code = {code}")
    print(f"points = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
