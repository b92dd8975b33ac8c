# ----------------------------------------------------------------------------
# long_run.py    seeded pulse train on the model and the chain
# ----------------------------------------------------------------------------

"""Long runs outside CI: a seeded train of photocurrent pulses on the
Verilog-A model, the speed of the model against the transistor chain, and
trains of equal pulses in a seeded input noise current in each range.

    python3 -m measure.long_run --bench build/signoff/temvor.sim.model/spec/model/tt \\
        --decks benches/extra --folder build/long

The bench folder is the model bench's run folder, which holds the compiled
model, its card, the signed-off netlist and the corner's header. Every pulse
of the seeded train is read as its top against the level just before it, and
compared with its amplitude times the deck's own signed transimpedance at the
midband.
"""

import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template
from time import perf_counter

import numpy as np

from . import MeasureError, check_finite, print_figures
from .fit import at_frequency, signed_real
from .spice import run_deck
from .waveform import BASELINE, EDGE, GUARD
from .wrdata import read_wrdata

# ----------------------------------------------------------------------------
# Train
# ----------------------------------------------------------------------------

SEED_NAME        = "long-train-a"
PULSES           = 10000
WIDTH            = 20e-9     # s, flat top between the edges
PERIOD           = 100e-9    # s, 70 ns from each fall to the next baseline
AMPLITUDE_LOW    = 1e-6      # A, amplitudes are drawn uniform in log
AMPLITUDE_HIGH   = 50e-6
AVERAGE_END      = 50e-6     # A, the average ramps from 0 over the train
STEPS_PER_PERIOD = 100       # sets the transient's largest step
MIDBAND          = 1e6       # Hz
SHORT_RUN        = 20e-6     # s, model against chain

MODEL_INSTANCE = "nmodel in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor_model"
CHAIN_INSTANCE = "xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor"
BENCH_FILES    = ["temvor.osdi", "model.spice", "netlist.spice", "header.spice"]
BENCH_DECK     = "long_bench.spice"
TRAIN_DECK     = "long.sp"
NOISE_DECK     = "long_noise.sp"
PULSES_DECK    = "long_pulses.sp"
TRAIN_OUTPUTS  = ["long_ac.dat", "long_tran.dat"]
NOISE_OUTPUTS  = ["long_noise_ac.dat", "long_noise.dat"]
PULSES_OUTPUTS = ["long_pulses.dat"]
TRAN_TIME      = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)", re.MULTILINE)

# ----------------------------------------------------------------------------
# Pulses in noise
# ----------------------------------------------------------------------------

NOISE_LOW        = 1e3       # Hz, band of the model's .noise and of the added current
NOISE_HIGH       = 200e6
NOISE_STEP       = 1e-9      # s, between samples of the added current
STEPS_PER_SAMPLE = 4         # sets the transient's largest step
NOISE_PULSES     = 2000      # a range
SETTLE           = 20e-9     # s, from each falling edge to its quiet window
ADDED_TOLERANCE  = 0.1       # the added current's rms, read back, against its size
PULSE_CURRENT    = {0: 10e-6, 1: 40e-6}
NOISE_SEEDS      = {0: "long-noise-first-range", 1: "long-noise-second-range"}


@dataclass
class Train:
    rise:         np.ndarray   # s, start of each rising edge
    amplitude:    np.ndarray   # A
    photocurrent: np.ndarray   # A, the average at each rising edge


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def seed(name):
    return np.random.default_rng(list(name.encode()))


def average_at(times, stop):
    return AVERAGE_END * np.asarray(times) / stop


def train_end(count):
    return (count + 1) * PERIOD


def make_train(count=PULSES, seed_name=SEED_NAME):
    if count < 1:
        raise MeasureError(f"a train needs at least one pulse, not {count}")
    rng = seed(seed_name)
    amplitude = AMPLITUDE_LOW * (AMPLITUDE_HIGH / AMPLITUDE_LOW) ** rng.random(count)
    rise = PERIOD * (1 + np.arange(count))
    return Train(rise, amplitude, average_at(rise, train_end(count)))


def pwl_points(train):
    """Corners of the photocurrent, four a pulse, on the average's ramp."""
    stop = train_end(train.rise.size)
    corners = np.stack([train.rise, train.rise + EDGE, train.rise + EDGE + WIDTH, train.rise + 2 * EDGE + WIDTH],
                       axis=1)
    steps = np.stack([np.zeros_like(train.amplitude), train.amplitude, train.amplitude,
                      np.zeros_like(train.amplitude)], axis=1)
    times = np.concatenate(([0.0], corners.ravel(), [stop]))
    currents = np.concatenate(([0.0], (average_at(corners, stop) + steps).ravel(), [AVERAGE_END]))
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the train's corners are not strictly rising")
    return times, currents


def cut_points(times, currents, stop):
    """The same photocurrent up to stop, ending on a point at stop."""
    if not times[0] < stop <= times[-1]:
        raise MeasureError(f"{stop:g} s lies outside the train")
    kept = times < stop
    return np.append(times[kept], stop), np.append(currents[kept], np.interp(stop, times, currents))


def write_source(path, times, currents, seed_name, pulses):
    pairs = [f"+ {t:.12g} {i:.9g}" for t, i in zip(times, currents)]
    lines = [f"* {Path(path).name}, generated by measure.long_run from seed {seed_name}",
             f"* {pulses} pulses of {WIDTH * 1e9:g} ns to {times[-1] * 1e6:g} us, on an average ramp",
             "iph 0 in dc 0 ac 1 pwl(", *pairs, "+ )"]
    Path(path).write_text("\n".join(lines) + "\n")
    return times.size


# ----------------------------------------------------------------------------
# Pulse measurement
# ----------------------------------------------------------------------------

def integral_at(time, values, area, points):
    """Running integral of a piecewise-linear trace at each point."""
    k = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    span = time[k + 1] - time[k]
    share = np.divide(points - time[k], span, out=np.zeros_like(span), where=span > 0)
    level = values[k] + share * (values[k + 1] - values[k])
    return area[k] + (points - time[k]) * (values[k] + level) / 2


def check_covered(time, starts, stops):
    outside = (starts < time[0]) | (stops > time[-1])
    if np.any(outside):
        first = int(np.argmax(outside))
        raise MeasureError(f"window {starts[first]:g} s to {stops[first]:g} s is not covered by the transient run "
                           f"({time[0]:g} s to {time[-1]:g} s)")


def window_means(time, values, starts, stops):
    """Time-weighted means of a trace over many windows at once."""
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if time.size < 2:
        raise MeasureError("the transient run has fewer than two points")
    if np.any(stops <= starts):
        raise MeasureError("an averaging window is empty")
    check_covered(time, starts, stops)

    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (integral_at(time, values, area, stops) - integral_at(time, values, area, starts)) / (stops - starts)


def pulse_amplitudes(time, vdiff, rise):
    """Each pulse's top, over the second half of its width, less the level before its edge."""
    fall = rise + EDGE + WIDTH
    top = window_means(time, vdiff, fall - WIDTH / 2, fall - GUARD)
    base = window_means(time, vdiff, rise - BASELINE, rise)
    return top - base


def midband_zt(ac_file):
    freq, vectors = read_wrdata(ac_file, "frequency", ["zdiff"], complex_vectors=True)
    return signed_real(at_frequency(freq, vectors["zdiff"], MIDBAND), "the deck's transimpedance")


def amplitude_errors(tran_file, zt, train):
    """Signed error of every pulse in percent, and the amplitudes read."""
    time, traces = read_wrdata(tran_file, "time", ["vdiff"], complex_vectors=False)
    amplitudes = pulse_amplitudes(time, traces["vdiff"], train.rise)
    expected = zt * train.amplitude
    return 100 * (amplitudes - expected) / np.abs(expected), amplitudes


def error_figures(amplitudes, zt, train):
    """Largest and rms error, and a fit of the amplitudes read as a gain error
    that moves with the photocurrent, plus an offset."""
    expected = zt * train.amplitude
    errors = 100 * (amplitudes - expected) / np.abs(expected)
    worst = int(np.argmax(np.abs(errors)))

    basis = np.stack([expected, expected * train.photocurrent / 10e-6, np.ones_like(expected)], axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, amplitudes - expected, rcond=None)
    if rank < 3:
        raise MeasureError("amplitude and photocurrent do not vary independently over the train")
    residual = amplitudes - expected - basis @ coefficients
    return {
        "pulses":                  errors.size,
        "error_max_pct":           abs(errors[worst]),
        "error_rms_pct":           float(np.sqrt(np.mean(errors ** 2))),
        "error_mean_pct":          float(np.mean(errors)),
        "worst_amplitude_ua":      train.amplitude[worst] * 1e6,
        "worst_photocurrent_ua":   train.photocurrent[worst] * 1e6,
        "gain_error_pct":          100 * coefficients[0],
        "gain_error_per_10ua_pct": 100 * coefficients[1],
        "offset_uv":               coefficients[2] * 1e6,
        "scatter_uv":              float(np.sqrt(np.mean(residual ** 2))) * 1e6,
    }


def first_pulses(train, stop):
    """The pulses whose windows all lie before stop."""
    count = int(np.count_nonzero(train.rise + 2 * EDGE + WIDTH <= stop))
    if count < 3:
        raise MeasureError(f"fewer than three pulses end before {stop:g} s")
    return Train(train.rise[:count], train.amplitude[:count], train.photocurrent[:count])


# ----------------------------------------------------------------------------
# Noise sizing and samples
# ----------------------------------------------------------------------------

@dataclass
class NoiseSize:
    input_rms:  float   # A, the model's input-referred noise over the band
    output_rms: float   # V, the model's output noise over the band
    density:    float   # A^2/Hz, the white current of the same input rms
    white_rms:  float   # V, that white current at the output


def band_noise(freq, inoise, onoise, low=NOISE_LOW, high=NOISE_HIGH):
    """The model's .noise over the band, and the output rms of a white input
    current of the same rms over the same band."""
    freq, inoise, onoise = (np.asarray(values, dtype=float) for values in (freq, inoise, onoise))
    if not freq.size == inoise.size == onoise.size or freq.size < 4:
        raise MeasureError(f"the .noise sweep has {freq.size} points")
    if not np.all(np.isfinite(freq) & np.isfinite(inoise) & np.isfinite(onoise)):
        raise MeasureError("the .noise sweep holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the .noise sweep's frequencies do not rise")
    if freq[0] > low * 1.01 or freq[-1] < high / 1.01:
        raise MeasureError(f"the .noise sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz) does not span "
                           f"{low:g} Hz to {high:g} Hz")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError("the .noise sweep holds a density that is not positive")

    inside = (freq >= low / 1.01) & (freq <= high * 1.01)
    freq, inoise, onoise = freq[inside], inoise[inside], onoise[inside]
    input_rms = float(np.sqrt(np.trapezoid(inoise ** 2, freq)))
    output_rms = float(np.sqrt(np.trapezoid(onoise ** 2, freq)))
    density = input_rms ** 2 / (high - low)
    white_rms = float(np.sqrt(density * np.trapezoid((onoise / inoise) ** 2, freq)))
    return NoiseSize(input_rms, output_rms, density, white_rms)


def noise_samples(rms, stop, seed_name, step=NOISE_STEP, low=NOISE_LOW, high=NOISE_HIGH):
    """Seeded Gaussian current on equal steps from 0 to past stop, white over
    the band with the given rms there and empty outside it."""
    if not rms > 0:
        raise MeasureError(f"noise rms {rms:g} A is not positive")
    if not stop > 0:
        raise MeasureError(f"noise stop {stop:g} s is not positive")
    if not 0 < low < high < 1 / (2 * step):
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz does not fit samples every {step:g} s")

    count = int(np.ceil(stop / step)) + 2
    freq = np.fft.rfftfreq(count, step)
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"a run of {stop:g} s holds fewer than two frequencies in the band")

    rng = seed(seed_name)
    draw = rng.standard_normal((2, np.count_nonzero(inside)))
    spectrum = np.zeros(freq.size, dtype=complex)
    spectrum[inside] = draw[0] + 1j * draw[1]
    amplitude = 2 * np.abs(spectrum) / count
    spectrum *= rms / np.sqrt(np.sum(amplitude ** 2) / 2)

    # The simulator draws straight lines between samples, which weighs each
    # frequency by sinc^2, so the band is lifted by its inverse beforehand.
    spectrum[inside] /= np.sinc(freq[inside] * step) ** 2
    return step * np.arange(count), np.fft.irfft(spectrum, count)


def write_noise(path, times, currents, seed_name, rms):
    step = times[1] - times[0]
    lines = [f"# {Path(path).name}, generated by measure.long_run from seed {seed_name}",
             f"# {rms * 1e9:.6g} nA rms, white from {NOISE_LOW / 1e3:g} kHz to {NOISE_HIGH / 1e6:g} MHz, "
             f"a sample every {step * 1e9:g} ns",
             *(f"{t:.12g} {i:.9g}" for t, i in zip(times, currents))]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Threshold and quiet windows
# ----------------------------------------------------------------------------

def pulse_windows(rise):
    """Each pulse from its rising edge to the end of its settling."""
    return rise, rise + 2 * EDGE + WIDTH + SETTLE


def quiet_windows(rise):
    """From the end of each pulse's settling to the next rising edge."""
    return rise + 2 * EDGE + WIDTH + SETTLE, rise + PERIOD


def window_indices(time, starts, stops):
    """First and one-past-last sample of every window, each holding two or more."""
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the transient run's time does not rise")
    check_covered(time, starts, stops)
    first = np.searchsorted(time, starts, side="left")
    last = np.searchsorted(time, stops, side="right")
    if np.any(last - first < 2):
        sparse = int(np.argmax(last - first < 2))
        raise MeasureError(f"window {starts[sparse]:g} s to {stops[sparse]:g} s holds fewer than two samples")
    return first, last


def quiet_noise(time, values, starts, stops):
    """Time-weighted level and rms deviation over all quiet windows together."""
    lengths = stops - starts
    level = float(np.sum(window_means(time, values, starts, stops) * lengths) / np.sum(lengths))
    square = window_means(time, (values - level) ** 2, starts, stops)
    return level, float(np.sqrt(np.sum(square * lengths) / np.sum(lengths)))


def threshold_events(time, values, threshold, sign, pulses, quiet):
    """Which pulses pass the threshold within their windows, and how many
    excursions past it the quiet windows hold. An excursion that is already
    under way where a quiet window opens counts in that window."""
    if sign not in (1, -1):
        raise MeasureError(f"pulse sign {sign!r} is neither 1 nor -1")
    beyond = sign * (values - threshold) > 0
    entering = beyond & ~np.concatenate(([False], beyond[:-1]))

    first, last = window_indices(time, *pulses)
    count = np.concatenate(([0], np.cumsum(beyond)))
    found = count[last] - count[first] > 0

    first, last = window_indices(time, *quiet)
    count = np.concatenate(([0], np.cumsum(entering)))
    crossings = count[last] - count[first] + (beyond[first] & ~entering[first])
    return found, int(np.sum(crossings))


def time_rms(time, values, start, stop):
    return float(np.sqrt(window_means(time, values ** 2, [start], [stop])[0]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def copy_bench(bench, decks, folder):
    for name in BENCH_FILES:
        if not (bench / name).is_file():
            raise MeasureError(f"{bench / name} is missing, run the model bench first")
        shutil.copyfile(bench / name, folder / name)
    for name in (BENCH_DECK, TRAIN_DECK, NOISE_DECK, PULSES_DECK):
        if not (decks / name).is_file():
            raise MeasureError(f"{decks / name} is missing")
    shutil.copyfile(decks / BENCH_DECK, folder / BENCH_DECK)


def corner_lines(header):
    """The supply and temperature lines of the corner's header."""
    text = Path(header).read_text()
    lines = []
    for pattern in (r"^\.param\s+vdd\s*=.*$", r"^\.temp\s+.*$"):
        found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MeasureError(f"{header}: {len(found)} lines match {pattern!r}, expected one")
        lines.append(found[0].strip())
    return lines


def model_lines(folder, gain_range):
    return [*corner_lines(folder / "header.spice"), f".param range={gain_range}", ".include ../model.spice",
            MODEL_INSTANCE]


def write_run(folder, deck, name, dut_lines, **values):
    """A run folder with dut.spice and the deck's template filled in."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "dut.spice").write_text("\n".join(dut_lines) + "\n")
    try:
        text = Template(Path(deck).read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{deck}: template field {error} is not filled in") from None
    (run / Path(deck).name).write_text(text)
    return run


def simulate(run, deck, outputs):
    """One ngspice run, with its own transient time and the wall time around it."""
    log = run / (Path(deck).stem + ".log")
    start = perf_counter()
    run_deck(run / Path(deck).name, run, outputs, log.name)
    wall = perf_counter() - start

    text = log.read_text(errors="replace")
    if "cannot open file" in text:
        raise MeasureError(f"{log}: a file source could not open its file")
    found = TRAN_TIME.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} transient times, expected one")
    try:
        tran = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: transient time {found[0]!r} is not a number") from None
    return tran, wall


def measure_run(run, train):
    zt = midband_zt(run / "long_ac.dat")
    return (zt, *amplitude_errors(run / "long_tran.dat", zt, train))


def train_runs(folder, decks, pulses):
    """The seeded train on the model, and its first 20 us on model and chain."""
    model = model_lines(folder, 0)
    chain = [".include ../netlist.spice", CHAIN_INSTANCE]
    deck = decks / TRAIN_DECK

    train = make_train(pulses)
    short = first_pulses(train, SHORT_RUN)
    times, currents = pwl_points(train)
    points = write_source(folder / "long_train.spice", times, currents, SEED_NAME, train.rise.size)
    write_source(folder / "long_train_20us.spice", *cut_points(times, currents, SHORT_RUN), SEED_NAME,
                 short.rise.size)
    step = f"{PERIOD / STEPS_PER_PERIOD:.6g}"

    # whole train, model alone
    run = write_run(folder, deck, "train", model, source="../long_train.spice", step=step, stop=f"{times[-1]:.9g}")
    train_tran, _ = simulate(run, deck, TRAIN_OUTPUTS)
    zt, _, amplitudes = measure_run(run, train)
    figures = {"zt_ohm": zt, **error_figures(amplitudes, zt, train)}
    figures["train_tran_s"] = train_tran

    # first 20 us, model and chain, on the train's source cut at 20 us
    runs = {}
    for name, dut in (("model", model), ("chain", chain)):
        run = write_run(folder, deck, f"{name}_20us", dut, source="../long_train_20us.spice", step=step,
                        stop=f"{SHORT_RUN:.9g}")
        tran, wall = simulate(run, deck, TRAIN_OUTPUTS)
        zt, errors, amplitudes = measure_run(run, short)
        runs[name] = amplitudes
        figures[f"{name}_20us_zt_ohm"] = zt
        figures[f"{name}_20us_error_max_pct"] = float(np.max(np.abs(errors)))
        figures[f"{name}_tran_s"] = tran
        figures[f"{name}_wall_s"] = wall

    difference = 100 * (runs["model"] / runs["chain"] - 1)
    worst = int(np.argmax(np.abs(difference)))
    figures["model_over_chain_max_pct"] = difference[worst]
    figures["model_over_chain_at_ua"] = short.amplitude[worst] * 1e6
    if min(figures["model_tran_s"], figures["model_wall_s"]) <= 0:
        raise MeasureError("the model's run took no measurable time")
    figures["tran_time_ratio"] = figures["chain_tran_s"] / figures["model_tran_s"]
    figures["wall_time_ratio"] = figures["chain_wall_s"] / figures["model_wall_s"]

    notes = [f"seed {SEED_NAME}, {train.rise.size} pulses every {PERIOD * 1e9:g} ns, {points} PWL points in "
             f"{folder / 'long_train.spice'}",
             f"{short.rise.size} pulses in the first {SHORT_RUN * 1e6:g} us, each run timed once"]
    return figures, notes


def noise_run(folder, decks, gain_range, pulses):
    """Equal pulses in a seeded white input current sized from the model's .noise."""
    if pulses < 1:
        raise MeasureError(f"a train needs at least one pulse, not {pulses}")
    amplitude = PULSE_CURRENT[gain_range]
    mean = amplitude * (WIDTH + EDGE) / PERIOD
    dut = model_lines(folder, gain_range)
    seed_name = NOISE_SEEDS[gain_range]

    # sizing, at the train's mean
    run = write_run(folder, decks / NOISE_DECK, f"noise_range_{gain_range}", dut, mean=f"{mean:.9g}")
    run_deck(run / NOISE_DECK, run, NOISE_OUTPUTS, "long_noise.log")
    freq, spectra = read_wrdata(run / "long_noise.dat", "frequency", ["inoise_spectrum", "onoise_spectrum"],
                                complex_vectors=False)
    size = band_noise(freq, spectra["inoise_spectrum"], spectra["onoise_spectrum"])
    zt = midband_zt(run / "long_noise_ac.dat")

    # pulses in the added current
    rise = PERIOD * (1 + np.arange(pulses))
    stop = train_end(pulses)
    source = folder / f"noise_range_{gain_range}.txt"
    write_noise(source, *noise_samples(size.input_rms, stop, seed_name), seed_name, size.input_rms)
    run = write_run(folder, decks / PULSES_DECK, f"pulses_range_{gain_range}", dut, noise=f"../{source.name}",
                    amplitude=f"{amplitude:.9g}", mean=f"{mean:.9g}", period=f"{PERIOD:.9g}", edge=f"{EDGE:.9g}",
                    width=f"{WIDTH:.9g}", count=pulses, step=f"{NOISE_STEP / STEPS_PER_SAMPLE:.6g}",
                    stop=f"{stop:.9g}")
    tran, wall = simulate(run, decks / PULSES_DECK, PULSES_OUTPUTS)

    time, traces = read_wrdata(run / "long_pulses.dat", "time", ["vdiff", "added"], complex_vectors=False)
    added = time_rms(time, traces["added"], PERIOD, stop)
    if abs(added / size.input_rms - 1) > ADDED_TOLERANCE:
        raise MeasureError(f"the added current reads {added * 1e9:.4g} nA rms in the run against "
                           f"{size.input_rms * 1e9:.4g} nA from the .noise")
    level, rms = quiet_noise(time, traces["vdiff"], *quiet_windows(rise))
    swing = zt * amplitude
    found, crossings = threshold_events(time, traces["vdiff"], level + swing / 2, int(np.sign(swing)),
                                        pulse_windows(rise), quiet_windows(rise))

    name = f"range{gain_range}"
    figures = {
        f"{name}_noise_in_na":      size.input_rms * 1e9,
        f"{name}_noise_out_uv":     size.output_rms * 1e6,
        f"{name}_white_out_uv":     size.white_rms * 1e6,
        f"{name}_added_na":         added * 1e9,
        f"{name}_quiet_rms_uv":     rms * 1e6,
        f"{name}_rms_over_noise":   rms / size.output_rms,
        f"{name}_zt_ohm":           zt,
        f"{name}_threshold_mv":     swing / 2 * 1e3,
        f"{name}_found_pct":        100 * np.count_nonzero(found) / found.size,
        f"{name}_missed":           found.size - np.count_nonzero(found),
        f"{name}_false_crossings":  crossings,
        f"{name}_tran_s":           tran,
        f"{name}_wall_s":           wall,
    }
    notes = [f"range {gain_range}: seed {seed_name}, {pulses} pulses of {amplitude * 1e6:g} uA every "
             f"{PERIOD * 1e9:g} ns, quiet windows from {(2 * EDGE + WIDTH + SETTLE) * 1e9:g} ns after each "
             f"rising edge to the next, {time.size} points read"]
    return figures, notes


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="python3 -m measure.long_run")
    parser.add_argument("--bench", required=True, type=Path)
    parser.add_argument("--decks", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--noise-pulses", type=int, default=NOISE_PULSES)

    try:
        args = parser.parse_args(argv)
        folder = args.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        copy_bench(args.bench, args.decks, folder)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, notes = train_runs(folder, args.decks, args.pulses)
            for gain_range in PULSE_CURRENT:
                range_figures, range_notes = noise_run(folder, args.decks, gain_range, args.noise_pulses)
                figures.update(range_figures)
                notes += range_notes
        check_finite(figures)
    except MeasureError as error:
        print(f"long_run: {error}", file=sys.stderr)
        return 1

    print_figures("long_run", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
