# ---------------------------------------------------------------------------
# gmid.py   gm/ID tables of nfet_01v8 and pfet_01v8
# ---------------------------------------------------------------------------
import argparse
import csv
from pathlib import Path

import numpy as np

from .spice import CORNERS, KIT_LIB, SimulationError, read_wrdata, run_deck

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 2.0
VGS_STOP = 1.2
VGS_STEP = 0.005
DVDS = 0.01
BOLTZMANN_OVER_Q = 8.617333e-5

COLUMNS = ["device", "corner", "l_um", "vgs", "id_per_w", "gm_id",
           "gm_gds", "ic", "ispec_sq"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def sweep_deck(device, corner, out_name):
    section, vdd, temp = CORNERS[corner]
    model = DEVICES[device]
    w = WIDTH_UM
    junction = f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
    vds = vdd / 2
    lines = [f"gm/ID sweep {device} {corner}",
             f".lib {KIT_LIB} {section}",
             f".temp {temp}",
             ".option abstol=1e-15 gmin=1e-15",
             f"vdd vdd 0 {vdd}"]
    if device.startswith("n"):
        lines.append("vg g 0 0")
    else:
        # gate = VDD - vsg, so sweeping vg sweeps VSG
        lines.append("vg vdd g 0")
    vectors = []
    for i, length in enumerate(LENGTHS_UM):
        for tag, offset in (("c", 0.0), ("h", DVDS), ("l", -DVDS)):
            drain = f"d{i}{tag}"
            if device.startswith("n"):
                lines.append(f"vd{i}{tag} {drain} 0 {vds + offset}")
                lines.append(f"xm{i}{tag} {drain} g 0 0 {model} W={w} L={length} {junction}")
            else:
                lines.append(f"vd{i}{tag} {drain} 0 {vds - offset}")
                lines.append(f"xm{i}{tag} {drain} g vdd vdd {model} W={w} L={length} {junction}")
            vectors.append(f"i(vd{i}{tag})")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"dc vg 0 {VGS_STOP} {VGS_STEP}",
              f"wrdata {out_name} {' '.join(vectors)}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Parsing and reduction
# ---------------------------------------------------------------------------
def slope_factor(gm_id, ut):
    """n from the weak-inversion plateau of gm/ID."""
    return 1.0 / (ut * float(np.max(gm_id)))


def inversion_coefficient(gm_id, n, ut):
    """EKV: gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), solved for IC."""
    g = np.clip(gm_id * n * ut, 1e-6, 1.0 - 1e-9)
    return ((2.0 / g - 1.0) ** 2 - 1.0) / 4.0


def reduce_sweep(device, corner, data):
    _, vdd, temp = CORNERS[corner]
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    vgs = data[:, 0]
    rows = []
    for i, length in enumerate(LENGTHS_UM):
        current = np.abs(data[:, 1 + 3 * i])
        high = np.abs(data[:, 2 + 3 * i])
        low = np.abs(data[:, 3 + 3 * i])
        if np.any(current <= 0):
            raise SimulationError(f"{device} {corner} L={length}: zero drain current")
        gm = np.gradient(current, vgs)
        gds = (high - low) / (2 * DVDS)
        gm_id = gm / current
        n = slope_factor(gm_id[vgs > 0.05], ut)
        ic = inversion_coefficient(gm_id, n, ut)
        # specific current of one square where IC is about 2
        knee = int(np.argmin(np.abs(ic - 2.0)))
        ispec_sq = current[knee] * length / WIDTH_UM / ic[knee]
        for k in range(len(vgs)):
            if vgs[k] < 0.05:
                continue
            rows.append({
                "device": device, "corner": corner, "l_um": length,
                "vgs": round(float(vgs[k]), 4),
                "id_per_w": float(current[k] / WIDTH_UM),
                "gm_id": float(gm_id[k]),
                "gm_gds": float(gm[k] / gds[k]) if gds[k] > 0 else float("inf"),
                "ic": float(current[k] * length / WIDTH_UM / ispec_sq),
                "ispec_sq": float(ispec_sq),
            })
    return rows


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def sweep(device, corner, folder):
    folder = Path(folder) / f"{device}_{corner}"
    run_deck(sweep_deck(device, corner, "sweep.txt"), folder, "sweep")
    data = read_wrdata(folder / "sweep.txt", 3 * len(LENGTHS_UM))
    return reduce_sweep(device, corner, data)


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 1.8 V devices")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    from concurrent.futures import ThreadPoolExecutor
    jobs = [(d, c) for d in DEVICES for c in args.corners]
    with ThreadPoolExecutor(max_workers=min(6, len(jobs))) as pool:
        results = list(pool.map(lambda job: (job, sweep(*job, Path(args.out) / "runs")), jobs))
    for (device, corner), rows in results:
        target = Path(args.out) / f"gmid_{device}_{corner}.csv"
        write_table(rows, target)
        n = 1.0 / (BOLTZMANN_OVER_Q * (CORNERS[corner][2] + 273.15) * max(r["gm_id"] for r in rows))
        print(f"{target}: {len(rows)} rows, n = {n:.3f}")


if __name__ == "__main__":
    main()
