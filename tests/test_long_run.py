# ----------------------------------------------------------------------------
# test_long_run.py    pulse and noise measurement of the long runs
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.long_run import (AMPLITUDE_HIGH, AMPLITUDE_LOW, MODEL_INSTANCE, NOISE_HIGH, NOISE_LOW, NOISE_STEP,
                              PERIOD, SETTLE, WIDTH, Train, amplitude_errors, band_noise, cut_points, error_figures,
                              main, make_train, model_lines, noise_samples, pulse_windows, pwl_points, quiet_noise,
                              quiet_windows, threshold_events, window_means, write_noise, write_source)
from measure.long_run import write_run as write_deck_run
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


# ----------------------------------------------------------------------------
# Noise sizing
# ----------------------------------------------------------------------------

DENSITY = 5e-12   # A/sqrt(Hz)
CORNER  = 50e6    # Hz, output pole of the sizing tests


def sweep(points=800, high=NOISE_HIGH):
    return np.geomspace(NOISE_LOW, high, points)


def test_white_input_sizes_to_its_density():
    freq = sweep()
    gain = 4000 / np.sqrt(1 + (freq / CORNER) ** 2)
    size = band_noise(freq, np.full(freq.size, DENSITY), DENSITY * gain)

    band = NOISE_HIGH - NOISE_LOW
    through = 4000 ** 2 * CORNER * (np.arctan(NOISE_HIGH / CORNER) - np.arctan(NOISE_LOW / CORNER))
    assert size.input_rms == pytest.approx(DENSITY * np.sqrt(band), rel=1e-3)
    assert size.density == pytest.approx(DENSITY ** 2, rel=2e-3)
    assert size.output_rms == pytest.approx(DENSITY * np.sqrt(through), rel=1e-3)
    assert size.white_rms == pytest.approx(size.output_rms, rel=1e-3)


def test_rising_input_sizes_to_its_rms():
    freq = sweep()
    inoise = DENSITY * freq / 20e6
    size = band_noise(freq, inoise, 4000 * inoise * np.where(freq < 10e6, 1, 1e-6))

    input_rms = DENSITY / 20e6 * np.sqrt((NOISE_HIGH ** 3 - NOISE_LOW ** 3) / 3)
    assert size.input_rms == pytest.approx(input_rms, rel=1e-3)
    assert size.density == pytest.approx(input_rms ** 2 / (NOISE_HIGH - NOISE_LOW), rel=1e-3)
    assert size.white_rms == pytest.approx(4000 * np.sqrt(size.density * 10e6), rel=0.01)
    assert size.output_rms < size.white_rms / 10


@pytest.mark.parametrize("change", ["short", "falling", "zero", "nan", "lengths"])
def test_garbled_sweep_fails(change):
    freq = sweep()
    inoise = np.full(freq.size, DENSITY)
    onoise = 4000 * inoise
    if change == "short":
        freq = sweep(high=100e6)
    elif change == "falling":
        freq[400], freq[401] = freq[401], freq[400]
    elif change == "zero":
        inoise[300] = 0
    elif change == "nan":
        onoise[10] = np.nan
    else:
        onoise = onoise[:-1]
    with pytest.raises(MeasureError):
        band_noise(freq, inoise, onoise)


# ----------------------------------------------------------------------------
# Noise samples
# ----------------------------------------------------------------------------

RMS = 100e-9   # A


def band_power(freq, spectrum, count, low, high):
    chosen = (freq >= low) & (freq <= high)
    return np.sum((2 * np.abs(spectrum[chosen]) / count) ** 2) / 2


def test_noise_follows_its_seed(tmp_path):
    times, currents = noise_samples(RMS, 5e-6, "long-noise-first-range")
    again = noise_samples(RMS, 5e-6, "long-noise-first-range")[1]
    other = noise_samples(RMS, 5e-6, "long-noise-second-range")[1]

    assert np.array_equal(currents, again)
    assert not np.allclose(currents, other, rtol=0, atol=RMS / 10)
    assert times[0] == 0 and times[-1] >= 5e-6
    assert np.diff(times) == pytest.approx(NOISE_STEP)

    write_noise(tmp_path / "noise.txt", times, currents, "long-noise-first-range", RMS)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    assert "generated by measure.long_run from seed long-noise-first-range" in lines[0]
    assert len(lines) == times.size + 2
    assert np.loadtxt(tmp_path / "noise.txt", comments="#")[:, 1] == pytest.approx(currents, rel=1e-8)


def test_noise_is_white_over_the_band_once_interpolated():
    times, currents = noise_samples(RMS, 50e-6, "long-noise-first-range")
    fine = np.arange(0, times[-1], NOISE_STEP / 8)
    waveform = np.interp(fine, times, currents)
    spectrum = np.fft.rfft(waveform)
    freq = np.fft.rfftfreq(fine.size, NOISE_STEP / 8)

    def density(low, high):
        return band_power(freq, spectrum, fine.size, low, high) / (high - low)

    assert np.sqrt(band_power(freq, spectrum, fine.size, NOISE_LOW, NOISE_HIGH)) == pytest.approx(RMS, rel=0.02)
    assert density(160e6, 200e6) == pytest.approx(density(1e6, 100e6), rel=0.07)
    assert band_power(freq, spectrum, fine.size, 210e6, 4 / NOISE_STEP) < 0.02 * RMS ** 2


def test_noise_samples_are_empty_outside_the_band():
    times, currents = noise_samples(RMS, 20e-6, "long-noise-first-range", low=1e6, high=50e6)
    spectrum = np.fft.rfft(currents)
    freq = np.fft.rfftfreq(currents.size, NOISE_STEP)

    assert np.max(np.abs(spectrum[(freq < 1e6) | (freq > 50e6)])) < 1e-9 * np.max(np.abs(spectrum))
    lifted = spectrum * np.sinc(freq * NOISE_STEP) ** 2
    assert np.sqrt(band_power(freq, lifted, currents.size, 1e6, 50e6)) == pytest.approx(RMS, rel=1e-9)


@pytest.mark.parametrize("rms, stop, high", [(0, 1e-6, NOISE_HIGH), (RMS, -1e-6, NOISE_HIGH),
                                             (RMS, 1e-6, 600e6), (RMS, 1e-9, NOISE_HIGH)])
def test_bad_noise_request_fails(rms, stop, high):
    with pytest.raises(MeasureError):
        noise_samples(rms, stop, "long-noise-first-range", high=high)


# ----------------------------------------------------------------------------
# Threshold and quiet windows
# ----------------------------------------------------------------------------

PULSES  = 20
SWING   = 40e-3    # V
LEVEL   = -7e-3    # V, between pulses
QUIET   = 0.2e-3   # V rms
WEAK    = {3: 15e-3, 11: 19e-3, 16: 25e-3}    # V, two under half the swing
SPIKES  = [(5, 10e-9, 30e-3), (5, 30e-9, 22e-3), (14, 45e-9, 50e-3), (2, 20e-9, -30e-3), (9, 5e-9, 19e-3)]
STARTED = 8        # pulse whose tail is still past the threshold as its quiet window opens


def synthetic(sign=1, spikes=True):
    """Trapezoid pulses on a level with seeded noise, a few weak pulses and
    short spikes between them, sampled every 0.1 ns."""
    time = np.arange(0, (PULSES + 1) * PERIOD + 1e-12, 0.1e-9)
    rise = PERIOD * (1 + np.arange(PULSES))
    values = LEVEL + np.random.default_rng(3).normal(0, QUIET, time.size)
    for k, start in enumerate(rise):
        t = time - start
        shape = np.clip(np.minimum(t / EDGE, (2 * EDGE + WIDTH - t) / EDGE), 0, 1)
        values += WEAK.get(k, SWING) * shape
    if spikes:
        quiet_start = quiet_windows(rise)[0]
        for k, offset, height in SPIKES:
            values += height * (np.abs(time - quiet_start[k] - offset) < 1.5e-9)
        values += SWING * ((time > quiet_start[STARTED] - 1e-9) & (time < quiet_start[STARTED] + 1e-9))
    return time, LEVEL + sign * (values - LEVEL), rise


@pytest.mark.parametrize("sign", [1, -1])
def test_misses_and_false_crossings_counted(sign):
    time, values, rise = synthetic(sign)
    found, crossings = threshold_events(time, values, LEVEL + sign * SWING / 2, sign, pulse_windows(rise),
                                        quiet_windows(rise))

    assert found.size == PULSES
    assert list(np.nonzero(~found)[0]) == [3, 11]
    assert crossings == 4


def test_wrong_sign_finds_nothing():
    time, values, rise = synthetic(spikes=False)
    found, crossings = threshold_events(time, values, LEVEL - SWING / 2, -1, pulse_windows(rise), quiet_windows(rise))
    assert not np.any(found)
    assert crossings == 0


def test_quiet_windows_read_level_and_rms():
    time, values, rise = synthetic(spikes=False)
    level, rms = quiet_noise(time, values, *quiet_windows(rise))

    assert level == pytest.approx(LEVEL, abs=QUIET / 20)
    assert rms == pytest.approx(QUIET, rel=0.05)
    assert quiet_windows(rise)[0][0] == pytest.approx(rise[0] + 2 * EDGE + WIDTH + SETTLE)
    assert quiet_windows(rise)[1][-1] == pytest.approx(rise[-1] + PERIOD)


def test_short_run_fails():
    time, values, rise = synthetic()
    kept = time < rise[-1] + 50e-9
    with pytest.raises(MeasureError, match="not covered"):
        threshold_events(time[kept], values[kept], LEVEL + SWING / 2, 1, pulse_windows(rise), quiet_windows(rise))


def test_sparse_run_fails():
    time, values, rise = synthetic()
    with pytest.raises(MeasureError, match="fewer than two samples"):
        threshold_events(time[::300], values[::300], LEVEL + SWING / 2, 1, pulse_windows(rise), quiet_windows(rise))


def test_unsigned_threshold_fails():
    time, values, rise = synthetic()
    with pytest.raises(MeasureError):
        threshold_events(time, values, LEVEL, 0, pulse_windows(rise), quiet_windows(rise))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_model_lines_carry_the_range(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    lines = model_lines(tmp_path, 1)

    assert ".param range=1" in lines
    assert lines[-1] == MODEL_INSTANCE
    assert MODEL_INSTANCE.split()[1:10] == ["in", "outp", "outn", "vdd", "0", "ib_tail", "ib_ota", "ib_buf", "lo"]


def test_header_without_supply_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasureError, match="vdd"):
        model_lines(tmp_path, 0)


def test_unfilled_template_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\niph 0 in dc $mean\n.end\n")
    with pytest.raises(MeasureError, match="mean"):
        write_deck_run(tmp_path, tmp_path / "deck.sp", "run", [], amplitude="10u")


def test_missing_bench_fails(tmp_path, capsys):
    decks = Path(__file__).parents[1] / "benches" / "extra"
    assert main(["--bench", str(tmp_path / "nothing"), "--decks", str(decks), "--folder", str(tmp_path / "long")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
