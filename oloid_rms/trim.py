# ---------------------------------------------------------------------------
# trim.py   production gain trim from +-1 nA DC measurements
# ---------------------------------------------------------------------------
import csv
import io
import math

CODE_BITS = 6
CODES = range(2 ** CODE_BITS)
NOMINAL_CODE = 32
GAIN_FIXED = 0.70
GAIN_STEP = 0.60 / 63
TEST_CURRENT = 1e-9

# a part whose two polarities differ by more than this is not trimmed
POLARITY_SPREAD = 0.5


class TrimError(ValueError):
    pass


def gain_law(code):
    """Designed gain of the trim mirror at a code."""
    if code not in CODES:
        raise TrimError(f"code {code!r} outside 0 to {CODES[-1]}")
    return GAIN_FIXED + code * GAIN_STEP


def polarity_gain(output_positive, output_negative, test_current=TEST_CURRENT):
    """Gain from the outputs at +test_current and -test_current, averaged."""
    for name, value in (("positive", output_positive), ("negative", output_negative)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{name} output {value!r} is not a number")
        if value <= 0:
            raise TrimError(f"{name} output {value!r} is not a sourced current")
    spread = abs(output_positive - output_negative) / max(output_positive, output_negative)
    if spread > POLARITY_SPREAD:
        raise TrimError(f"polarities differ by {100 * spread:.0f}%, the part is not trimmed")
    return (output_positive + output_negative) / 2 / test_current


def first_code(gain_at_nominal):
    """Code that the gain law predicts from one measurement at the nominal code."""
    if not math.isfinite(gain_at_nominal) or gain_at_nominal <= 0:
        raise TrimError(f"gain {gain_at_nominal!r} at the nominal code is not positive")
    core = gain_at_nominal / gain_law(NOMINAL_CODE)
    code = round((1 / core - GAIN_FIXED) / GAIN_STEP)
    return min(max(code, CODES[0]), CODES[-1])


def neighbours(code):
    return [c for c in (code - 1, code, code + 1) if c in CODES]


def best_code(gains):
    """Measured code whose gain lies nearest unity; a tie keeps the lower code."""
    if not gains:
        raise TrimError("no measured codes")
    for code, gain in gains.items():
        gain_law(code)
        if not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise TrimError(f"gain {gain!r} at code {code} is not positive")
    return min(sorted(gains), key=lambda code: abs(gains[code] - 1.0))


def trim(measure):
    """Full search: measure(code) returns the two polarity outputs in A.

    Returns the chosen code and every measured gain.
    """
    gains = {NOMINAL_CODE: polarity_gain(*measure(NOMINAL_CODE))}
    for code in neighbours(first_code(gains[NOMINAL_CODE])):
        if code not in gains:
            gains[code] = polarity_gain(*measure(code))
    return best_code(gains), gains


# ---------------------------------------------------------------------------
# Tester records
# ---------------------------------------------------------------------------
RECORD_COLUMNS = ("code", "input_na", "output_na")


def read_record(text):
    """Tester record: CSV with code, input_na (+1 or -1) and output_na per row.

    Returns {code: (output at +1 nA, output at -1 nA)} in A.
    """
    reader = csv.DictReader(io.StringIO(text))
    if tuple(reader.fieldnames or ()) != RECORD_COLUMNS:
        raise TrimError(f"record columns {reader.fieldnames} are not {RECORD_COLUMNS}")
    outputs = {}
    for number, row in enumerate(reader, 2):
        try:
            code = int(row["code"])
            current = float(row["input_na"])
            output = float(row["output_na"])
        except (TypeError, ValueError):
            raise TrimError(f"record line {number}: unparsed {row}")
        gain_law(code)
        if current not in (1.0, -1.0):
            raise TrimError(f"record line {number}: input {current} nA is not +-1 nA")
        side = outputs.setdefault(code, {})
        if current in side:
            raise TrimError(f"record line {number}: code {code} at {current:+g} nA given twice")
        side[current] = output * 1e-9
    if not outputs:
        raise TrimError("empty record")
    result = {}
    for code, side in outputs.items():
        if set(side) != {1.0, -1.0}:
            raise TrimError(f"code {code} lacks one polarity")
        result[code] = (side[1.0], side[-1.0])
    return result


def trim_from_record(text):
    """Code from a record that holds the nominal code and its search neighbours."""
    outputs = read_record(text)
    if NOMINAL_CODE not in outputs:
        raise TrimError(f"record lacks the nominal code {NOMINAL_CODE}")

    def measure(code):
        if code not in outputs:
            raise TrimError(f"record lacks code {code}, which the search needs")
        return outputs[code]

    return trim(measure)
