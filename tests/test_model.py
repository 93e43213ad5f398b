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


def test_missing_filter_response_fails():
    with pytest.raises(model.ModelError):
        model.read_response("filter response = \n")


def write_sweep(path, rows):
    lines = []
    for scale, *values in rows:
        lines.append(" ".join(f"{x:.6e}" for v in values for x in (scale, v)))
    path.write_text("\n".join(lines) + "\n")


def test_sweep_points_are_picked_by_value(tmp_path):
    table = tmp_path / "sweep.dat"
    write_sweep(table, [(k * 0.5e-9, 1e-9 * k, 2e-9, 1e-3, 0.4) for k in range(-2, 21)])
    points = model.read_sweep(table, {"unit": 1e-9, "ten": 10e-9}, 0.5e-9)
    assert points["unit"]["isq"] == pytest.approx(2e-9)
    assert points["ten"]["isq"] == pytest.approx(20e-9)


def test_sweep_without_the_wanted_point_fails(tmp_path):
    table = tmp_path / "sweep.dat"
    write_sweep(table, [(k * 1e-9, 1e-9, 2e-9, 1e-3, 0.4) for k in range(12)])
    with pytest.raises(SimulationError):
        model.read_sweep(table, {"half": 0.5e-9}, 1e-9)


def test_garbled_sweep_fails(tmp_path):
    table = tmp_path / "sweep.dat"
    table.write_text("1e-9 2e-9 1e-9 oops\n" * 12)
    with pytest.raises(SimulationError):
        model.read_sweep(table, {"unit": 1e-9}, 1e-9)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
KNOWN = {"iq": 50e-12, "gain_neg": 0.97, "gain_fb": 1.04, "fb_decade": 0.01,
         "err_r0p5": 0.05, "err_r2": -0.01, "err_r4": -0.02, "err_r10": -0.06}


def test_squarer_fit_recovers_known_parameters():
    points = {}
    for name, input_current, filter_current in model.squarer_points():
        points[name] = {"isq": model.static_squarer(input_current, filter_current, KNOWN)}
    points["high"] = {"isq": model.static_squarer(model.HIGH_LEVEL, model.HIGH_LEVEL, KNOWN)}
    fitted = model.fit_squarer(points)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


def test_squarer_fit_rejects_a_reversed_output():
    points = {name: {"isq": 1e-9} for name, _, _ in model.squarer_points()}
    points["high"] = {"isq": 10e-9}
    points["zero"] = {"isq": -1e-12}
    with pytest.raises(model.ModelError):
        model.fit_squarer(points)


def test_tau_of_a_first_order_response():
    tau = 11e-3
    at_frequency = 1 / math.sqrt(1 + (2 * math.pi * model.TAU_FREQUENCY * tau) ** 2)
    assert model.fit_tau((1.0, at_frequency)) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_tau((1.0, 1.2))


def test_output_fit_recovers_law_and_leak():
    leak, gain_out = 20e-12, 1.02

    def pin(code, level):
        return gain_out * (0.70 + code * 0.6 / 63) * level + leak

    points = {"high_input": {"iout": pin(32, model.LEVEL)},
              "high": {"iout": pin(32, model.HIGH_LEVEL)},
              "code_nominal": {"iout": pin(32, model.LEVEL)},
              "code_low": {"iout": pin(0, model.LEVEL)}}
    fitted = model.fit_output(points)
    assert fitted["i_leak"] == pytest.approx(leak, rel=1e-6)
    assert fitted["gain_out"] == pytest.approx(gain_out, rel=1e-9)
    assert fitted["gain_fixed"] == pytest.approx(0.70, rel=1e-9)
    assert fitted["gain_step"] == pytest.approx(0.6 / 63, rel=1e-9)


def test_crossing_fit_of_an_exponential_return():
    time = np.arange(0, 2e-3, 1e-6)
    t_peak, swing, tau_trip = 40e-6, 80e-3, 150e-6
    after = time - model.EDGE_START
    voltage = np.where(after < 0, 0.0,
                       np.where(after < t_peak, -swing * after / t_peak,
                                -swing * np.exp(-(after - t_peak) / tau_trip)))
    fitted, seen = model.fit_crossing(time, voltage, 50e-12)
    assert seen["swing"] == pytest.approx(swing)
    assert fitted["tau_trip"] == pytest.approx(tau_trip, rel=0.02)
    assert fitted["v_slope"] == pytest.approx(swing / (2 * math.asinh(1e-9 / 100e-12)))
    assert fitted["c_in"] == pytest.approx(1e-9 * t_peak / swing - 0.5e-12, rel=0.03)


def test_crossing_that_never_moves_fails():
    time = np.arange(0, 600e-6, 1e-6)
    with pytest.raises(model.ModelError):
        model.fit_crossing(time, np.zeros_like(time), 50e-12)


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
