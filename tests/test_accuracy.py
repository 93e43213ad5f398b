# ---------------------------------------------------------------------------
# test_accuracy.py   stimulus and header handling of the accuracy command
# ---------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from oloid_rms import accuracy
from oloid_rms.spice import SimulationError


def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    values = np.array([float(x) for x in body])
    return values[0::2], values[1::2]


@pytest.mark.parametrize("waveform", ["square", "triangle"])
@pytest.mark.parametrize("rms", [1e-9, 10e-9])
def test_pwl_sources_have_their_rms_and_start_there(waveform, rms):
    t, y = pwl_points(accuracy.source_line(waveform, rms))
    assert y[0] == pytest.approx(rms)
    grid = np.linspace(0, accuracy.STOP, 300001)
    wave = np.interp(grid, t, y)
    window = (grid >= accuracy.WINDOW[0]) & (grid <= accuracy.WINDOW[1])
    assert math.sqrt(np.mean(wave[window] ** 2)) == pytest.approx(rms, rel=3e-3)
    assert abs(np.mean(wave[window])) < 0.01 * rms


def test_sine_starts_at_its_rms():
    line = accuracy.source_line("sine", 1e-9)
    offset, amplitude, frequency, delay, damping, phase = re.search(r"sin\((.*)\)", line).group(1).split()
    assert float(amplitude) * math.sin(math.radians(float(phase))) == pytest.approx(1e-9, rel=1e-5)
    assert float(frequency) == pytest.approx(1e3)


def test_unknown_waveform_fails():
    with pytest.raises(ValueError):
        accuracy.source_line("sawtooth", 1e-9)


def test_trim_pins_follow_the_code():
    lines = accuracy.trim_sources(37)
    # 37 = 100101
    assert [line.endswith("* 1}") for line in lines] == [True, False, True, False, False, True]


def test_header_moves_to_the_trim_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 0\n.param vdd=1.62\n")
    text = accuracy.header_text(header, 27.0, 1.8)
    assert ".temp 27.0" in text and ".param vdd=1.8" in text
    assert ".temp 0" not in text and "1.62" not in text


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=1.62\n")
    with pytest.raises(SimulationError):
        accuracy.header_text(header, 27.0, 1.8)


# ---------------------------------------------------------------------------
# Trimmed drift
# ---------------------------------------------------------------------------
HEADER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 abstol=1e-15\n.temp 0\n"


def test_mismatch_header_switches_on_and_seeds():
    text = accuracy.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert ".option seed=7 abstol=1e-15" in text


@pytest.mark.parametrize("header", [".option seed=1\n", ".param MC_MM_SWITCH=0\n", ""])
def test_mismatch_header_without_switch_or_seed_fails(header):
    with pytest.raises(SimulationError):
        accuracy.mismatch_header(header, 3)


def test_trimmed_drift_known_answer():
    assert accuracy.trimmed_drift(1.0, 1.02) == pytest.approx(2.0)
    assert accuracy.trimmed_drift(1.02, 1.0) == pytest.approx(-1.9608, abs=1e-4)


@pytest.mark.parametrize("drifts", [[0.5, -1.5, 0.2], [0.2, -1.5, 0.5]])
def test_worst_excess_is_the_largest_departure_in_either_order(drifts):
    assert accuracy.worst_excess(drifts, 0.5) == pytest.approx(2.0)


def test_worst_excess_of_no_samples_fails():
    with pytest.raises(SimulationError):
        accuracy.worst_excess([], 0.0)


@pytest.mark.parametrize("error, widened", [(1.2, 1.7), (-1.2, -1.7)])
def test_widen_moves_away_from_zero(error, widened):
    assert accuracy.widen(error, 0.5) == pytest.approx(widened)


LOG = """measured code 31 at +1 nA in trim = 1.01e-09
measured code 31 at -1 nA in trim = 0.99e-09
measured code 31 at +1 nA in corner = 1.03e-09
measured code 31 at -1 nA in corner = 1.01e-09
"""


def test_measured_outputs_by_place():
    found = accuracy.read_measured(LOG, [31], ["trim", "corner"])
    assert found["trim"][31] == (1.01e-9, 0.99e-9)
    assert found["corner"][31] == (1.03e-9, 1.01e-9)


def test_measured_output_missing_a_polarity_or_place_fails():
    with pytest.raises(SimulationError):
        accuracy.read_measured(LOG.replace("-1 nA in corner", "+1 nA in corner"), [31], ["trim", "corner"])
    with pytest.raises(SimulationError):
        accuracy.read_measured(LOG, [31, 32], ["trim"])


def test_garbled_measured_output_fails():
    with pytest.raises(SimulationError):
        accuracy.read_measured(LOG.replace("1.01e-09\n", "nan-ish\n", 1), [31], ["trim"])


def test_code_lines_set_both_polarities_without_a_plus_sign():
    lines = accuracy.code_lines(33, 1.8, "trim")
    assert "alter vt0 dc=1.8" in lines and "alter vt1 dc=0.0" in lines and "alter vt5 dc=1.8" in lines
    assert [line for line in lines if line.startswith("alter idc")] == ["alter idc dc=1n", "alter idc dc=-1n"]
    assert 'echo "measured code 33 at -1 nA in trim = $&output"' in lines


@pytest.mark.parametrize("first, second", [((1.0e-9, 0.99e-9), (1.00005e-9, 0.99e-9)),
                                           ((1.00005e-9, 0.99e-9), (1.0e-9, 0.99e-9))])
def test_same_draw_within_print_precision(first, second):
    assert accuracy.same_draw(first, second)


@pytest.mark.parametrize("first, second", [((1.0e-9, 0.99e-9), (1.001e-9, 0.99e-9)),
                                           ((1.0e-9, 0.99e-9), (1.0e-9, -0.99e-9)),
                                           ((1.0e-9, 0.99e-9), (0.99e-9, 1.0e-9))])
def test_different_draws_in_either_order(first, second):
    assert not accuracy.same_draw(first, second)
    assert not accuracy.same_draw(second, first)


def test_pin_lines_follow_the_code_and_supply():
    # 37 = 100101
    lines = accuracy.pin_lines(37, 1.62)
    assert lines[0] == "alter vt0 dc=1.62" and lines[1] == "alter vt1 dc=0.0" and lines[5] == "alter vt5 dc=1.62"


# ---------------------------------------------------------------------------
# Solver fallback of a waveform
# ---------------------------------------------------------------------------
def fake_runs(monkeypatch, klu_log, sparse_log):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        log = klu_log if ".options klu" in text else sparse_log
        if log is None:
            raise SimulationError("ngspice exited 1")
        return log

    monkeypatch.setattr(accuracy, "run_deck", run)
    monkeypatch.setattr(accuracy, "top_text", lambda: "")
    return decks


def test_waveform_with_klu_is_read_once(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, "average_output = 1.02e-08\n", "average_output = 5e-09\n")
    assert accuracy.waveform_error("sine_10n", 32, "", "", tmp_path) == pytest.approx(2.0)
    assert len(decks) == 1


def test_waveform_runs_again_without_klu_when_its_point_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, None, "average_output = 0.97e-09\n")
    assert accuracy.waveform_error("sine_1n", 32, "", "", tmp_path) == pytest.approx(-3.0)
    assert [".options klu" in text for text in decks] == [True, False]


def test_waveform_failing_with_both_solvers_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, None, None)
    with pytest.raises(SimulationError):
        accuracy.waveform_error("sine_1n", 32, "", "", tmp_path)


# ---------------------------------------------------------------------------
# Nominal starts at both places
# ---------------------------------------------------------------------------
class InlinePool:
    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, function, *args):
        return self.Done(function(*args))


def test_nominal_starts_keep_trim_and_corner_apart(monkeypatch, tmp_path):
    calls = []

    def fake_reference(header, netlist, folder, corner=None):
        calls.append((folder.name, corner))
        return (f"outputs at {folder.name}", {"+1": f"{folder.name} +", "-1": f"{folder.name} -"})

    monkeypatch.setattr(accuracy, "reference_starts", fake_reference)
    nominal, starts = accuracy.nominal_starts(InlinePool(), "h", "n", tmp_path / "trim_nominal",
                                              tmp_path / "reference", (0.0, 1.62))
    assert nominal == "outputs at trim_nominal"
    assert starts == {"trim": {"+1": "trim_nominal +", "-1": "trim_nominal -"},
                      "corner": {"+1": "reference +", "-1": "reference -"}}
    assert calls == [("trim_nominal", None), ("reference", (0.0, 1.62))]
