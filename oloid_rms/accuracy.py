# ---------------------------------------------------------------------------
# accuracy.py   production trim at 27 C, then RMS error at the corner
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import trim
from .spice import SimulationError, run_deck

PERIOD = 1e-3
EDGE = 1e-6
STOP = 30e-3
WINDOW = (20e-3, 30e-3)
MAX_STEP = 5e-6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
WORKERS = 4

# figure name: (waveform, RMS current)
CASES = {
    "sine_1n": ("sine", 1e-9),
    "sine_10n": ("sine", 10e-9),
    "triangle_1n": ("triangle", 1e-9),
    "triangle_10n": ("triangle", 10e-9),
    "square_1n": ("square", 1e-9),
    "square_10n": ("square", 10e-9),
    "sine_300p": ("sine", 300e-12),
}


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def source_line(waveform, rms):
    """Signal source from VREF into IIN, starting at its RMS value."""
    if waveform == "sine":
        # 45 degrees in, the sine equals its RMS value
        return f"ISIG vref iin dc 0 sin(0 {rms * math.sqrt(2):.6g} {1 / PERIOD:.6g} 0 0 45)"
    if waveform == "square":
        points = [(0.0, rms)]
        t = 0.0
        while t < STOP:
            half = t + PERIOD / 2
            points += [(half, rms), (half + EDGE, -rms), (t + PERIOD, -rms), (t + PERIOD + EDGE, rms)]
            t += PERIOD
    elif waveform == "triangle":
        peak = rms * math.sqrt(3)
        # rising from -peak at t = 0 reaches the RMS value a quarter period later, and a bit
        start = (1 + 1 / math.sqrt(3)) * PERIOD / 4
        points = [(0.0, rms)]
        t = PERIOD / 2 - start
        # one period past the stop, so that the last edge is not held flat
        while t < STOP + PERIOD:
            points += [(t, peak), (t + PERIOD / 2, -peak)]
            t += PERIOD
    else:
        raise ValueError(f"unknown waveform {waveform!r}")
    pairs = " ".join(f"{a:.9g} {b:.6g}" for a, b in points)
    return f"ISIG vref iin dc 0 pwl({pairs})"


def trim_sources(code):
    bits = [(code >> k) & 1 for k in range(trim.CODE_BITS)]
    return [f"VT{k} t{k} 0 {{vdd * {bit}}}" for k, bit in enumerate(bits)]


def testbench(code, signal=None):
    """The converter with its reference, source, load and trim pins."""
    lines = [
        "VDD   vdd 0 {vdd}",
        "IBIAS vdd ibias 5n",
        "RBIAS vdd ibias 100G",
        *trim_sources(code),
        "IDC  vref iin dc 0",
        signal or "",
        "RSRC iin vref 1G",
        "CSRC iin vref 0.5p",
        "XDUT vdd 0 iin vref ibias iout t5 t4 t3 t2 t1 t0 oloid_rms",
        "VOUT iout 0 0.6",
    ]
    return "\n".join(line for line in lines if line)


def header_text(header_path, temp=None, vdd=None):
    """The corner's header, optionally moved to another temperature and supply."""
    text = Path(header_path).read_text()
    if temp is not None:
        text, found = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if not found:
            raise SimulationError(f"{header_path} has no .temp line")
    if vdd is not None:
        text, found = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if not found:
            raise SimulationError(f"{header_path} has no .param vdd line")
    return text


def top_text():
    """The top subcircuit alone; its cells come from the sign-off netlist."""
    text = (Path(__file__).resolve().parent.parent / "cells" / "oloid_rms.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def deck(title, header, netlist, body, control):
    return "\n".join([f"* {title}", header, netlist, top_text(), body,
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])


# ---------------------------------------------------------------------------
# Trim at 27 C and 1.8 V
# ---------------------------------------------------------------------------
MEASURED = re.compile(r"^measured code (\d+) at ([+-]1) nA = (\S+)$")


def measure_codes(codes, header, netlist, folder):
    control = []
    for code in codes:
        for k in range(trim.CODE_BITS):
            control.append(f"alter vt{k} dc={TRIM_VDD * ((code >> k) & 1)}")
        for sign in ("+1", "-1"):
            control += [f"alter idc dc={sign}n", "op", "let output = i(vout)",
                        f"echo \"measured code {code} at {sign} nA = $&output\""]
    text = deck("production trim", header, netlist, testbench(trim.NOMINAL_CODE), "\n".join(control))
    log = run_deck(text, folder, "trim")
    outputs = {}
    for line in log.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise SimulationError(f"unparsed trim measurement '{line.strip()}'")
            outputs.setdefault(int(match.group(1)), {})[match.group(2)] = value
    missing = [c for c in codes if set(outputs.get(c, {})) != {"+1", "-1"}]
    if missing:
        raise SimulationError(f"trim run gave no output for codes {missing}")
    return {c: (outputs[c]["+1"], outputs[c]["-1"]) for c in codes}


def production_trim(header_path, netlist, folder):
    header = header_text(header_path, TRIM_TEMP, TRIM_VDD)
    first = measure_codes([trim.NOMINAL_CODE], header, netlist, Path(folder) / "trim_nominal")
    gain = trim.polarity_gain(*first[trim.NOMINAL_CODE])
    codes = [c for c in trim.neighbours(trim.first_code(gain)) if c != trim.NOMINAL_CODE]
    rest = measure_codes(codes, header, netlist, Path(folder) / "trim_neighbours") if codes else {}
    gains = {c: trim.polarity_gain(*v) for c, v in {**first, **rest}.items()}
    return trim.best_code(gains), gains


# ---------------------------------------------------------------------------
# Waveforms at the corner
# ---------------------------------------------------------------------------
AVERAGE = re.compile(r"^average_output = (\S+)$")


def waveform_error(name, code, header, netlist, folder):
    waveform, rms = CASES[name]
    control = "\n".join([
        f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}",
        f"meas tran iavg avg i(vout) from={WINDOW[0]} to={WINDOW[1]}",
        "echo \"average_output = $&iavg\"",
    ])
    text = deck(f"accuracy {name}", header, netlist, testbench(code, source_line(waveform, rms)), control)
    log = run_deck(text, Path(folder) / name, "run")
    values = [AVERAGE.match(line.strip()) for line in log.splitlines()]
    values = [m.group(1) for m in values if m]
    if len(values) != 1:
        raise SimulationError(f"{name}: expected one average output, found {len(values)}")
    try:
        average = float(values[0])
    except ValueError:
        raise SimulationError(f"{name}: unparsed average {values[0]!r}")
    return 100 * (average / rms - 1)


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/accuracy"))
    except KeyError as missing:
        print(f"accuracy: {missing} is not set", file=sys.stderr)
        return 2
    try:
        code, gains = production_trim(header_path, netlist, folder)
        print(f"trim_code = {code}")
        print(f"trim_gain = {gains[code]:.6g}")
        header = header_text(header_path)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            errors = dict(zip(CASES, pool.map(
                lambda name: waveform_error(name, code, header, netlist, folder), CASES)))
    except (SimulationError, trim.TrimError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    for name, error in errors.items():
        print(f"{name}_err_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
