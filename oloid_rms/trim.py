# ---------------------------------------------------------------------------
# trim.py   production gain trim from +-1 nA DC measurements
# ---------------------------------------------------------------------------
import csv
import io
import math
import sys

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
POLARITIES = (1.0, -1.0)


def record_number(field, name, number):
    try:
        value = float(field)
    except ValueError:
        raise TrimError(f"record line {number}: {name} {field!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"record line {number}: {name} {field!r} is not finite")
    return value


def record_code(field, number):
    record_number(field, "code", number)
    try:
        code = int(field)
    except ValueError:
        raise TrimError(f"record line {number}: code {field!r} is not an integer")
    if code not in CODES:
        raise TrimError(f"record line {number}: code {code} outside 0 to {CODES[-1]}")
    return code


def parse_record(text):
    """Outputs {code: (at +1 nA, at -1 nA)} in A, and the line of every row."""
    if not text.strip():
        raise TrimError("empty record")

    # strict, so that an unclosed quote fails instead of swallowing the rest
    reader = csv.reader(io.StringIO(text), strict=True)
    outputs = {}
    lines = {}
    number = 1
    try:
        header = next(reader)
        if tuple(field.strip() for field in header) != RECORD_COLUMNS:
            raise TrimError(f"record line 1: columns {','.join(header)} "
                            f"are not {','.join(RECORD_COLUMNS)}")

        # a quoted field can span lines, so a row is named by its first line
        while True:
            number = reader.line_num + 1
            row = next(reader, None)
            if row is None:
                break
            if not row:
                continue
            if len(row) != len(RECORD_COLUMNS):
                raise TrimError(f"record line {number}: {len(row)} fields, "
                                f"expected {len(RECORD_COLUMNS)}")

            code = record_code(row[0], number)
            current = record_number(row[1], "input", number)
            output = record_number(row[2], "output", number)
            if current not in POLARITIES:
                raise TrimError(f"record line {number}: input {current:g} nA is not +-1 nA")

            side = lines.setdefault(code, {})
            if current in side:
                raise TrimError(f"record line {number}: code {code} at {current:+g} nA "
                                f"given twice, first on line {side[current]}")
            side[current] = number
            outputs.setdefault(code, {})[current] = output * 1e-9
    except csv.Error as error:
        raise TrimError(f"record line {number}: {error}")

    if not outputs:
        raise TrimError("record holds no rows")
    for code, side in lines.items():
        if len(side) != len(POLARITIES):
            (current, number), = side.items()
            raise TrimError(f"record line {number}: code {code} has no row at {-current:+g} nA")
    return {code: (side[1.0], side[-1.0]) for code, side in outputs.items()}, lines


def read_record(text):
    """Tester record: CSV with code, input_na (+1 or -1) and output_na per row.

    Returns {code: (output at +1 nA, output at -1 nA)} in A.
    """
    return parse_record(text)[0]


def trim_from_record(text):
    """Code from a record that holds the nominal code and its search neighbours."""
    outputs, lines = parse_record(text)
    if NOMINAL_CODE not in outputs:
        raise TrimError(f"record lacks the nominal code {NOMINAL_CODE}")

    def measure(code):
        if code not in outputs:
            raise TrimError(f"record lacks code {code}, which the search needs")

        # checked here as well to name the two rows behind a bad gain
        try:
            polarity_gain(*outputs[code])
        except TrimError as error:
            numbers = sorted(lines[code].values())
            raise TrimError(f"record lines {numbers[0]} and {numbers[1]}: code {code}: {error}")
        return outputs[code]

    return trim(measure)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m oloid_rms.trim RECORD.csv", file=sys.stderr)
        return 2
    path = argv[0]

    # utf-8-sig drops the byte order mark that spreadsheet exports put first
    try:
        with open(path, encoding="utf-8-sig", newline="") as record:
            text = record.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not UTF-8 text"
        print(f"trim: cannot read {path}: {reason}", file=sys.stderr)
        return 1

    try:
        code, gains = trim_from_record(text)
    except TrimError as error:
        print(f"trim: {path}: {error}", file=sys.stderr)
        return 1

    for measured in sorted(gains):
        print(f"code {measured:2d}   gain {gains[measured]:.5f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
