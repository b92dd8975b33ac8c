# ----------------------------------------------------------------------------
# test_overload.py    input oxide voltage and recovery after mA returns
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.overload import VECTORS, gate_voltage
from measure.wrdata import read_wrdata

ROOT   = Path(__file__).parent.parent
EDGE   = 200e-12   # s
WIDTH  = 20e-9     # s
START  = 100e-9    # s
PERIOD = 150e-9    # s
TOP    = 0.35      # V, outp - outn held by the overloaded post-amplifier
STUCK  = 0.02      # V, off the baseline and never back

BASELINES = [3e-3, -5e-3, 7e-3]

# Resting levels of the nets, kept apart so that each oxide reads its own value
LEVELS = {
    "in_v":        0.92,
    "vdd_v":       1.80,
    "tia_out_v":   0.94,
    "lo_v":        0.02,
    "lo_n_v":      1.78,
    "sink_gate_v": 0.71,
}


def pulses_argument(count, start=START):
    return f"{start * 1e9:g}n,20n,150n,{count}"


def sampled(knots, stop, seed=7):
    """Uneven steps of 20 ps to 300 ps, with a sample on every knot."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-12, 300e-12, int(stop / 100e-12))
    time = np.concatenate(([0.0], np.cumsum(steps), knots))
    return np.unique(np.append(time[time < stop], stop))


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def response_knots(rise, base, recovery, sign):
    """Knots of one pulse's output, which last leaves the band exactly at the recovery.

    The output passes back through the band at a quarter of the recovery and
    leaves it again on the other side, so a first return reads short. None is
    a pulse that stays inside the band, and "stuck" one that never returns.
    """
    end = rise + WIDTH + 2 * EDGE
    if recovery is None:
        return [(rise, base), (rise + 10e-9, base + sign * 0.01), (end + 3e-9, base)]

    knots = [(rise, base), (rise + EDGE, base + sign * TOP), (end, base + sign * TOP)]
    if recovery == "stuck":
        return knots + [(end + 3e-9, base + sign * STUCK)]

    r = recovery * 1e-9
    return knots + [(end + r / 4,    base),
                    (end + r / 2,    base - sign * 0.040),
                    (end + r - 1e-9, base - sign * 0.025),
                    (end + r + 1e-9, base - sign * 0.005),
                    (end + r + 3e-9, base)]


def output_knots(recoveries, signs, baselines=BASELINES, start=START):
    knots = [(0.0, baselines[0])]
    for k, base in enumerate(baselines):
        rise = start + k * PERIOD
        knots += response_knots(rise, base, recoveries[k], signs[k])
        if k + 1 < len(baselines):
            knots.append((rise + PERIOD - 15e-9, baselines[k + 1]))
    return knots


def run_traces(knots, stop, spikes=()):
    """Time, then every vector, with vdiff through the knots and spikes on the nets."""
    peaks = [when + shift for _, _, when in spikes for shift in (-1e-9, 0.0, 1e-9)]
    time = sampled([when for when, _ in knots] + peaks, stop)

    traces = {}
    for vector, level in LEVELS.items():
        trace = np.full_like(time, level)
        for spiked, peak, when in spikes:
            if spiked == vector:
                trace += np.interp(time, [when - 1e-9, when, when + 1e-9], [0.0, peak - level, 0.0])
        traces[vector] = trace
    traces["vdiff"] = np.interp(time, *zip(*knots))
    return time, traces


def write_run(wrdata, knots, stop=500e-9, spikes=()):
    time, traces = run_traces(knots, stop, spikes)
    return wrdata("overload.dat", "time", time, **traces)


def overload(measure, count=3, start=START):
    return measure("overload", "overload.dat", "--pulses", pulses_argument(count, start), "--band", "15m")


# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("recoveries, signs", [
    ([5.0, 11.0, 7.0], [1, -1, 1]),
    ([11.0, 5.0, 7.0], [-1, 1, 1]),
    ([7.0, 5.0, 11.0], [1, 1, -1]),
    ([4.5, 4.0, 6.0],  [-1, -1, -1]),
])
def test_worst_recovery(measure, wrdata, recoveries, signs):
    write_run(wrdata, output_knots(recoveries, signs))
    outcome = overload(measure)
    assert outcome.code == 0
    assert list(outcome.figures) == ["gate_v", "recovery_ns"]
    assert outcome.figures["recovery_ns"] == pytest.approx(max(recoveries), abs=0.01)


def test_quiet_pulses_read_zero(measure, wrdata):
    write_run(wrdata, output_knots([None] * 3, [1, -1, 1]))
    assert overload(measure).figures["recovery_ns"] == 0.0


def test_quiet_pulse_among_others(measure, wrdata):
    write_run(wrdata, output_knots([None, 6.0, None], [1, -1, 1]))
    assert overload(measure).figures["recovery_ns"] == pytest.approx(6.0, abs=0.01)


def test_no_return_before_next_pulse_fails(measure, wrdata):
    baselines = [3e-3, 3e-3 + STUCK, 12e-3]
    write_run(wrdata, output_knots(["stuck", 5.0, 6.0], [1, 1, 1], baselines))
    outcome = overload(measure)
    outcome.assert_failed()
    assert "pulse 1 at" in outcome.stderr


def test_no_return_before_run_end_fails(measure, wrdata):
    write_run(wrdata, output_knots([5.0, 6.0, "stuck"], [1, 1, -1]))
    outcome = overload(measure)
    outcome.assert_failed()
    assert "pulse 3 at" in outcome.stderr


# ----------------------------------------------------------------------------
# Oxide voltage
# ----------------------------------------------------------------------------

# spiked vector, its peak, the net across the worst oxide and |V(in) - V(net)|
SPIKES = {
    "in high":     ("in_v",        1.84,  "vss",     1.84),
    "in low":      ("in_v",        -0.09, "vdd",     1.89),
    "tia_out low": ("tia_out_v",   -0.95, "tia_out", 1.87),
    "lo high":     ("lo_v",        2.78,  "lo",      1.86),
    "lo_n low":    ("lo_n_v",      -0.93, "lo_n",    1.85),
    "gate high":   ("sink_gate_v", 2.75,  "gate",    1.83),
}
PAIRS = [("in high", "in low"), ("tia_out low", "lo high"), ("lo_n low", "gate high")]


@pytest.mark.parametrize("first, second", PAIRS + [pair[::-1] for pair in PAIRS])
def test_worst_oxide(measure, wrdata, first, second):
    times = {first: 20e-9, second: 430e-9}
    spikes = [(SPIKES[name][0], SPIKES[name][1], times[name]) for name in (first, second)]
    write_run(wrdata, output_knots([5.0, 6.0, 7.0], [1, 1, 1]), spikes=spikes)
    outcome = overload(measure)

    worst = max((first, second), key=lambda name: SPIKES[name][3])
    _, _, net, value = SPIKES[worst]
    assert outcome.figures["gate_v"] == pytest.approx(value, abs=1e-6)
    assert f"in - {net} at {times[worst] * 1e9:.2f} ns" in outcome.stderr


def test_resting_oxide(measure, wrdata):
    write_run(wrdata, output_knots([5.0, 6.0, 7.0], [1, 1, 1]))
    assert overload(measure).figures["gate_v"] == pytest.approx(LEVELS["in_v"], abs=1e-6)


# ----------------------------------------------------------------------------
# Missing and broken input
# ----------------------------------------------------------------------------

def good_text(wrdata, tmp_path):
    write_run(wrdata, output_knots([5.0, 6.0, 7.0], [1, 1, 1]))
    return (tmp_path / "overload.dat").read_text().splitlines(keepends=True)


def replace_field(lines, line, field, text):
    fields = lines[line].split()
    fields[field] = text
    lines[line] = " " + "  ".join(fields) + "\n"
    return lines


BROKEN = {
    "empty":        lambda lines: [],
    "header only":  lambda lines: lines[:1],
    "nan":          lambda lines: replace_field(lines, 40, 1, "nan"),
    "garbled":      lambda lines: replace_field(lines, 40, 3, "9.4000x000e-01"),
    "short row":    lambda lines: lines[:40] + [" ".join(lines[40].split()[:-1]) + "\n"] + lines[41:],
    "two blocks":   lambda lines: lines[:2000] + ["\n"] + lines[2000:],
    "backwards":    lambda lines: lines[:40] + [lines[42], lines[41]] + lines[43:],
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_file_fails(measure, wrdata, tmp_path, kind):
    lines = BROKEN[kind](good_text(wrdata, tmp_path))
    (tmp_path / "overload.dat").write_text("".join(lines))
    overload(measure).assert_failed()


@pytest.mark.parametrize("kind", ["missing", "swapped"])
def test_wrong_vectors_fail(measure, wrdata, kind):
    time, traces = run_traces(output_knots([5.0, 6.0, 7.0], [1, 1, 1]), 500e-9)
    if kind == "missing":
        del traces["sink_gate_v"]
    else:
        traces = {name: traces[name] for name in ["in_v", "vdd_v", "lo_v", "tia_out_v", "lo_n_v",
                                                  "sink_gate_v", "vdiff"]}
    wrdata("overload.dat", "time", time, **traces)
    overload(measure).assert_failed()


def test_missing_file_fails(measure):
    overload(measure).assert_failed()


def test_cut_ngspice_file_fails(measure, cases, tmp_path):
    text = (cases / "overload_cut.dat").read_text()
    (tmp_path / "overload.dat").write_text(text)
    overload(measure, count=1).assert_failed()

    # the rows before the cut are in the deck's own layout
    (tmp_path / "whole.dat").write_text("\n".join(text.splitlines()[:-1]) + "\n")
    time, traces = read_wrdata(tmp_path / "whole.dat", "time", VECTORS, complex_vectors=False)
    assert time.size == 12
    assert traces["vdd_v"] == pytest.approx(np.full(12, 1.8))


def test_run_ending_in_last_pulse_fails(measure, wrdata):
    write_run(wrdata, output_knots([5.0, 6.0, 7.0], [1, 1, 1]), stop=410e-9)
    overload(measure).assert_failed()


def test_oxide_alone_checks_the_run():
    time, traces = run_traces(output_knots([5.0, 6.0, 7.0], [1, 1, 1]), 410e-9)
    with pytest.raises(MeasureError):
        gate_voltage(time, traces, START, WIDTH, PERIOD, 3)
    assert gate_voltage(time, traces, START, WIDTH, PERIOD, 2)[0] == pytest.approx(LEVELS["in_v"])


def test_no_baseline_fails(measure, wrdata):
    write_run(wrdata, output_knots([5.0], [1], baselines=[3e-3], start=5e-9), stop=100e-9)
    overload(measure, count=1, start=5e-9).assert_failed()


@pytest.mark.parametrize("pulses, band", [
    ("100n,20n,150n",     "15m"),
    ("100n,20n,150n,2.5", "15m"),
    ("100n,20n,25n,3",    "15m"),
    ("100n,20n,150n,3",   "0"),
    ("100n,20n,150n,3",   "-15m"),
    ("100n,20n,150n,3",   "15x"),
])
def test_bad_arguments_fail(measure, wrdata, pulses, band):
    write_run(wrdata, output_knots([5.0, 6.0, 7.0], [1, 1, 1]))
    measure("overload", "overload.dat", "--pulses", pulses, "--band", band).assert_failed()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_writes_the_vectors_read():
    deck = (ROOT / "benches" / "overload.sp").read_text()
    written = re.findall(r"^wrdata\s+overload\.dat\s+(.+)$", deck, re.MULTILINE)
    assert [line.split() for line in written] == [VECTORS]


# ----------------------------------------------------------------------------
# Baseline after the returns
# ----------------------------------------------------------------------------

ZT         = 5000.0                     # ohm
RETURN_END = 550e-9 + WIDTH + 2 * EDGE  # s, end of the last of four returns
TAIL_STOP  = 13e-6                      # s


def tail_shift(time, peak, recover=6e-6):
    """Flat at the peak from 0.35 us to 0.45 us after the returns, then a straight line to zero."""
    after = time - RETURN_END
    knots = [0.1e-6, 0.35e-6, 0.45e-6, recover]
    return np.interp(after, knots, [0.0, peak, peak, 0.0], left=0.0, right=0.0)


def tail_train(time, drift):
    """10 uA pulses every 1 us from 1.5 us on a slow drift of the train's own."""
    vdiff = 1e-3 + drift * time / TAIL_STOP
    for rise in 1.5e-6 + 1e-6 * np.arange(12):
        vdiff += ZT * 10e-6 * np.interp(time, [rise, rise + EDGE, rise + EDGE + WIDTH, rise + 2 * EDGE + WIDTH],
                                        [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)
    return vdiff


def write_tail(wrdata, peak, recover=6e-6, drift=-1e-3):
    quiet_time = sampled([], TAIL_STOP, seed=3)
    wrdata("quiet.dat", "time", quiet_time, vdiff=tail_train(quiet_time, drift))
    time = sampled([], TAIL_STOP, seed=5)
    wrdata("loud.dat", "time", time, vdiff=tail_train(time, drift) + tail_shift(time, peak, recover))
    freq = np.logspace(5, 7, 41)
    wrdata("tail_ac.dat", "frequency", freq, zdiff=np.full(freq.size, ZT + 0j))


def tail(measure, tran="loud.dat", quiet="quiet.dat"):
    return measure("tail", "--tran", tran, "--quiet", quiet, "--ac", "tail_ac.dat", "--returns", "100n,20n,150n,4",
                   "--pulses", "1.5u,20n,1u,12", "--amplitude", "10u", "--band", "1m")


@pytest.mark.parametrize("peak", [-5e-3, 3e-3])
def test_tail_reads_the_shift_and_its_decay(measure, wrdata, peak):
    write_tail(wrdata, peak)
    outcome = tail(measure)
    assert outcome.code == 0
    figures = outcome.figures
    assert figures["shift_peak_mv"] == pytest.approx(peak * 1e3, abs=1e-3)
    assert figures["shift_peak_us"] == pytest.approx(0.4, abs=1e-6)
    assert figures["shift_peak_pct"] == pytest.approx(100 * peak / (ZT * 10e-6), abs=1e-3)

    # the straight line from 0.45 us to 6 us leaves the 1 mV band at one point
    settle = 6.0 - (6.0 - 0.45) * 1e-3 / abs(peak)
    assert figures["settle_us"] == pytest.approx(settle, abs=1e-3)
    assert figures["shift_end_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.5)


def test_tail_inside_the_band_reads_zero(measure, wrdata):
    write_tail(wrdata, -0.5e-3)
    assert tail(measure).figures["settle_us"] == 0.0


def test_tail_still_off_at_the_end_fails(measure, wrdata):
    write_tail(wrdata, -5e-3, recover=40e-6)
    outcome = tail(measure)
    outcome.assert_failed()
    assert "still" in outcome.stderr


@pytest.mark.parametrize("tran, quiet", [("loud.dat", "absent.dat"), ("absent.dat", "quiet.dat")])
def test_tail_missing_run_fails(measure, wrdata, tran, quiet):
    write_tail(wrdata, -5e-3)
    tail(measure, tran, quiet).assert_failed()


def test_tail_garbled_run_fails(measure, wrdata, tmp_path):
    write_tail(wrdata, -5e-3)
    lines = (tmp_path / "quiet.dat").read_text().splitlines(keepends=True)
    (tmp_path / "quiet.dat").write_text("".join(replace_field(lines, 100, 1, "1.0x-03")))
    tail(measure).assert_failed()
