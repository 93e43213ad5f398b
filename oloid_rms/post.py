# ---------------------------------------------------------------------------
# post.py   figures of the settle and startup benches
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .measure import MeasurementError, peak_over_final, settle_time
from .spice import SimulationError, read_wrdata

# settle tolerance of the output, from the settling and start-up rows
TOLERANCE = 0.01


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no reference at {path}")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "reference":
        raise SimulationError(f"{path}: expected 'reference VALUE', found {' '.join(words)!r}")
    try:
        value = float(words[1])
    except ValueError:
        raise SimulationError(f"{path}: unparsed reference {words[1]!r}")
    if not value > 0:
        raise SimulationError(f"{path}: reference {value} is not positive")
    return value


def settle_figures(folder, start):
    """Settling of i(vout) against the known-good DC output of the same run."""
    folder = Path(folder)
    reference = read_reference(folder / "reference.txt")
    data = read_wrdata(folder / "output.txt", 1)
    t, y = data[:, 0], data[:, 1]
    settled = settle_time(t, y, reference, TOLERANCE, start)
    # an output that never stays in the band reads as the whole record
    settle_ms = 1e3 * (t[-1] - start) if settled is None else 1e3 * settled
    return {
        "settle_ms": settle_ms,
        "settled": 0 if settled is None else 1,
        "peak_over_final": peak_over_final(t, y, reference, start),
        "final_over_reference": y[-1] / reference,
    }


# step time of each bench's input or supply
STARTS = {"settle": 50e-3, "startup": 0.0}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in STARTS:
        print(f"usage: python3 -m oloid_rms.post {{{','.join(STARTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = settle_figures(folder, STARTS[argv[0]])
    except (SimulationError, MeasurementError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
