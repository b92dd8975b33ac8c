# ----------------------------------------------------------------------------
# test_long_run.py    pulse measurement of the long run
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.long_run import (AMPLITUDE_HIGH, AMPLITUDE_LOW, PERIOD, WIDTH, Train, amplitude_errors,
                              cut_points, error_figures, make_train, pwl_points, window_means, write_source)
from measure.waveform import EDGE, window_mean

ZT    = 4100.0    # ohm
TAU   = 1e-9      # s, ringing after each edge
COUNT = 5


def short_train(gains=None):
    amplitude = np.array([2e-6, 45e-6, 1e-6, 17e-6, 30e-6])
    rise = PERIOD * (1 + np.arange(COUNT))
    return Train(rise, amplitude, np.linspace(0, 40e-6, COUNT))


def sample_times(stop, edges, seed=7):
    """Uneven steps with a point on every corner of the photocurrent."""
    steps = np.random.default_rng(seed).uniform(20e-12, 400e-12, int(stop / 150e-12))
    time = np.concatenate(([0.0], np.cumsum(steps), edges))
    return np.unique(time[time < stop])


def response(time, train, gains):
    """Ideal pulses with ringing that spoils the first half of each top and
    the 10 ns after each falling edge, on a slow drift."""
    vdiff = 2e-3 + 0.5 * time
    for rise, amplitude, gain in zip(train.rise, train.amplitude, gains):
        t = time - rise
        fall = EDGE + WIDTH
        shape = np.where((t > 0) & (t <= EDGE), t / EDGE, 0.0)
        shape = np.where((t > EDGE) & (t <= fall), 1 - 0.3 * np.exp(-(t - EDGE) / TAU), shape)
        shape = np.where((t > fall) & (t <= fall + EDGE), 1 - (t - fall) / EDGE, shape)
        shape = np.where(t > fall + EDGE, -0.3 * np.exp(-(t - fall - EDGE) / TAU), shape)
        vdiff = vdiff + gain * ZT * amplitude * shape
    return vdiff


def write_run(wrdata, tmp_path, gains, stop=None):
    train = short_train()
    corners, _ = pwl_points(train)
    time = sample_times(stop or (COUNT + 1) * PERIOD, corners)
    wrdata("tran.dat", "time", time, vdiff=response(time, train, gains))
    return tmp_path / "tran.dat", train


# ----------------------------------------------------------------------------
# Pulse amplitudes
# ----------------------------------------------------------------------------

def test_known_amplitudes_read_back(wrdata, tmp_path):
    gains = [1.0, 0.98, 1.03, 1.0, 0.995]
    path, train = write_run(wrdata, tmp_path, gains)
    errors, amplitudes = amplitude_errors(path, ZT, train)

    assert errors == pytest.approx(100 * (np.array(gains) - 1), abs=0.01)
    assert amplitudes == pytest.approx(ZT * train.amplitude * gains, rel=1e-4)


def test_wrong_sign_reads_near_200(wrdata, tmp_path):
    path, train = write_run(wrdata, tmp_path, [-1.0] * COUNT)
    errors, amplitudes = amplitude_errors(path, ZT, train)

    assert errors == pytest.approx(np.full(COUNT, -200.0), abs=0.01)
    assert error_figures(amplitudes, ZT, train)["error_max_pct"] == pytest.approx(200, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        amplitude_errors(tmp_path / "tran.dat", ZT, short_train())


def test_run_ending_before_last_pulse_fails(wrdata, tmp_path):
    path, train = write_run(wrdata, tmp_path, [1.0] * COUNT, stop=COUNT * PERIOD + 10e-9)
    with pytest.raises(MeasureError, match="not covered"):
        amplitude_errors(path, ZT, train)


def test_cut_last_line_fails(wrdata, tmp_path):
    path, train = write_run(wrdata, tmp_path, [1.0] * COUNT)
    path.write_text(path.read_text().rstrip().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasureError, match="columns"):
        amplitude_errors(path, ZT, train)


def test_window_means_match_single_windows():
    rng = np.random.default_rng(11)
    time = np.unique(np.concatenate((np.cumsum(rng.uniform(1e-12, 50e-12, 4000)), [0.0])))
    values = np.sin(time / 7e-9) + rng.normal(0, 0.1, time.size)
    starts = rng.uniform(0, time[-1] / 2, 20)
    stops = starts + rng.uniform(1e-12, time[-1] / 2, 20)

    single = [window_mean(time, values, start, stop) for start, stop in zip(starts, stops)]
    assert window_means(time, values, starts, stops) == pytest.approx(single, rel=1e-9, abs=1e-12)


# ----------------------------------------------------------------------------
# Train and figures
# ----------------------------------------------------------------------------

def test_train_follows_its_seed(tmp_path):
    train = make_train(200)
    again = make_train(200)
    other = make_train(200, seed_name="another-train")

    assert np.array_equal(train.amplitude, again.amplitude)
    assert not np.array_equal(train.amplitude, other.amplitude)
    assert np.all((train.amplitude >= AMPLITUDE_LOW) & (train.amplitude <= AMPLITUDE_HIGH))
    assert np.all(np.diff(train.photocurrent) > 0)

    points = write_source(tmp_path / "train.spice", *pwl_points(train), "long-train-a", 200)
    assert points == 4 * 200 + 2
    assert "generated by measure.long_run" in (tmp_path / "train.spice").read_text()


def test_cut_train_keeps_its_start():
    times, currents = pwl_points(make_train(200))
    cut_times, cut_currents = cut_points(times, currents, 5e-6)

    assert cut_times[-1] == 5e-6
    assert np.array_equal(cut_times[:-1], times[:cut_times.size - 1])
    assert np.array_equal(cut_currents[:-1], currents[:cut_times.size - 1])
    assert cut_currents[-1] == pytest.approx(np.interp(5e-6, times, currents))


def test_gain_and_offset_recovered():
    train = make_train(300)
    expected = ZT * train.amplitude
    amplitudes = expected * (1 - 0.01 + 0.002 * train.photocurrent / 10e-6) + 30e-6
    figures = error_figures(amplitudes, ZT, train)

    assert figures["gain_error_pct"] == pytest.approx(-1.0)
    assert figures["gain_error_per_10ua_pct"] == pytest.approx(0.2)
    assert figures["offset_uv"] == pytest.approx(30.0)
    assert figures["scatter_uv"] == pytest.approx(0, abs=1e-6)
