# ---------------------------------------------------------------------------
# trimmed.py   after-trim DC error of trimmed mismatch samples
# ---------------------------------------------------------------------------
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import trim
from .accuracy import TRIM_TEMP, TRIM_VDD, header_text, mismatch_header, nominal_starts, trimmed_gains
from .spice import CommandSetting, SimulationError

SEEDS = range(1, 31)
WORKERS = 4


def sample_error(header, netlist, folder, corner, seed, starts):
    """Trim one fixed-seed sample at 27 C and 1.8 V, then its DC gain error
    at the corner with the chosen code, in percent."""
    code, _, gain_corner = trimmed_gains(mismatch_header(header, seed), netlist,
                                         Path(folder) / f"sample_{seed}", corner, starts)
    return code, 100 * (gain_corner - 1)


def distribution(errors):
    """Mean, sample sigma, least, largest and the worst in magnitude."""
    values = list(errors)
    if len(values) < 2:
        raise SimulationError(f"{len(values)} samples, at least 2 needed")
    if not all(isinstance(v, float) and math.isfinite(v) for v in values):
        raise SimulationError(f"not every error is a number: {values}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "least": min(values), "largest": max(values),
            "worst": max(values, key=abs)}


def main():
    try:
        setting = CommandSetting("build/trimmed")
    except SimulationError as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 2
    header_path, netlist, folder, corner = setting.header_path, setting.netlist, setting.folder, setting.corner

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            trim_header = header_text(header_path, TRIM_TEMP, TRIM_VDD)
            _, starts = nominal_starts(pool, trim_header, netlist, folder / "trim_nominal",
                                       folder / "reference", corner)
            jobs = {seed: pool.submit(sample_error, trim_header, netlist, folder, corner, seed, starts)
                    for seed in SEEDS}
            results = {seed: job.result() for seed, job in jobs.items()}
            figures = distribution(error for _, error in results.values())
        except (SimulationError, trim.TrimError) as error:
            print(f"trimmed: {error}", file=sys.stderr)
            pool.shutdown(cancel_futures=True)
            return 1

    for seed, (code, error) in results.items():
        print(f"sample {seed:2d}  code {code:2d}  error {error:+.3f} %")
    for name, value in figures.items():
        print(f"trimmed_{name}_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
