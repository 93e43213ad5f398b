# ---------------------------------------------------------------------------
# test_model.py   stimulus, fits and parameter file of the model bench
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from oloid_rms import model
from oloid_rms.spice import SimulationError


# ---------------------------------------------------------------------------
# Pulse trains
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("crest_factor", model.CREST_FACTORS)
def test_pulse_train_has_its_crest_factor(crest_factor):
    points = model.pulse_points(crest_factor, edge=1e-9)
    rms = model.pwl_rms(points, *model.PULSE_WINDOW)
    assert rms == pytest.approx(1e-9, rel=1e-3)
    peak = max(abs(y) for _, y in points)
    assert peak / rms == pytest.approx(crest_factor, rel=1e-3)


def test_pulse_train_is_bipolar_and_starts_at_its_rms():
    points = model.pulse_points(4)
    assert points[0] == (0.0, 1e-9)
    grid = np.linspace(*model.PULSE_WINDOW, 400001)
    wave = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    assert abs(wave.mean()) < 1e-3 * 1e-9
    assert wave.max() == pytest.approx(4e-9)
    assert wave.min() == pytest.approx(-4e-9)


def test_pwl_rms_of_a_known_triangle():
    # a triangle from 0 to 3 and back has RMS 3 / sqrt(3)
    assert model.pwl_rms([(0, 0), (1, 3), (2, 0)], 0, 2) == pytest.approx(math.sqrt(3))


def test_pwl_rms_outside_the_waveform_fails():
    with pytest.raises(model.ModelError):
        model.pwl_rms([(0, 0), (1, 1)], 0, 2)


def test_error_figure_sign_and_size():
    assert model.error_pct(1.02e-9, 1e-9) == pytest.approx(2.0)
    assert model.error_pct(0.5e-9, 1e-9) == pytest.approx(-50.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1e-9, 0.0)


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
def test_average_is_read_once():
    assert model.read_average("x\naverage_output = 1.25e-09\n", "case") == pytest.approx(1.25e-9)


@pytest.mark.parametrize("log", ["", "average_output = nan\n", "average_output = 1e-9x\n",
                                 "average_output = 1e-9\naverage_output = 2e-9\n"])
def test_missing_or_garbled_average_fails(log):
    with pytest.raises(SimulationError):
        model.read_average(log, "case")


def test_numbers_are_read_once():
    assert model.read_numbers("filter response = 1.01 0.79\n", "filter response", 2) == (1.01, 0.79)


@pytest.mark.parametrize("log", ["filter response = \n", "filter response = 1.01\n",
                                 "filter response = 1.01 x\n", "",
                                 "filter response = 1 1\nfilter response = 1 1\n"])
def test_missing_or_garbled_numbers_fail(log):
    with pytest.raises(model.ModelError):
        model.read_numbers(log, "filter response", 2)


def point_log(points):
    return "\n".join(f"point {name} {value} = {number}" for name, values in points.items()
                     for value, number in values.items())


COMPLETE = {"isq": 1e-9, "iout": 1.01e-9, "vin": 2e-4, "vref": 0.38}


def test_points_are_read_by_name():
    log = "noise\n" + point_log({"unit": COMPLETE, "zero": dict(COMPLETE, isq=2e-11)})
    points = model.read_points(log, ["unit", "zero"])
    assert points["zero"]["isq"] == pytest.approx(2e-11)
    assert points["unit"]["iout"] == pytest.approx(1.01e-9)


def test_incomplete_point_fails():
    partial = {k: v for k, v in COMPLETE.items() if k != "isq"}
    with pytest.raises(SimulationError, match="zero"):
        model.read_points(point_log({"unit": COMPLETE, "zero": partial}), ["unit", "zero"])


@pytest.mark.parametrize("number", ["1e-9x", "nan", ""])
def test_garbled_point_fails(number):
    log = point_log({"unit": COMPLETE}) + f"\npoint unit isq = {number}"
    with pytest.raises(SimulationError):
        model.read_points(log, ["unit"])


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
KNOWN = {"i_floor": 60e-12, "gain_neg": 0.97, "gain_fb": 1.04, "fb_decade": 0.01,
         "err_r0p5": 0.05, "err_r2": -0.01, "err_r4": -0.02, "err_r10": -0.06}


def test_squarer_fit_recovers_known_parameters():
    points = {}
    for name in model.SQUARER_POINTS:
        input_current, filter_current, _ = model.SETTINGS[name]
        points[name] = {"isq": model.static_squarer(input_current, filter_current, {**KNOWN, "r_conv": 5e6}),
                        "input": input_current, "filter": filter_current}
    fitted = model.fit_squarer(points, 5e6)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


def test_squarer_fit_rejects_a_reversed_output():
    points = {name: {"isq": 1e-9, "input": model.SETTINGS[name][0], "filter": model.SETTINGS[name][1]}
              for name in model.SQUARER_POINTS}
    points["zero"]["isq"] = -1e-12
    with pytest.raises(model.ModelError):
        model.fit_squarer(points, 5e6)


def test_tau_of_a_first_order_response():
    tau = 11e-3
    frequency = model.AC_START * 10 ** model.TAU_INDEX
    at_frequency = 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    assert model.fit_tau((1.0, at_frequency)) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_tau((1.0, 1.2))


def test_output_fit_recovers_law_and_leak():
    leak, gain_out = 20e-12, 1.02

    def pin(code, level):
        return gain_out * (0.70 + code * 0.6 / 63) * level + leak

    # the code point nudged by 3%, as a retried point would be
    points = {"unit": {"iout": pin(32, model.LEVEL), "filter": model.LEVEL},
              "high": {"iout": pin(32, model.HIGH_LEVEL), "filter": model.HIGH_LEVEL},
              "code_low": {"iout": pin(0, 1.03 * model.LEVEL), "filter": 1.03 * model.LEVEL}}
    fitted = model.fit_output(points)
    assert fitted["i_leak"] == pytest.approx(leak, rel=1e-6)
    assert fitted["gain_out"] == pytest.approx(gain_out, rel=1e-9)
    assert fitted["gain_fixed"] == pytest.approx(0.70, rel=1e-9)
    assert fitted["gain_step"] == pytest.approx(0.6 / 63, rel=1e-9)


def impedance_of(c_in, r_conv):
    omega = 2 * math.pi * model.INPUT_FREQUENCY
    admittance = (complex(1 / r_conv, omega * c_in)
                  + complex(1 / model.SOURCE_RESISTANCE, omega * model.SOURCE_CAPACITANCE))
    return 1 / admittance


def copy_of(t_copy, gain=2.0):
    return gain / (1 + 2j * math.pi * model.INPUT_FREQUENCY * t_copy)


def test_input_fit_recovers_a_known_conveyor():
    fitted = model.fit_input((model.LEVEL, impedance_of(0.8e-12, 4.8e6)), copy_of(35e-6), -copy_of(20e-6))
    assert fitted["c_in"] == pytest.approx(0.8e-12, rel=1e-6)
    assert fitted["r_conv"] == pytest.approx(4.8e6, rel=1e-6)
    assert fitted["t_copy_pos"] == pytest.approx(35e-6, rel=1e-6)
    assert fitted["t_copy_neg"] == pytest.approx(20e-6, rel=1e-6)


def test_input_fit_keeps_resistance_and_capacitance_apart():
    fitted = model.fit_input((model.LEVEL, impedance_of(2e-12, 1e6)), copy_of(10e-6), -copy_of(10e-6))
    assert (fitted["c_in"], fitted["r_conv"]) == (pytest.approx(2e-12, rel=1e-6), pytest.approx(1e6, rel=1e-6))


def test_input_fit_keeps_the_polarities_apart():
    fitted = model.fit_input((model.LEVEL, impedance_of(1e-12, 5e6)), copy_of(20e-6), -copy_of(40e-6))
    assert (fitted["t_copy_pos"], fitted["t_copy_neg"]) == (pytest.approx(20e-6), pytest.approx(40e-6))


@pytest.mark.parametrize("unit, copy, negative", [
    (impedance_of(0.8e-12, 4.8e6), copy_of(-35e-6), -copy_of(20e-6)),   # squarer leads the input
    (impedance_of(0.8e-12, 4.8e6), -copy_of(35e-6), -copy_of(20e-6)),   # squarer output reversed
    (impedance_of(0.8e-12, 4.8e6), copy_of(35e-6), copy_of(20e-6)),     # negative half not reversed
    (impedance_of(-0.8e-12, 4.8e6), copy_of(35e-6), -copy_of(20e-6)),   # inductive input
    (impedance_of(0.8e-12, -4.8e6), copy_of(35e-6), -copy_of(20e-6)),   # negative conductance
    (0, copy_of(35e-6), -copy_of(20e-6)),
])
def test_input_fit_rejects_a_wrong_response(unit, copy, negative):
    with pytest.raises(model.ModelError):
        model.fit_input((model.LEVEL, unit), copy, negative)


def test_rectified_takes_the_source_share_and_the_floor():
    params = {"r_conv": 5e6, "i_floor": 40e-12, "gain_neg": 0.9}
    share = model.SOURCE_RESISTANCE / (model.SOURCE_RESISTANCE + 5e6)
    assert model.rectified(1e-9, params) == pytest.approx(1e-9 * share, rel=1e-3)
    assert model.rectified(-1e-9, params) == pytest.approx(0.9e-9 * share, rel=1e-3)
    assert model.rectified(0.0, params) == pytest.approx(0.5 * 40e-12 * 1.9, rel=1e-9)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def sample_parameters():
    return {name: 1.0 + k / 10 for k, name in enumerate(model.PARAMETERS)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, sample_parameters())
    assert model.read_parameters(path) == pytest.approx(sample_parameters())


def test_parameter_file_without_a_parameter_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, sample_parameters())
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("tau ")))
    with pytest.raises(model.ModelError, match="tau"):
        model.read_parameters(path)


@pytest.mark.parametrize("line", ["tau = fast", "tau = inf", "unknown = 1", "tau 1e-3"])
def test_garbled_parameter_file_fails(tmp_path, line):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, sample_parameters())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_model_card_carries_every_parameter():
    card = model.model_card(sample_parameters(), 33)
    assert card.startswith(".model oloid oloid_rms code=33 ")
    for name in model.PARAMETERS:
        assert f" {name}=" in card


# ---------------------------------------------------------------------------
# Retried points
# ---------------------------------------------------------------------------
def test_failed_point_is_repeated_nudged(monkeypatch, tmp_path):
    scales = []

    def fake_run(points, header, netlist, folder, vdd, response=False, scale=1.0, start="", sign=1):
        scales.append(scale)
        if scale == 1.0:
            raise SimulationError("no operating point")
        return {name: {"input": scale * setting[0]} for name, setting in points.items()}

    monkeypatch.setattr(model, "run_points", fake_run)
    found = model.run_nudged({"unit": model.SETTINGS["unit"]}, "", "", tmp_path, 1.8)
    assert found["unit"]["input"] == pytest.approx(1.03 * model.LEVEL)
    assert scales == [1.0, 1.03]


def test_point_that_never_converges_fails(monkeypatch, tmp_path):
    def fake_run(*args, **kwargs):
        raise SimulationError("no operating point")

    monkeypatch.setattr(model, "run_points", fake_run)
    with pytest.raises(model.ModelError, match="scale 0.97"):
        model.run_nudged({"unit": model.SETTINGS["unit"]}, "", "", tmp_path, 1.8)


# ---------------------------------------------------------------------------
# Long records
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("label, output, error", [("1n", 1.05e-9, 5.0), ("100p", 0.95e-10, -5.0),
                                                  ("30n", 15e-9, -50.0)])
def test_level_record_against_its_own_rms(monkeypatch, tmp_path, label, output, error):
    monkeypatch.setattr(model, "run_deck", lambda text, folder, name: f"average_output = {output:g}\n")
    figure = model.model_level_error("sine", label, "m.osdi", sample_parameters(), 32, 1.8, 27, tmp_path)
    assert figure == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("log", ["", "average_output = nan\n", "average_output = 1n 2n\n"])
def test_level_record_without_an_output_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(model, "run_deck", lambda text, folder, name: log)
    with pytest.raises(SimulationError):
        model.model_level_error("square", "3n", "m.osdi", sample_parameters(), 32, 1.8, 27, tmp_path)


class InlinePool:
    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, function, *args):
        return self.Done(function(*args))


def test_records_keep_each_figure_under_its_own_name(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "model_level_error",
                        lambda waveform, label, *rest: model.RECORD_LEVELS[label] * (1e9 if waveform == "sine" else -1e9))
    monkeypatch.setattr(model, "model_pulse_error", lambda cf, *rest: 0.5 * cf)
    figures = model.records(InlinePool(), "m.osdi", sample_parameters(), 32, 1.8, 27, tmp_path)
    assert figures["record_sine_10n_err_pct"] == pytest.approx(10.0)
    assert figures["record_square_300p_err_pct"] == pytest.approx(-0.3)
    assert figures["record_cf7_err_pct"] == pytest.approx(3.5)
    assert len(figures) == 2 * len(model.RECORD_LEVELS) + len(model.RECORD_CREST_FACTORS)
