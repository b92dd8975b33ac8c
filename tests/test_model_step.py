# ----------------------------------------------------------------------------
# test_model_step.py    slew fit, second-range card and step comparison
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.fit import ramp_rate, second_range_card, settle_after, slew_limit, value_at, worst_ratio
from measure.model_bench import (SLEW_DOWN_AT, SLEW_DRIVE, SLEW_UP_AT, fit_slew, read_step, selected_range,
                                 step_figures, step_timing)

BAND = 15e-3


def close(value, expected, tolerance=0.01):
    return abs(value / expected - 1) < tolerance


# ----------------------------------------------------------------------------
# Slew
# ----------------------------------------------------------------------------

def test_ramp_rate_reads_back_both_signs():
    time = np.linspace(0, 10e-6, 201)
    assert close(ramp_rate(time, 0.7 + 35e3 * time, 2e-6, 8e-6), 35e3, 1e-9)
    assert close(ramp_rate(time, 0.7 - 17e3 * time, 2e-6, 8e-6), -17e3, 1e-9)


def test_bent_ramp_fails():
    time = np.linspace(0, 10e-6, 201)
    with pytest.raises(MeasureError, match="straight"):
        ramp_rate(time, 0.7 + 0.3 * (1 - np.exp(-time / 2e-6)), 1e-6, 9e-6)


def test_ramp_without_samples_or_with_nan_fails():
    time = np.linspace(0, 10e-6, 201)
    with pytest.raises(MeasureError, match="samples"):
        ramp_rate(time, 35e3 * time, 11e-6, 12e-6)
    values = 35e3 * time
    values[50] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ramp_rate(time, values, 1e-6, 9e-6)


def test_slew_limit_reads_back():
    slew, linear = 37e3, 65e3
    assert close(slew_limit(slew * np.tanh(linear / slew), linear), slew, 1e-6)
    assert close(slew_limit(-slew * np.tanh(linear / slew), -linear), slew, 1e-6)


def test_slew_limit_lies_above_the_rate():
    rate = 35e3
    slew = slew_limit(rate, 70e3)
    assert rate < slew < 1.1 * rate


def test_ramp_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="sign"):
        slew_limit(-35e3, 65e3)


def test_ramp_as_fast_as_the_linear_integrator_fails():
    with pytest.raises(MeasureError, match="no slew"):
        slew_limit(65e3, 65e3)


def integrator_steps(up, down, gain_bandwidth, a_ota, vg_ref):
    """Gate of the model's integrator through the restore block's two steps."""
    time = np.arange(0, 17e-6, 5e-9)
    drive = np.zeros_like(time)
    drive[(time >= SLEW_UP_AT) & (time < SLEW_UP_AT + 6e-6)] = SLEW_DRIVE
    drive[(time >= SLEW_DOWN_AT) & (time < SLEW_DOWN_AT + 6e-6)] = -SLEW_DRIVE
    gate = np.empty_like(time)
    gate[0] = vg_ref
    for k in range(1, time.size):
        linear = gain_bandwidth * (a_ota * drive[k - 1] - (gate[k - 1] - vg_ref))
        limit = up if linear > 0 else down
        gate[k] = gate[k - 1] + 5e-9 * limit * np.tanh(linear / limit)
    return time, gate


def test_slew_fit_reads_up_and_down_apart(tmp_path, wrdata):
    integrator = {"a_ota": 2e4, "f_ota1": 2.5}
    gain_bandwidth = 2 * np.pi * integrator["f_ota1"]
    time, gate = integrator_steps(38e3, 30e3, gain_bandwidth, integrator["a_ota"], 0.71)
    wrdata("restore_slew.dat", "time", time, gate=gate)
    limits = fit_slew(tmp_path, integrator, 0.71)

    assert close(limits["slew_up"], 38e3)
    assert close(limits["slew_down"], 30e3)
    assert limits["slew_up_rate"] > 0 > limits["slew_down_rate"]


def test_slew_fit_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        fit_slew(tmp_path, {"a_ota": 2e4, "f_ota1": 2.5}, 0.71)


# ----------------------------------------------------------------------------
# Second-range card
# ----------------------------------------------------------------------------

FIRST  = {"rf": 1600.0, "i_balance": 10.7e-6, "gpa": -3.091, "vcm": 0.885}
SECOND = {"rf": 441.0,  "i_balance": 42.9e-6, "gpa": -3.090, "vcm": 0.885}


def test_card_holds_both_ranges():
    card = second_range_card(FIRST, SECOND, ["rf", "i_balance"], ["gpa"], 0.01)
    assert card["rf"] == 1600.0 and card["rf_lo"] == 441.0
    assert card["i_balance"] == 10.7e-6 and card["i_balance_lo"] == 42.9e-6
    assert card["gpa"] == -3.091 and "gpa_lo" not in card
    assert card["vcm"] == 0.885 and "vcm_lo" not in card


def test_shared_parameter_that_differs_fails():
    second = dict(SECOND, gpa=-3.2)
    with pytest.raises(MeasureError, match="gpa differs"):
        second_range_card(FIRST, second, ["rf"], ["gpa"], 0.01)


def test_missing_twin_fails():
    second = {name: value for name, value in SECOND.items() if name != "rf"}
    with pytest.raises(MeasureError, match="rf is missing"):
        second_range_card(FIRST, second, ["rf"], ["gpa"], 0.01)


def test_range_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    assert selected_range() == "1"
    monkeypatch.setenv("SIGNOFF_RANGE", "nokit")
    with pytest.raises(MeasureError, match="SIGNOFF_RANGE"):
        selected_range()


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

EDGE = 200e-9


def decay(time, edge, level, tau):
    """A ramp to level over EDGE from edge, then a decay with tau."""
    trace = level * np.clip((time - edge) / EDGE, 0, 1)
    after = time > edge + EDGE
    trace[after] = level * np.exp(-(time[after] - edge - EDGE) / tau)
    return trace


def test_settle_of_an_exponential():
    time = np.linspace(0, 100e-6, 20001)
    trace = decay(time, 10e-6, 0.15, 8e-6)
    assert close(settle_after(time, trace, 10e-6, 90e-6, BAND), EDGE + 8e-6 * np.log(10), 1e-3)
    assert close(settle_after(time, -trace, 10e-6, 90e-6, BAND), EDGE + 8e-6 * np.log(10), 1e-3)


def test_settle_is_the_last_exit():
    time = np.linspace(0, 100e-6, 20001)
    trace = decay(time, 10e-6, 0.15, 3e-6) - decay(time, 40e-6, 0.05, 4e-6)
    expected = 30e-6 + EDGE + 4e-6 * np.log(0.05 / BAND)
    assert close(settle_after(time, trace, 10e-6, 90e-6, BAND), expected, 1e-3)


def test_trace_that_never_leaves_the_band_fails():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(MeasureError, match="never leaves"):
        settle_after(time, decay(time, 10e-6, 0.01, 8e-6), 10e-6, 90e-6, BAND)


def test_trace_still_outside_at_the_end_fails():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(MeasureError, match="still"):
        settle_after(time, decay(time, 10e-6, 0.15, 80e-6), 10e-6, 90e-6, BAND)


def test_window_beyond_the_run_fails():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(MeasureError, match="not covered"):
        settle_after(time, decay(time, 10e-6, 0.15, 8e-6), 10e-6, 120e-6, BAND)
    with pytest.raises(MeasureError, match="not covered"):
        value_at(time, time, 120e-6)


def test_worst_ratio_in_both_orders():
    assert worst_ratio([0.8, 1.2]) == 0.8
    assert worst_ratio([1.2, 0.8]) == 0.8
    assert worst_ratio([0.95, 1.1]) == 1.1
    assert worst_ratio([1.1, 0.95]) == 1.1


def test_worst_ratio_of_nothing_or_zero_fails():
    with pytest.raises(MeasureError):
        worst_ratio([])
    with pytest.raises(MeasureError):
        worst_ratio([1.0, 0.0])
    with pytest.raises(MeasureError):
        worst_ratio([1.0, np.nan])


# ----------------------------------------------------------------------------
# Step comparison
# ----------------------------------------------------------------------------

TIMING = step_timing()


def step_traces(chain_taus, model_taus):
    time = np.linspace(0, TIMING["step_down_at"] + TIMING["step_window"] + 1e-6, 24001)
    up, down = TIMING["step_up_at"], TIMING["step_down_at"]
    chain = decay(time, up, 0.17, chain_taus[0]) - decay(time, down, 0.17, chain_taus[1])
    model = decay(time, up, 0.17, model_taus[0]) - decay(time, down, 0.17, model_taus[1])
    return time, {"chain": chain, "model": model}


def test_step_figures_known_answer():
    time, traces = step_traces((8e-6, 8e-6), (6e-6, 9e-6))
    figures = step_figures(time, traces, TIMING)
    settle = np.log(0.17 / BAND)

    assert close(figures["settle_up_us_chain"], 0.2 + 8 * settle, 1e-3)
    assert close(figures["settle_up_us_model"], 0.2 + 6 * settle, 1e-3)
    assert close(figures["settle_down_us_model"], 0.2 + 9 * settle, 1e-3)
    assert close(figures["settle_ratio"], (0.2 + 6 * settle) / (0.2 + 8 * settle), 1e-3)
    assert close(figures["error_up_mv_chain"], 170 * np.exp(-4.8 / 8), 1e-3)
    assert close(figures["error_down_mv_model"], -170 * np.exp(-4.8 / 9), 1e-3)


def test_step_figures_worst_edge_in_both_orders():
    settle = np.log(0.17 / BAND)
    faster = (0.2 + 6 * settle) / (0.2 + 8 * settle)
    slower = (0.2 + 9 * settle) / (0.2 + 8 * settle)
    for model_taus in ((9e-6, 6e-6), (6e-6, 9e-6)):
        time, traces = step_traces((8e-6, 8e-6), model_taus)
        figures = step_figures(time, traces, TIMING)
        ratios = sorted([figures["settle_ratio_up"], figures["settle_ratio_down"]])
        assert ratios == pytest.approx([faster, slower], rel=2e-3)
        assert close(figures["settle_ratio"], faster, 1e-3)

    time, traces = step_traces((8e-6, 8e-6), (7.5e-6, 11e-6))
    assert figures_ratio(time, traces) > 1.3


def figures_ratio(time, traces):
    return step_figures(time, traces, TIMING)["settle_ratio"]


def test_model_that_never_moves_fails():
    time, traces = step_traces((8e-6, 8e-6), (8e-6, 8e-6))
    traces["model"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="model, step up: the trace never leaves"):
        step_figures(time, traces, TIMING)


def test_step_file_missing_or_garbled(tmp_path, wrdata):
    with pytest.raises(MeasureError, match="not found"):
        read_step(tmp_path, TIMING)
    time, traces = step_traces((8e-6, 8e-6), (8e-6, 8e-6))
    wrdata("step.dat", "time", time, **traces)
    assert close(read_step(tmp_path, TIMING)["settle_ratio"], 1.0, 1e-6)
    text = (tmp_path / "step.dat").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / "step.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_step(tmp_path, TIMING)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

@pytest.fixture
def stubbed_bench(tmp_path, monkeypatch):
    """The model bench with its simulations replaced by fixed results."""
    from measure import model_bench

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench, "write_netlist", lambda folder, design: None)
    monkeypatch.setattr(model_bench, "simulate_blocks", lambda folder, decks: {})
    monkeypatch.setattr(model_bench, "fit_model",
                        lambda folder, cores: ({"slew_up": 37e3, "slew_down": 36e3}, {}, {}))
    monkeypatch.setattr(model_bench, "write_card", lambda folder, card: None)
    monkeypatch.setattr(model_bench, "compile_model", lambda folder, source: None)
    monkeypatch.setattr(model_bench, "compare", lambda folder, decks: ({"zt_error_db": 1.5}, []))
    return model_bench


def bench_failure(message):
    def fail(*args):
        raise MeasureError(message)
    return fail


def test_unreadable_step_leaves_only_its_ratio_out(stubbed_bench, monkeypatch, capsys):
    monkeypatch.setattr(stubbed_bench, "compare_step", bench_failure("chain, step up: the trace is still 42.8 mV"))
    assert stubbed_bench.main(["--decks", "benches/model", "--model", "model/temvor.va"]) == 0
    captured = capsys.readouterr()
    assert "zt_error_db = 1.5" in captured.out
    assert "settle_ratio" not in captured.out
    assert "step comparison failed" in captured.err


def test_step_figures_are_printed(stubbed_bench, monkeypatch, capsys):
    monkeypatch.setattr(stubbed_bench, "compare_step", lambda folder, decks: {"settle_ratio": 1.02})
    assert stubbed_bench.main(["--decks", "benches/model", "--model", "model/temvor.va"]) == 0
    out = capsys.readouterr().out
    assert "settle_ratio = 1.02" in out
    assert "slew_up_mv_us = 37" in out


def test_unreadable_comparison_fails_the_bench(stubbed_bench, monkeypatch, capsys):
    monkeypatch.setattr(stubbed_bench, "compare", bench_failure("compare_ac_0.dat: file not found"))
    assert stubbed_bench.main(["--decks", "benches/model", "--model", "model/temvor.va"]) == 1
    assert capsys.readouterr().out == ""
