# ---------------------------------------------------------------------------
# test_trim.py   production trim search and tester records
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from oloid_rms import trim
from oloid_rms.trim import TrimError


def part(core_gain, dnl=None):
    """A simulated part: its outputs at +-1 nA for a code."""
    dnl = dnl or {}

    def measure(code):
        gain = core_gain * (trim.gain_law(code) + dnl.get(code, 0.0) * trim.GAIN_STEP)
        return gain * 1e-9 * 1.01, gain * 1e-9 * 0.99

    return measure


def test_gain_law_end_points():
    assert trim.gain_law(0) == pytest.approx(0.70)
    assert trim.gain_law(63) == pytest.approx(1.30)
    assert trim.gain_law(32) == pytest.approx(0.70 + 32 * 0.6 / 63)


def test_known_answer_for_a_part_eight_percent_high():
    # core 1.08: unity needs G = 1/1.08 = 0.9259, so code (0.9259 - 0.70) / 0.009524 = 23.7
    code, gains = trim.trim(part(1.08))
    assert code == 24
    assert abs(gains[24] - 1) < trim.GAIN_STEP


def test_known_answer_for_a_part_ten_percent_low():
    code, _ = trim.trim(part(0.90))
    # 1/0.9 = 1.1111, (1.1111 - 0.70) / 0.009524 = 43.2
    assert code == 43


def test_neighbour_beats_the_computed_code():
    # a DNL error of 0.8 LSB at the computed code makes a neighbour nearer unity
    code, gains = trim.trim(part(1.08, dnl={24: 0.8}))
    assert code == 23
    assert set(gains) == {32, 23, 24, 25}


def test_best_code_does_not_depend_on_order():
    gains = {25: 1.012, 24: 0.996, 23: 0.985}
    reversed_gains = dict(reversed(list(gains.items())))
    assert trim.best_code(gains) == trim.best_code(reversed_gains) == 24
    high_first = {40: 1.004, 41: 0.993}
    low_first = {41: 0.993, 40: 1.004}
    assert trim.best_code(high_first) == trim.best_code(low_first) == 40


def test_polarity_average():
    assert trim.polarity_gain(1.1e-9, 0.9e-9) == pytest.approx(1.0)
    assert trim.polarity_gain(0.9e-9, 1.1e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("positive, negative", [
    (float("nan"), 1e-9), (1e-9, -1e-9), (0.0, 1e-9), (1e-9, 0.2e-9), ("1e-9", 1e-9),
])
def test_garbled_measurements_fail(positive, negative):
    with pytest.raises(TrimError):
        trim.polarity_gain(positive, negative)


def test_code_clamps_at_the_ends():
    assert trim.first_code(0.5) == 63
    assert trim.first_code(2.0) == 0


RECORD = """code,input_na,output_na
32,1,1.0925
32,-1,1.0715
23,1,1.0061
23,-1,0.9870
24,1,1.0157
24,-1,0.9963
25,-1,1.0057
25,1,1.0252
"""


def test_record_known_answer():
    code, gains = trim.trim_from_record(RECORD)
    # gain 1.0820 at code 32 predicts code 24; 24 reads 1.0060, 23 reads 0.99655
    assert code == 23
    assert gains[24] == pytest.approx(1.0060)


def test_record_rows_in_any_order():
    lines = RECORD.strip().splitlines()
    shuffled = "\n".join([lines[0]] + list(reversed(lines[1:]))) + "\n"
    assert trim.trim_from_record(shuffled) == trim.trim_from_record(RECORD)


@pytest.mark.parametrize("record", [
    "",
    "code,input,output\n32,1,1.0\n32,-1,1.0\n",
    "code,input_na,output_na\n32,1,1.0\n",
    "code,input_na,output_na\n32,1,1.0\n32,-1,abc\n",
    "code,input_na,output_na\n32,2,1.0\n32,-1,1.0\n",
    "code,input_na,output_na\n32,1,1.0\n32,1,1.0\n",
    "code,input_na,output_na\n64,1,1.0\n64,-1,1.0\n",
    "code,input_na,output_na\n24,1,1.0\n24,-1,1.0\n",
])
def test_garbled_records_fail(record):
    with pytest.raises(TrimError):
        trim.trim_from_record(record)


def test_record_without_the_needed_neighbours_fails():
    with pytest.raises(TrimError):
        trim.trim_from_record("code,input_na,output_na\n32,1,1.0862\n32,-1,1.0650\n")


# ---------------------------------------------------------------------------
# Command on tester records
# ---------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"


def part_record(core_gain, codes):
    """Record lines of a part at each code, +1 nA read 1% high and -1 nA 1% low."""
    lines = ["code,input_na,output_na"]
    for code in codes:
        output = core_gain * trim.gain_law(code)
        lines += [f"{code},1,{1.01 * output:.5f}", f"{code},-1,{0.99 * output:.5f}"]
    return lines


# core 0.93: 0.93 x G(32) = 0.93 x 1.00476 = 0.93443 at the nominal code, so the
# law predicts (1/0.93 - 0.70) / 0.009524 = 39.4, code 39. Its gains are 38: 0.98757,
# 39: 0.99643 and 40: 1.00529, and 39 lies nearest unity.
KNOWN_LINES = part_record(0.93, (32, 38, 39, 40))
KNOWN_CODE = 39


def run_trim(tmp_path, lines=None, text=None):
    record = tmp_path / "record.csv"
    if text is None:
        text = "\n".join(lines) + "\n"
    record.write_text(text)
    return run_command(record)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "oloid_rms.trim", *map(str, arguments)],
                          capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


def test_command_known_answer(tmp_path):
    result = run_trim(tmp_path, KNOWN_LINES)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"code = {KNOWN_CODE}"
    assert "code 39   gain 0.99643" in result.stdout


def test_command_rows_in_reverse_order(tmp_path):
    result = run_trim(tmp_path, KNOWN_LINES[:1] + KNOWN_LINES[:0:-1])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"code = {KNOWN_CODE}"


def test_command_on_the_sample_record():
    sample = CASES / "trim_record.csv"
    assert sample.read_text().splitlines() == KNOWN_LINES
    result = run_command(sample)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"code = {KNOWN_CODE}"


def failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    return result.stderr


def test_command_missing_file(tmp_path):
    assert "No such file" in failed(run_command(tmp_path / "absent.csv"))


def test_command_unreadable_file(tmp_path):
    assert "cannot read" in failed(run_command(tmp_path))
    record = tmp_path / "record.csv"
    record.write_bytes(b"code,input_na,output_na\n32,1,\xff\n")
    assert "not UTF-8" in failed(run_command(record))


@pytest.mark.parametrize("text, message", [
    ("", "empty record"),
    ("\n\n", "empty record"),
    ("code,input_na,output_na\n", "no rows"),
])
def test_command_empty_record(tmp_path, text, message):
    assert message in failed(run_trim(tmp_path, text=text))


# each case replaces one line of the known record, whose line 1 is the header
@pytest.mark.parametrize("number, line, message", [
    (1, "code,input,output", "columns"),
    (1, "code;input_na;output_na", "columns"),
    (4, "38,1,abc", "not a number"),
    (4, "38,1,1.0x", "not a number"),
    (4, "38,+1,", "not a number"),
    (4, '38,1,"0.99745', "unexpected end of data"),
    (4, "38,1", "2 fields"),
    (4, "38,1,0.99745,0.99745", "4 fields"),
    (4, "38,1,nan", "not finite"),
    (4, "38,1,inf", "not finite"),
    (4, "38,-inf,0.99745", "not finite"),
    (5, "38,1,0.97770", "given twice"),
    (4, "37,1,0.99745", "code 37 has no row at -1 nA"),
    (4, "64,1,0.99745", "outside 0 to 63"),
    (4, "-1,1,0.99745", "outside 0 to 63"),
    (4, "38.5,1,0.99745", "not an integer"),
    (4, "3.8e1,1,0.99745", "not an integer"),
    (4, "38,2,0.99745", "not +-1 nA"),
    (4, "38,0.5,0.99745", "not +-1 nA"),
    (4, "38,1,-0.99745", "not a sourced current"),
])
def test_command_garbled_record(tmp_path, number, line, message):
    lines = list(KNOWN_LINES)
    lines[number - 1] = line
    error = failed(run_trim(tmp_path, lines))
    assert f"line {number}" in error or f"lines {number} " in error
    assert message in error


def test_command_missing_polarity_names_the_remaining_row(tmp_path):
    lines = [line for line in KNOWN_LINES if line != "40,1,1.01534"]
    assert "record line 8: code 40 has no row at +1 nA" in failed(run_trim(tmp_path, lines))


@pytest.mark.parametrize("code", [32, 38, 40])
def test_command_record_without_a_needed_code(tmp_path, code):
    lines = [line for line in KNOWN_LINES if not line.startswith(f"{code},")]
    assert f"code {code}" in failed(run_trim(tmp_path, lines))
