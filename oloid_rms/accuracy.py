# ---------------------------------------------------------------------------
# accuracy.py   production trim at 27 C, then RMS error at the corner
# ---------------------------------------------------------------------------
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import nodeset, trim
from .spice import CommandSetting, SimulationError, printed_value, run_deck

PERIOD = 1e-3
EDGE = 1e-6
STOP = 30e-3
WINDOW = (20e-3, 30e-3)
MAX_STEP = 5e-6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
WORKERS = 4
DRIFT_SEEDS = range(1, 11)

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
MEASURED = re.compile(r"^measured code (\d+) at ([+-]1) nA in (\w+) = (\S+)$")
POLARITIES = (("+1", "1n"), ("-1", "-1n"))


def pin_lines(code, vdd):
    """Control lines that set the trim pins to code at the supply vdd."""
    return [f"alter vt{k} dc={vdd * ((code >> k) & 1)}" for k in range(trim.CODE_BITS)]


def code_lines(code, vdd, where, polarities=POLARITIES, dump=False):
    lines = pin_lines(code, vdd)
    for sign, value in polarities:
        lines += [f"alter idc dc={value}", "op"]
        if dump:
            lines.append(nodeset.dump_line())
        lines += ["let output = i(vout)",
                  f"echo \"measured code {code} at {sign} nA in {where} = $&output\""]
    return lines


def read_measured(log, codes, places):
    """{place: {code: (output at +1 nA, output at -1 nA)}} from a run's log."""
    found = {}
    for line in log.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            try:
                value = float(match.group(4))
            except ValueError:
                raise SimulationError(f"unparsed trim measurement '{line.strip()}'")
            found.setdefault(match.group(3), {}).setdefault(int(match.group(1)), {})[match.group(2)] = value
    result = {}
    for place in places:
        outputs = found.get(place, {})
        missing = [c for c in codes if set(outputs.get(c, {})) != {"+1", "-1"}]
        if missing:
            raise SimulationError(f"run gave no output in {place} for codes {missing}")
        result[place] = {c: (outputs[c]["+1"], outputs[c]["-1"]) for c in codes}
    return result


def measure_codes(codes, header, netlist, folder, starts=None, corner=None, dump=False):
    """Both polarities at each code, at the trim conditions of header or at
    corner (temperature, supply). One run a polarity, each started from its
    own nodeset in starts. With dump, also the nodesets that the first code's
    operating points give."""
    where = "trim" if corner is None else "corner"
    vdd = TRIM_VDD if corner is None else corner[1]
    logs = []
    dumped = {}
    for sign, value in POLARITIES:
        control = [] if corner is None else [f"option temp={corner[0]}", f"alter vdd dc={vdd}"]
        for index, code in enumerate(codes):
            control += code_lines(code, vdd, where, [(sign, value)], dump and index == 0)
        start = starts[sign] if starts else nodeset.FROM_SCRATCH
        text = deck("production trim", header + "\n" + start, netlist,
                    testbench(trim.NOMINAL_CODE), "\n".join(control))
        run_folder = Path(folder) / f"{where}_{'pos' if sign == '+1' else 'neg'}"
        logs.append(run_deck(text, run_folder, "trim"))
        if dump:
            dumped[sign] = nodeset.start_from(run_folder / nodeset.NODES_FILE)
    return read_measured("\n".join(logs), codes, [where])[where], dumped


def reference_starts(header, netlist, folder, corner=None):
    """The nominal part at the nominal code from scratch (gmin stepping):
    its outputs, and the nodesets of both polarities for every later run."""
    return measure_codes([trim.NOMINAL_CODE], header, netlist, folder, corner=corner, dump=True)


def nominal_starts(pool, trim_header, netlist, trim_folder, corner_folder, corner):
    """The nominal part solved from scratch at the trim conditions and at the
    corner, side by side on pool. Returns its outputs at the trim conditions
    and the nodesets of both places ("trim" and "corner")."""
    trim_job = pool.submit(reference_starts, trim_header, netlist, trim_folder)
    corner_job = pool.submit(reference_starts, trim_header, netlist, corner_folder, corner)
    nominal, trim_starts = trim_job.result()
    return nominal, {"trim": trim_starts, "corner": corner_job.result()[1]}


def production_trim(header, netlist, folder, starts, nominal=None):
    """Neighbour search at the trim conditions of an already moved header.
    nominal holds the outputs at the nominal code when they are measured.
    Returns the chosen code and the outputs of every measured code."""
    folder = Path(folder)
    if nominal is None:
        nominal, _ = measure_codes([trim.NOMINAL_CODE], header, netlist, folder / "trim_nominal", starts)
    measured = dict(nominal)
    gain = trim.polarity_gain(*measured[trim.NOMINAL_CODE])
    others = [c for c in trim.neighbours(trim.first_code(gain)) if c != trim.NOMINAL_CODE]
    if others:
        found, _ = measure_codes(others, header, netlist, folder / "trim_neighbours", starts)
        measured.update(found)
    gains = {c: trim.polarity_gain(*v) for c, v in measured.items()}
    return trim.best_code(gains), measured


# ---------------------------------------------------------------------------
# Drift of a trimmed mismatch sample
# ---------------------------------------------------------------------------
# relative difference above which two runs of one deck did not solve the same
# draw; the outputs are printed to six digits
SAME_DRAW = 1e-4


def mismatch_header(text, seed):
    """A header with device mismatch on and its draw fixed by seed."""
    text, switched = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^(\.option.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if not switched or not seeded:
        raise SimulationError("the header has no mismatch switch or no seed option")
    return text


def same_draw(first, second):
    """True when two (+1 nA, -1 nA) output pairs agree to SAME_DRAW."""
    return all(abs(a - b) <= SAME_DRAW * max(abs(a), abs(b)) for a, b in zip(first, second))


def trimmed_gains(header, netlist, folder, corner, starts, nominal=None):
    """Trim at the conditions of header, then measure the chosen code again
    there and at the corner. The runs of one header solve one draw, which the
    repeated measurement checks. starts holds the nodesets of the trim
    conditions ("trim") and of the corner ("corner").
    Returns the code and its gains at trim and at the corner."""
    folder = Path(folder)
    code, measured = production_trim(header, netlist, folder, starts["trim"], nominal)
    again, _ = measure_codes([code], header, netlist, folder / "trim_again", starts["trim"])
    if not same_draw(again[code], measured[code]):
        raise SimulationError(f"code {code} read {again[code]} in {folder / 'trim_again'} "
                              f"and {measured[code]} in the search: the draw moved between runs")
    at_corner, _ = measure_codes([code], header, netlist, folder / "trim_corner", starts["corner"], corner)
    return code, trim.polarity_gain(*again[code]), trim.polarity_gain(*at_corner[code])


def trimmed_drift(gain_trim, gain_corner):
    """Percent change of a trimmed gain from the trim conditions to the corner."""
    return 100 * (gain_corner / gain_trim - 1)


def worst_excess(drifts, reference):
    """Largest departure of the samples' drift from the nominal part's, in magnitude."""
    if not drifts:
        raise SimulationError("no drift samples")
    return max(abs(d - reference) for d in drifts)


def widen(error, excess):
    """An error moved away from zero by excess, the way that increases it."""
    return error + math.copysign(excess, error)


def sample_drift(header, netlist, folder, corner, seed, starts):
    """Drift of one fixed-seed mismatch sample, trimmed at the conditions of
    header, its operating points started from the nominal part's."""
    _, gain_trim, gain_corner = trimmed_gains(mismatch_header(header, seed), netlist,
                                              Path(folder) / f"drift_{seed}", corner, starts)
    return trimmed_drift(gain_trim, gain_corner)


# ---------------------------------------------------------------------------
# Waveforms at the corner
# ---------------------------------------------------------------------------
AVERAGE = re.compile(r"^average_output = (\S+)$")


def waveform_error(name, code, header, netlist, folder, start=""):
    waveform, rms = CASES[name]
    control = "\n".join([
        f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}",
        f"meas tran iavg avg i(vout) from={WINDOW[0]} to={WINDOW[1]}",
        "echo \"average_output = $&iavg\"",
    ])
    # KLU halves the transient time here. The trim's operating points keep the
    # default solver, with which more mismatch samples converge, and a
    # waveform whose operating point fails with KLU is run again without it
    # (the 10 nA sine on the extracted core at ss_cold).
    body = testbench(code, source_line(waveform, rms))
    try:
        log = run_deck(deck(f"accuracy {name}", header + "\n.options klu\n" + start, netlist, body, control),
                       Path(folder) / name, "run")
    except SimulationError:
        log = run_deck(deck(f"accuracy {name}", header + "\n" + start, netlist, body, control),
                       Path(folder) / f"{name}_sparse", "run")
    average = printed_value(log, AVERAGE, name)
    return 100 * (average / rms - 1)


def main():
    try:
        setting = CommandSetting("build/accuracy")
    except SimulationError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 2
    header_path, netlist, folder, corner = setting.header_path, setting.netlist, setting.folder, setting.corner

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            header = header_text(header_path)
            trim_header = header_text(header_path, TRIM_TEMP, TRIM_VDD)

            # The nominal part, solved from scratch at both conditions, gives
            # the starts of every later operating point. From there Newton
            # converges in a few iterations, also for the mismatch samples
            # on which gmin stepping fails.
            nominal, starts = nominal_starts(pool, trim_header, netlist, folder / "trim" / "trim_nominal",
                                             folder / "reference", corner)

            # the transients are the longest runs, so they queue first
            code, gain_trim, gain_corner = trimmed_gains(trim_header, netlist, folder / "trim", corner,
                                                         starts, nominal)
            print(f"trim_code = {code}")
            print(f"trim_gain = {gain_trim:.6g}")
            waves = {name: pool.submit(waveform_error, name, code, header, netlist, folder,
                                       starts["corner"]["+1"])
                     for name in CASES}
            samples = [pool.submit(sample_drift, trim_header, netlist, folder, corner, seed, starts)
                       for seed in DRIFT_SEEDS]

            errors = {name: job.result() for name, job in waves.items()}
            nominal_drift = trimmed_drift(gain_trim, gain_corner)
            excess = worst_excess([job.result() for job in samples], nominal_drift)
        except (SimulationError, trim.TrimError) as error:
            print(f"accuracy: {error}", file=sys.stderr)
            pool.shutdown(cancel_futures=True)
            return 1

    print(f"drift_nominal_pct = {nominal_drift:.4g}")
    print(f"drift_excess_pct = {excess:.4g}")
    print(f"level_sine_pct = {errors['sine_1n'] - errors['sine_10n']:.4g}")
    for name, error in errors.items():
        print(f"{name}_trimmed_pct = {error:.4g}")
        print(f"{name}_err_pct = {widen(error, excess):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
