# ----------------------------------------------------------------------------
# test_fit.py    model fits on synthetic block responses
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.fit import (amplifier_noise, at_frequency, fit_follower, fit_input_noise, fit_integrator, fit_limit,
                         fit_sink, fit_stage, fit_tia, sink_law, sink_noise, stage_response, tia_response,
                         worst, zt_error_db)
from measure.frequency import lower_corner
from measure.model_bench import main as model_bench_main
from measure.model_bench import read_op

FREQ = np.logspace(5, 10, 101)
CPD  = 0.5e-12


def close(value, expected, tolerance=0.01):
    return abs(value / expected - 1) < tolerance


# ----------------------------------------------------------------------------
# Inverter and stages
# ----------------------------------------------------------------------------

def test_tia_parameters_read_back():
    truth = {"rf": 1600.0, "a0": 6.5, "fa": 1.3e9, "cin": 115e-15, "cf": 24e-15}
    vin, tia = tia_response(FREQ, CPD, **truth)
    fitted, rms = fit_tia(FREQ, vin, tia, CPD, 1e6, 3e9)

    assert rms < 1e-6
    for name, value in truth.items():
        assert close(fitted[name], value), name


def test_tia_midband_is_exact():
    vin, tia = tia_response(FREQ, CPD, 1600.0, 6.5, 1.3e9, 115e-15, 24e-15)
    fitted, _ = fit_tia(FREQ, vin, tia, CPD, 1e6, 3e9)
    assert close(-fitted["rf"] * fitted["a0"] / (1 + fitted["a0"]), tia[10].real, 1e-4)


def test_tia_that_does_not_invert_fails():
    vin, tia = tia_response(FREQ, CPD, 1600.0, 6.5, 1.3e9, 115e-15, 24e-15)
    with pytest.raises(MeasureError, match="invert"):
        fit_tia(FREQ, vin, -tia, CPD, 1e6, 3e9)


def test_stage_reads_back_gain_and_pole_pair():
    ratio = stage_response(FREQ, -3.4, 3.4e9, 0.55)
    fitted, rms = fit_stage(FREQ, ratio, 1e6, 3e9)

    assert rms < 1e-6
    assert close(fitted["gpa"], -3.4)
    assert close(fitted["fpa"], 3.4e9)
    assert close(fitted["qpa"], 0.55)


def test_stage_keeps_its_sign():
    fitted, _ = fit_stage(FREQ, stage_response(FREQ, 3.4, 3.4e9, 0.55), 1e6, 3e9)
    assert fitted["gpa"] > 0


def test_stage_limit_reads_back():
    drive = np.linspace(0.01, 0.4, 40)
    limit, rms = fit_limit(drive, 0.44 * np.tanh(drive / 0.44))
    assert rms < 1e-6
    assert close(limit, 0.44)


def test_stage_limit_of_the_other_sign():
    drive = -np.linspace(0.01, 0.4, 40)
    limit, _ = fit_limit(drive, 0.44 * np.tanh(drive / 0.44))
    assert close(limit, 0.44)


def test_stage_limit_with_output_of_the_wrong_sign_fails():
    drive = np.linspace(0.01, 0.4, 40)
    with pytest.raises(MeasureError, match="sign"):
        fit_limit(drive, -0.44 * np.tanh(drive / 0.44))


def test_follower_reads_back():
    gain = 0.88 / (1 + 2j * np.pi * FREQ * 51.0 * (1e-12 + 300e-15))
    zout = np.full(FREQ.shape, 51.0 + 0j)
    fitted, _ = fit_follower(FREQ, gain, zout, 1e-12, 1e6, 3e9)

    assert close(fitted["gf"], 0.88)
    assert close(fitted["rout"], 51.0)
    assert close(fitted["cout"], 300e-15)


# ----------------------------------------------------------------------------
# Restoration loop
# ----------------------------------------------------------------------------

INTEGRATOR_FREQ = np.logspace(-3, 6, 181)


def integrator(gain, first, second):
    return gain / ((1 + 1j * INTEGRATOR_FREQ / first) * (1 + 1j * INTEGRATOR_FREQ / second))


def test_integrator_reads_back():
    fitted, rms = fit_integrator(INTEGRATOR_FREQ, integrator(2.2e4, 2.4, 0.9e6), 1e6)

    assert rms < 1e-6
    assert close(fitted["a_ota"], 2.2e4)
    assert close(fitted["f_ota1"], 2.4)
    assert close(fitted["f_ota2"], 0.9e6)


def test_integrator_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="positive"):
        fit_integrator(INTEGRATOR_FREQ, -integrator(2.2e4, 2.4, 0.9e6), 1e6)


def test_sink_law_reads_back():
    gate = np.linspace(0.5, 1.1, 60)
    current = sink_law(gate, 3.5e-6, 0.59, 0.053, 1.26)
    fitted, rms = fit_sink(current, gate)

    assert rms < 1e-6
    assert close(fitted["sink_is"], 3.5e-6)
    assert close(fitted["sink_vt"], 0.59)
    assert close(fitted["sink_vs"], 0.053)
    assert close(fitted["sink_p"], 1.26)


def test_sink_law_that_falls_fails():
    gate = np.linspace(0.5, 1.1, 60)
    with pytest.raises(MeasureError, match="rising"):
        fit_sink(sink_law(gate, 3.5e-6, 0.59, 0.053, 1.26), gate[::-1])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE_FREQ = np.logspace(3, 9, 121)


def test_noise_parts_read_back():
    power = 3e-17 / NOISE_FREQ + 3.6e-23 + 1e-41 * NOISE_FREQ ** 2
    parts, rms = fit_input_noise(NOISE_FREQ, np.sqrt(power), 1e3, 1e9)

    assert rms < 1e-6
    assert close(parts["flicker"], 3e-17)
    assert close(parts["white"], 3.6e-23)
    assert close(parts["rising"], 1e-41)


def test_noise_without_rising_part():
    power = 3e-17 / NOISE_FREQ + 3.6e-23
    parts, _ = fit_input_noise(NOISE_FREQ, np.sqrt(power), 1e3, 1e9, rising=False)
    assert parts["rising"] == 0
    assert close(parts["white"], 3.6e-23)


def test_noise_split_between_current_and_voltage():
    rf, ctotal, noise_amp = 1600.0, 640e-15, 4e-18
    parts = {"flicker": 0.0, "white": 5e-24 + noise_amp / rf ** 2, "rising": noise_amp * (2 * np.pi * ctotal) ** 2}
    split = amplifier_noise(parts, rf, ctotal)

    assert close(split["noise_amp"], noise_amp)
    assert close(split["noise_in"], 5e-24)


def test_sink_noise_line():
    low, high = 10e-6, 60e-6
    line = sink_noise(low, np.sqrt(2e-24 + 1e-19 * low), high, np.sqrt(2e-24 + 1e-19 * high))
    assert close(line["noise_sink0"], 2e-24)
    assert close(line["noise_sink1"], 1e-19)


def test_sink_noise_needs_rising_currents():
    with pytest.raises(MeasureError):
        sink_noise(60e-6, 4e-12, 10e-6, 3e-12)


def test_noise_density_that_is_zero_fails():
    density = np.full(NOISE_FREQ.shape, 6e-12)
    density[5] = 0
    with pytest.raises(MeasureError, match="positive"):
        fit_input_noise(NOISE_FREQ, density, 1e3, 1e9)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_error_is_the_db_difference_in_both_orders():
    ratio = 10 ** (0.3 / 20)
    assert zt_error_db(-4000 * ratio, -4000) == pytest.approx(0.3)
    assert zt_error_db(-4000, -4000 * ratio) == pytest.approx(0.3)


def test_wrong_polarity_reads_large():
    assert zt_error_db(4000, -4000) > 9.5
    assert zt_error_db(-4000, 4000) > 9.5


def test_zero_transimpedance_fails():
    with pytest.raises(MeasureError):
        zt_error_db(0.0, -4000)


def test_worst_in_both_orders():
    assert worst([0.01, 0.4]) == 0.4
    assert worst([0.4, 0.01]) == 0.4


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


def test_lower_corner_of_a_high_pass():
    freq = np.logspace(1, 9, 321)
    response = 1j * freq / (20e3 + 1j * freq)
    assert close(lower_corner(freq, response, 1e6), 20e3)


def test_lower_corner_missing_fails():
    freq = np.logspace(1, 9, 321)
    with pytest.raises(MeasureError, match="above -3 dB"):
        lower_corner(freq, np.ones(freq.shape), 1e6)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_sweep_that_goes_backwards_fails():
    with pytest.raises(MeasureError, match="rising"):
        at_frequency(FREQ[::-1], np.ones(FREQ.shape), 1e6)


def test_point_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        at_frequency(FREQ, np.ones(FREQ.shape), 10.0)


def test_non_finite_response_fails():
    response = np.ones(FREQ.shape, dtype=complex)
    response[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        fit_stage(FREQ, response, 1e6, 3e9)


def test_operating_point_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_op(tmp_path, "core_op.dat", ["vin0"])
    (tmp_path / "core_op.dat").write_text("vin0\n0.93 1.2\n")
    with pytest.raises(MeasureError, match="columns"):
        read_op(tmp_path, "core_op.dat", ["vin0"])


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench_main(["--decks", "benches/model", "--model", "model/temvor.va"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
