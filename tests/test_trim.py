# ---------------------------------------------------------------------------
# test_trim.py   production trim search and tester records
# ---------------------------------------------------------------------------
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
