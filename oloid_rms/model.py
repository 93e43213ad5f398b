# ---------------------------------------------------------------------------
# model.py   model parameters from the transistors, then model figures
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import accuracy, nodeset, trim
from .spice import CommandSetting, SimulationError, printed_value, run_deck

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "oloid_rms.va"
WORKERS = 3

# characterisation levels
LEVEL = 1e-9
HIGH_LEVEL = 10e-9
RATIOS = {"r0p5": 0.5, "r2": 2.0, "r4": 4.0, "r10": 10.0}
# AC analysis at the unit point from 0.1 Hz to INPUT_FREQUENCY by decades:
# the filter gain at 0.1 Hz and 10 Hz, then the input admittance and the
# squarer's response at 1 kHz
AC_START = 0.1
AC_POINTS = 5
TAU_INDEX = 2
INPUT_FREQUENCY = AC_START * 10 ** (AC_POINTS - 1)

# pulse trains on the model
EDGE = 1e-6
PULSE_PERIOD = 2e-3
CREST_FACTORS = (1, 2, 3, 4, 10)
PULSE_RMS = 1e-9
PULSE_HOLD = 1e-3
PULSE_WINDOW = (50e-3, 70e-3)
MODEL_STEP = 0.5e-6

# long records: level sweep and crest factors beyond the rows
RECORD_LEVELS = {"100p": 100e-12, "300p": 300e-12, "1n": 1e-9, "3n": 3e-9, "10n": 10e-9, "30n": 30e-9}
RECORD_WAVEFORMS = ("sine", "square")
RECORD_CREST_FACTORS = tuple(range(1, 11))

# in the order of the parameter file
PARAMETERS = (
    "vref_level", "c_in", "r_conv", "t_copy_pos", "t_copy_neg", "i_floor", "gain_neg", "gain_fb",
    "fb_decade", "err_r0p5", "err_r2", "err_r4", "err_r10", "tau", "gain_out", "gain_fixed",
    "gain_step", "i_leak",
)

# The filter input diode sits about this far below VDD at 1 nA. A source
# that copied its level instead stops most operating points at tt.
SQUARER_HEADROOM = 0.5

SOURCE_RESISTANCE = 1e9
SOURCE_CAPACITANCE = 0.5e-12


class ModelError(SimulationError):
    pass


# ---------------------------------------------------------------------------
# Converter with the squarer output apart from the filter input
# ---------------------------------------------------------------------------
def open_top_text():
    """The top subcircuit as oloid_rms_open, with ISQ split into ISQ_SQ and ISQ_LPF."""
    text = accuracy.top_text()
    text, ports = re.subn(r"(?mi)^\.subckt\s+oloid_rms\s+(.*)$",
                          r".subckt oloid_rms_open \1 ISQ_SQ ISQ_LPF", text)
    text, joined = re.subn(r"(?m)^(XCORE\s+(?:\S+\s+){6})ISQ\s+ISQ\b", r"\1ISQ_SQ ISQ_LPF", text)
    text, ends = re.subn(r"(?mi)^\.ends\s+oloid_rms\s*$", ".ends oloid_rms_open", text)
    if (ports, joined, ends) != (1, 1, 1):
        raise ModelError("cells/oloid_rms.spice no longer has the ISQ pair that the model bench splits")
    return text


def open_testbench(code):
    """The split converter: the filter input sinks ISQF, and ESQ holds the
    squarer output SQUARER_HEADROOM below VDD and measures ISQ. Both current
    sources carry an AC signal, and neither reaches the other's response
    while the loop is split."""
    lines = [
        "VDD   vdd 0 {vdd}",
        "IBIAS vdd ibias 5n",
        "RBIAS vdd ibias 100G",
        *accuracy.trim_sources(code),
        "IDC  vref iin dc 0 ac 1",
        "RSRC iin vref 1G",
        "CSRC iin vref 0.5p",
        "XDUT vdd 0 iin vref ibias iout t5 t4 t3 t2 t1 t0 isq_sq isq_lpf oloid_rms_open",
        f"ISQF isq_lpf 0 dc {LEVEL:g} ac 1",
        "ESQ  isq_sq vsq vdd 0 1",
        f"VSQ  vsq 0 {-SQUARER_HEADROOM:g}",
        "VOUT iout 0 0.6",
    ]
    return "\n".join(lines)


def open_deck(title, header, netlist, body, control):
    return "\n".join([f"* {title}", header, netlist, open_top_text(), body,
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------
POINT = re.compile(r"^point (\w+) (\w+) = (\S+)$")
POINT_VALUES = ("isq", "iout", "vin", "vref")


# name: input current, filter current, code
SETTINGS = {
    "unit":     (LEVEL, LEVEL, trim.NOMINAL_CODE),
    "negative": (-LEVEL, LEVEL, trim.NOMINAL_CODE),
    "zero":     (0.0, LEVEL, trim.NOMINAL_CODE),
    **{name: (ratio * LEVEL, LEVEL, trim.NOMINAL_CODE) for name, ratio in RATIOS.items()},
    "high":     (HIGH_LEVEL, HIGH_LEVEL, trim.NOMINAL_CODE),
    "code_low": (LEVEL, LEVEL, trim.CODES[0]),
}
SQUARER_POINTS = ("unit", "negative", "zero", *RATIOS, "high")


def setting_lines(input_current, filter_current, code, vdd):
    lines = [f"alter idc dc={input_current:g}", f"alter isqf dc={filter_current:g}"]
    return lines + accuracy.pin_lines(code, vdd)


def point_lines(name, input_current, filter_current, code, vdd):
    lines = setting_lines(input_current, filter_current, code, vdd)
    lines += [
        "op",
        nodeset.dump_line(f"{name}_{nodeset.NODES_FILE}"),
        "let p_isq = -i(esq)",
        "let p_iout = i(vout)",
        "let p_vin = v(iin) - v(vref)",
        "let p_vref = v(vref)",
    ]
    lines += [f"echo \"point {name} {value} = $&p_{value}\"" for value in POINT_VALUES]
    return lines


def read_points(log, names):
    """{point: {value: number}} from a run's log; every named point must be complete."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ModelError(f"unparsed operating point line '{line.strip()}'")
        try:
            number = float(match.group(3))
        except ValueError:
            raise ModelError(f"unparsed operating point line '{line.strip()}'")
        if not math.isfinite(number):
            raise ModelError(f"non-finite operating point line '{line.strip()}'")
        found.setdefault(match.group(1), {})[match.group(2)] = number
    for name in names:
        missing = [v for v in POINT_VALUES if v not in found.get(name, {})]
        if missing:
            raise ModelError(f"operating point {name} gave no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_points(points, header, netlist, folder, vdd, response=False, scale=1.0, start="", sign=1):
    """Operating points of the split converter, and with response the AC
    analysis at the unit point, or at its negative with sign -1. Every
    current is scaled by scale, and each point keeps the input and filter
    currents it ran at."""
    control = []
    for name, (input_current, filter_current, code) in points.items():
        control += point_lines(name, scale * input_current, scale * filter_current, code, vdd)
    levels = {"unit": sign * scale * LEVEL}
    if response:
        control += setting_lines(levels["unit"], scale * LEVEL, trim.NOMINAL_CODE, vdd)
        control += [
            f"ac dec 1 {AC_START:g} {INPUT_FREQUENCY:g}",
            "let gain_ac = abs(i(vout))",
            "let gain_low = gain_ac[0]",
            f"let gain_tau = gain_ac[{TAU_INDEX}]",
            "echo \"filter response = $&gain_low $&gain_tau\"",
            "let zin = v(iin) - v(vref)",
            f"let z_re = real(zin[{AC_POINTS - 1}])",
            f"let z_im = imag(zin[{AC_POINTS - 1}])",
            "echo \"input impedance unit = $&z_re $&z_im\"",
            # the squarer's response to the input alone, through the diodes
            "alter @isqf[acmag]=0",
            f"ac lin 1 {INPUT_FREQUENCY:g} {INPUT_FREQUENCY:g}",
            "let copy = -i(esq) / (v(iin) - v(vref))",
            "let copy_re = real(copy)",
            "let copy_im = imag(copy)",
            "echo \"copy response = $&copy_re $&copy_im\"",
        ]
    log = run_deck(open_deck("model operating points", header + "\n" + start, netlist,
                             open_testbench(trim.NOMINAL_CODE), "\n".join(control)),
                   folder, "points")
    found = read_points(log, list(points))
    for name, (input_current, filter_current, _) in points.items():
        found[name].update(input=scale * input_current, filter=scale * filter_current)
        found[name]["start"] = nodeset.start_from(Path(folder) / f"{name}_{nodeset.NODES_FILE}")
    if response:
        found["response"] = read_numbers(log, "filter response", 2)
        found["impedance"] = {level: (levels[level], complex(*read_numbers(log, f"input impedance {level}", 2)))
                              for level in levels}
        found["copy"] = complex(*read_numbers(log, "copy response", 2))
    return found


# Every point starts from the closed converter's nominal operating point of
# its polarity, whose inner nodes the split converter shares. A point that
# still finds no operating point is repeated at these scales of every
# current. Each point runs alone, because a deck goes on after a failed
# operating point and would spend the time of the rest.
NUDGES = (1.0, 1.03, 0.97)


def run_nudged(points, header, netlist, folder, vdd, response=False, start="", sign=1):
    failures = []
    for scale in NUDGES:
        try:
            return run_points(points, header, netlist, Path(folder) / f"scale_{scale:g}", vdd,
                              response, scale, start, sign)
        except SimulationError as error:
            failures.append(f"scale {scale:g}: {error}")
    raise ModelError("; ".join(failures))


# Points above 4 nA start from the one below them, because the 1 nA start
# is too far from them at tt, and the filter level climbs to 10 nA by two
# bridge points that no parameter uses.
BRIDGES = {
    "bridge_f2": (HIGH_LEVEL, 2.2 * LEVEL, trim.NOMINAL_CODE),
    "bridge_f5": (HIGH_LEVEL, 4.7 * LEVEL, trim.NOMINAL_CODE),
}
CHAINS = (("unit", "r2", "r4", "r10", "bridge_f2", "bridge_f5", "high"),
          ("negative",), ("zero",), ("r0p5",), ("code_low",))


def run_chain(names, header, netlist, folder, vdd, start):
    found = {}
    for name in names:
        setting = SETTINGS[name] if name in SETTINGS else BRIDGES[name]
        found.update(run_nudged({name: setting}, header, netlist, Path(folder) / name, vdd, start=start))
        start = found[name]["start"]
    return {name: value for name, value in found.items() if name in SETTINGS}


def read_numbers(log, label, count):
    found = re.findall(rf"^{label} = (.*)$", log, re.M)
    if len(found) != 1:
        raise ModelError(f"'{label}' was not printed once")
    fields = found[0].split()
    if len(fields) != count:
        raise ModelError(f"'{label}' has {len(fields)} values, expected {count}")
    try:
        values = tuple(float(x) for x in fields)
    except ValueError:
        raise ModelError(f"unparsed {label} '{found[0]}'")
    if not all(math.isfinite(x) for x in values):
        raise ModelError(f"non-finite {label} '{found[0]}'")
    return values


# ---------------------------------------------------------------------------
# Static model, as the Verilog-A module computes it at DC
# ---------------------------------------------------------------------------
ERROR_POINTS = ((0.5, "err_r0p5"), (1.0, None), (2.0, "err_r2"), (4.0, "err_r4"), (10.0, "err_r10"))


def squarer_error(ratio, params):
    """Relative squarer error, linear in ln(ratio) between the table points."""
    table = [(math.log(r), params[name] if name else 0.0) for r, name in ERROR_POINTS]
    position = math.log(max(ratio, 1e-6))
    if position <= table[0][0]:
        return table[0][1]
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if position < x1:
            return y0 + (y1 - y0) * (position - x0) / (x1 - x0)
    return table[-1][1]


def rectified(input_current, params):
    """Squarer input at DC. The source's resistor takes its share of the
    input, each polarity's diode carries half the floor at zero, and the
    negative half has its own gain."""
    current = input_current * SOURCE_RESISTANCE / (SOURCE_RESISTANCE + params["r_conv"])
    spread = math.hypot(current, params["i_floor"])
    return 0.5 * (spread + current) + params["gain_neg"] * 0.5 * (spread - current)


def static_squarer(input_current, filter_current, params):
    """Squarer output at DC for a filter output of filter_current."""
    absolute = rectified(input_current, params)
    feedback = params["gain_fb"] * (1 + params["fb_decade"] * math.log10(filter_current / 1e-9)) * filter_current
    return (1 + squarer_error(absolute / filter_current, params)) * absolute ** 2 / feedback


# ---------------------------------------------------------------------------
# Parameters from the block points
# ---------------------------------------------------------------------------
FIT_ROUNDS = 200
FIT_TOLERANCE = 1e-7


def positive(value, what):
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise ModelError(f"{what} {value!r} is not a positive number")
    return value


def fit_squarer(points, r_conv):
    """gain_neg, i_floor, gain_fb, fb_decade and the error table, so that the
    static model meets every squarer point."""
    measured = {name: positive(points[name]["isq"], f"ISQ at point {name}") for name in SQUARER_POINTS}
    where = {name: (points[name]["input"], points[name]["filter"]) for name in SQUARER_POINTS}

    params = {"r_conv": r_conv, "i_floor": 10e-12, "gain_neg": 1.0, "gain_fb": 1.0, "fb_decade": 0.0}
    params.update({f"err_{name}": 0.0 for name in RATIOS})
    for _ in range(FIT_ROUNDS):
        ratio = {name: static_squarer(*where[name], params) / measured[name] for name in measured}
        params["gain_neg"] /= math.sqrt(ratio["negative"])
        params["gain_fb"] *= ratio["unit"]
        params["i_floor"] /= math.sqrt(ratio["zero"])
        params["fb_decade"] = (1 + params["fb_decade"]) * ratio["high"] - 1
        for name in RATIOS:
            params[f"err_{name}"] = (1 + params[f"err_{name}"]) / ratio[name] - 1
        if max(abs(r - 1) for r in ratio.values()) < FIT_TOLERANCE:
            del params["r_conv"]
            return params
    raise ModelError(f"squarer fit left residuals {ratio}")


def fit_tau(response):
    low, at_frequency = (positive(float(x), "filter response") for x in response)
    if at_frequency >= low:
        raise ModelError(f"filter response {at_frequency} is not below {low}")
    return math.sqrt((low / at_frequency) ** 2 - 1) / (2 * math.pi * AC_START * 10 ** TAU_INDEX)


def fit_output(points):
    """Pin current = gain_out (gain_fixed + code gain_step) I_filter + i_leak.
    The trim law takes its shape from codes 0 and 32 and is scaled to the
    designed gain at the nominal code, so gain_out is the mirror gain there."""
    unit = positive(points["unit"]["iout"], "output at the unit filter level")
    high = positive(points["high"]["iout"], "output at the high filter level")
    low_code = positive(points["code_low"]["iout"], "output at code 0")
    level, high_level, low_code_level = (points[name]["filter"] for name in ("unit", "high", "code_low"))
    slope = (high - unit) / (high_level - level)
    leak = unit - slope * level
    fixed = (low_code - leak) / low_code_level
    step = ((unit - leak) / level - fixed) / trim.NOMINAL_CODE
    scale = trim.gain_law(trim.NOMINAL_CODE) / (fixed + trim.NOMINAL_CODE * step)
    return {"gain_out": slope / trim.gain_law(trim.NOMINAL_CODE),
            "gain_fixed": fixed * scale, "gain_step": step * scale, "i_leak": leak}


def copy_lag(copy, what):
    """Time constant of a first-order lag from its response at INPUT_FREQUENCY."""
    if not (copy.real > 0 and copy.imag < 0):
        raise ModelError(f"{what} {copy:g} does not lag the input current")
    return -copy.imag / copy.real / (2 * math.pi * INPUT_FREQUENCY)


def fit_input(unit, copy, copy_negative):
    """c_in, r_conv and each polarity's t_copy at the unit point. unit is
    (level, input impedance at 1 kHz), copy and copy_negative the squarer's
    AC current over V(IIN) - V(VREF) at +1 nA and -1 nA.

    Without the source's 1 GOhm and 0.5 pF the model's admittance is
    j w c_in + 1 / r_conv, and the squarer follows the conveyor's current
    through each polarity's diode pole, 1 / (1 + j w t_copy). At -1 nA the
    squarer current falls as the input rises, so its response is negated."""
    _, impedance = unit
    omega = 2 * math.pi * INPUT_FREQUENCY
    if impedance == 0:
        raise ModelError("zero input impedance")
    admittance = 1 / impedance - complex(1 / SOURCE_RESISTANCE, omega * SOURCE_CAPACITANCE)
    if admittance.real <= 0:
        raise ModelError(f"input conductance {admittance.real:g} S is not positive")
    if admittance.imag < 0:
        raise ModelError(f"input susceptance {admittance.imag:g} S is inductive, not a node capacitance")
    return {"c_in": admittance.imag / omega, "r_conv": 1 / admittance.real,
            "t_copy_pos": copy_lag(copy, "squarer response at +1 nA"),
            "t_copy_neg": copy_lag(-copy_negative, "negated squarer response at -1 nA")}


def parameters_from(points):
    params = {"vref_level": positive(points["unit"]["vref"], "VREF level")}
    params.update(fit_input(points["impedance"]["unit"], points["copy"], points["copy_negative"]))
    params.update(fit_squarer(points, params["r_conv"]))
    params["tau"] = fit_tau(points["response"])
    params.update(fit_output(points))
    return {name: params[name] for name in PARAMETERS}


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
PARAMETER_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def write_parameters(path, params):
    lines = [f"{name:<11} = {params[name]:.8g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Every model parameter from a file of name = value lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file at {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match or match.group(1) not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unparsed line '{line.strip()}'")
        if match.group(1) in params:
            raise ModelError(f"{path}:{number}: {match.group(1)} given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: value {match.group(2)!r} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: value {match.group(2)!r} is not finite")
        params[match.group(1)] = value
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return params


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
def compile_model(folder):
    """OpenVAF build of the model into folder; returns the .osdi path."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "oloid_rms.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "openvaf.log").write_text(result.stdout)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return target


def model_card(params, code):
    values = " ".join(f"{name}={params[name]:.8g}" for name in PARAMETERS)
    return f".model oloid oloid_rms code={code} {values}"


def model_deck(title, osdi, params, code, vdd, temp, signal, stop, window):
    """The model in the converter's testbench, printing the window mean of the output."""
    lines = [
        f"* {title}",
        f".temp {temp:g}",
        ".option abstol=1e-15 gmin=1e-15",
        model_card(params, code),
        f"VDD   vdd 0 {vdd:g}",
        "IDC  vref iin dc 0",
        signal,
        "RSRC iin vref 1G",
        "CSRC iin vref 0.5p",
        "NDUT vdd 0 iin vref iout oloid",
        "VOUT iout 0 0.6",
        ".control",
        "set num_threads=1",
        # pre_osdi loads the model before the circuit is parsed, as a
        # line of .control in batch mode
        f"pre_osdi {osdi}",
        f"tran {MODEL_STEP:g} {stop:g} 0 {MODEL_STEP:g}",
        f"meas tran iavg avg i(vout) from={window[0]:g} to={window[1]:g}",
        "echo \"average_output = $&iavg\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_average(log, what):
    try:
        return printed_value(log, accuracy.AVERAGE, what)
    except SimulationError as error:
        raise ModelError(str(error))


def trapezoid(t, begin, end, level, edge):
    """level between begin and end, each edge centred on its time."""
    rise = np.clip((t - begin) / edge + 0.5, 0.0, 1.0)
    fall = np.clip((end - t) / edge + 0.5, 0.0, 1.0)
    return level * np.minimum(rise, fall)


def pulse_points(crest_factor, rms=PULSE_RMS, period=PULSE_PERIOD, edge=EDGE, hold=PULSE_HOLD,
                 stop=PULSE_WINDOW[1]):
    """Bipolar pulse train: +A for period / (2 CF^2), zero, -A for as long,
    zero, with A = CF x rms and widths between edge midpoints. The train
    follows a hold at rms, where the operating point is taken."""
    amplitude = crest_factor * rms
    width = period / (2 * crest_factor ** 2)
    if width <= edge:
        raise ModelError(f"crest factor {crest_factor} leaves pulses no longer than their edges")
    pulses = [(-edge, hold, rms)]
    start = hold + edge
    while start < stop + period:
        pulses += [(start, start + width, amplitude),
                   (start + period / 2, start + period / 2 + width, -amplitude)]
        start += period
    # corners on a 1 ps grid, so that no two PWL times nearly coincide
    corners = sorted({0.0} | {round(max(t + d, 0.0), 12) for b, e, _ in pulses for t in (b, e)
                               for d in (-edge / 2, edge / 2)})
    times = np.array(corners)
    values = sum(trapezoid(times, b, e, level, edge) for b, e, level in pulses)
    values[np.abs(values) < 1e-6 * rms] = 0.0
    return [(float(t), float(y)) for t, y in zip(times, values)]


def pwl_rms(points, start, stop):
    """Exact RMS of a piecewise-linear waveform over [start, stop]."""
    t = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    if not (t[0] <= start < stop <= t[-1]):
        raise ModelError(f"window {start} to {stop} outside the waveform")
    grid = np.unique(np.concatenate(([start, stop], t[(t > start) & (t < stop)])))
    values = np.interp(grid, t, y)
    a, b, dt = values[:-1], values[1:], np.diff(grid)
    return math.sqrt(float(np.sum((a * a + a * b + b * b) * dt / 3)) / (stop - start))


def pulse_source(points):
    pairs = " ".join(f"{t:.9g} {y:.6g}" for t, y in points)
    return f"ISIG vref iin dc 0 pwl({pairs})"


def model_pulse_error(crest_factor, osdi, params, code, vdd, temp, folder):
    points = pulse_points(crest_factor)
    rms = pwl_rms(points, *PULSE_WINDOW)
    text = model_deck(f"model pulse train, crest factor {crest_factor}", osdi, params, code, vdd, temp,
                      pulse_source(points), PULSE_WINDOW[1], PULSE_WINDOW)
    log = run_deck(text, Path(folder) / f"cf{crest_factor}", "run")
    return error_pct(read_average(log, f"crest factor {crest_factor}"), rms)


def model_sine_average(osdi, params, code, vdd, temp, folder):
    text = model_deck("model sine", osdi, params, code, vdd, temp,
                      accuracy.source_line("sine", 1e-9), accuracy.STOP, accuracy.WINDOW)
    return read_average(run_deck(text, Path(folder) / "sine_model", "run"), "model sine")


def model_level_error(waveform, label, osdi, params, code, vdd, temp, folder):
    rms = RECORD_LEVELS[label]
    text = model_deck(f"model {waveform}, {label}A RMS", osdi, params, code, vdd, temp,
                      accuracy.source_line(waveform, rms), accuracy.STOP, accuracy.WINDOW)
    log = run_deck(text, Path(folder) / f"{waveform}_{label}", "run")
    return error_pct(read_average(log, f"{waveform} at {label}A"), rms)


def records(pool, osdi, params, code, vdd, temp, folder):
    """Error after trim against level (sine and square) and against crest
    factor, all on the model; {figure name: error in %}."""
    jobs = {f"record_{waveform}_{label}_err_pct":
            pool.submit(model_level_error, waveform, label, osdi, params, code, vdd, temp, folder / "records")
            for waveform in RECORD_WAVEFORMS for label in RECORD_LEVELS}
    jobs.update({f"record_cf{cf}_err_pct":
                 pool.submit(model_pulse_error, cf, osdi, params, code, vdd, temp, folder / "records")
                 for cf in RECORD_CREST_FACTORS})
    return {name: job.result() for name, job in jobs.items()}


def error_pct(measured, reference):
    if not (math.isfinite(measured) and math.isfinite(reference) and reference > 0):
        raise ModelError(f"cannot compare {measured!r} with {reference!r}")
    return 100 * (measured / reference - 1)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def trim_and_sine(header_path, netlist, folder, starts, nominal):
    """Production trim at 27 C and 1.8 V, then the transistors' 1 nA sine at
    the corner with the chosen code. Returns the code and the mean output."""
    trim_header = accuracy.header_text(header_path, accuracy.TRIM_TEMP, accuracy.TRIM_VDD)
    code, _ = accuracy.production_trim(trim_header, netlist, Path(folder) / "trim", starts["trim"], nominal)
    error = accuracy.waveform_error("sine_1n", code, accuracy.header_text(header_path), netlist, folder,
                                    starts["corner"]["+1"])
    return code, accuracy.CASES["sine_1n"][1] * (1 + error / 100)


def main():
    try:
        setting = CommandSetting("build/model")
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    header_path, netlist, folder = setting.header_path, setting.netlist, setting.folder
    temp, vdd = setting.corner

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            header = accuracy.header_text(header_path)
            osdi = compile_model(folder / "va")

            # the nominal part from scratch at the trim conditions and at the corner
            trim_header = accuracy.header_text(header_path, accuracy.TRIM_TEMP, accuracy.TRIM_VDD)
            nominal, starts = accuracy.nominal_starts(pool, trim_header, netlist, folder / "trim" / "trim_nominal",
                                                      folder / "reference", (temp, vdd))

            # transistors: trim and sine beside the block points
            reference = pool.submit(trim_and_sine, header_path, netlist, folder, starts, nominal)
            runs = [pool.submit(run_chain, chain, header, netlist, folder, vdd,
                                starts["corner"]["-1" if SETTINGS[chain[0]][0] < 0 else "+1"])
                    for chain in CHAINS]
            runs.append(pool.submit(run_nudged, {}, header, netlist, folder / "ac", vdd, response=True,
                                    start=starts["corner"]["+1"]))
            negative = pool.submit(run_nudged, {}, header, netlist, folder / "ac_negative", vdd, response=True,
                                   start=starts["corner"]["-1"], sign=-1)
            points = {}
            for run in runs:
                points.update(run.result())
            points["copy_negative"] = negative.result()["copy"]
            params = parameters_from(points)
            write_parameters(folder / "parameters.txt", params)
            params = read_parameters(folder / "parameters.txt")

            code, transistor_sine = reference.result()

            # model: pulse trains and the same sine
            pulses = {cf: pool.submit(model_pulse_error, cf, osdi, params, code, vdd, temp, folder)
                      for cf in CREST_FACTORS}
            model_sine = model_sine_average(osdi, params, code, vdd, temp, folder)
            errors = {cf: job.result() for cf, job in pulses.items()}
            recorded = records(pool, osdi, params, code, vdd, temp, folder) if "--records" in sys.argv[1:] else {}
        except (SimulationError, trim.TrimError) as error:
            print(f"model: {error}", file=sys.stderr)
            pool.shutdown(cancel_futures=True)
            return 1

    print("The cf figures and model_sine_na come from the Verilog-A model, "
          "transistor_sine_na from the extracted core.")
    for name in PARAMETERS:
        print(f"param_{name} = {params[name]:.6g}")
    print(f"trim_code = {code}")
    for cf, error in errors.items():
        print(f"cf{cf}_err_pct = {error:.4g}")
    print(f"transistor_sine_na = {transistor_sine * 1e9:.6g}")
    print(f"model_sine_na = {model_sine * 1e9:.6g}")
    print(f"agree_pct = {error_pct(model_sine, transistor_sine):.4g}")
    for name, error in recorded.items():
        print(f"{name} = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
