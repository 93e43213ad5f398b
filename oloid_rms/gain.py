# ---------------------------------------------------------------------------
# gain.py   untrimmed gain of one mismatch sample at code 32
# ---------------------------------------------------------------------------
import re
import sys

from . import trim
from .accuracy import measure_codes, reference_starts
from .spice import CommandSetting, SimulationError


def nominal_header(text):
    """The sample's header with device mismatch off."""
    text, switched = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0", text)
    if not switched:
        raise SimulationError("the header has no mismatch switch")
    return text


def gain_error(outputs):
    """Percent error of the mean output at +1 nA and -1 nA against 1 nA."""
    positive, negative = outputs
    return 100 * ((positive + negative) / 2 / trim.TEST_CURRENT - 1)


def main():
    try:
        setting = CommandSetting("build/gain")
        header = setting.header
    except (OSError, SimulationError) as error:
        print(f"gain: {error}", file=sys.stderr)
        return 2
    netlist, folder, corner = setting.netlist, setting.folder, setting.corner

    # Gmin stepping fails on some draws at gmin 1e-15, so the sample's
    # operating points start from the nominal part's, solved from scratch.
    try:
        _, starts = reference_starts(nominal_header(header), netlist, folder / "reference", corner)
        outputs, _ = measure_codes([trim.NOMINAL_CODE], header, netlist, folder / "sample", starts, corner)
        error = gain_error(outputs[trim.NOMINAL_CODE])
    except (SimulationError, trim.TrimError) as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1

    print(f"err_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
