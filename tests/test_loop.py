# ----------------------------------------------------------------------------
# test_loop.py    return ratio and phase margin by double injection
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.frequency import return_ratio
from measure.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"
FREQ  = np.logspace(-1, 9, 10 * 40 + 1)
ZIN   = 10e3       # ohm, sensing side of the break
ZOUT  = 1e3        # ohm, driving side of the break

CROSSINGS = [1.2e3, 1.2e5, 1.2e7]   # Hz, off the sweep grid


def probe_vectors(ratio):
    """Probe readings of a unilateral loop with the given return ratio.

    The amplifier senses node p through ZIN and drives it through ZOUT, with
    gain chosen so that the loop has exactly the given return ratio.
    """
    gain = -ratio * (ZIN + ZOUT) / ZIN
    scale = 1 - gain + ZOUT / ZIN
    v1 = 1 / scale
    v2 = ZOUT / scale
    return {"v1": v1, "i1": -v1 / ZIN, "v2": v2, "i2": 1 - v2 / ZIN}


def integrator_loop(freq, sign=1.0):
    """Lossy integrator (100 kHz unity gain) and a pole at 150 kHz."""
    return sign * 1e3 / (1 + 1j * freq / 100.0) / (1 + 1j * freq / 150e3)


def analytic_margin(loop, low, high):
    crossover = brentq(lambda f: abs(loop(f)) - 1, low, high, xtol=1e-6)
    return crossover, 180 + np.degrees(np.angle(loop(crossover)))


# ----------------------------------------------------------------------------
# Return ratio
# ----------------------------------------------------------------------------

def test_return_ratio_recovered():
    rng = np.random.default_rng(7)
    ratio = rng.normal(size=50) * 100 + 1j * rng.normal(size=50) * 100
    vectors = probe_vectors(ratio)
    assert np.allclose(return_ratio(**vectors), ratio, rtol=1e-9)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def test_integrator_loop(measure, wrdata):
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(integrator_loop(FREQ)))
    outcome = measure("loop", "loop.dat")
    crossover, margin = analytic_margin(integrator_loop, 1e3, 1e7)

    assert outcome.code == 0
    assert 55 < margin < 65
    assert outcome.figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert outcome.figures["fc_hz"] == pytest.approx(crossover, rel=0.005)


@pytest.mark.parametrize("phase_lead", [0.0, 2.0, -2.0])
def test_flipped_loop_negative(measure, wrdata, phase_lead):
    # A small constant phase lead puts the low end on either side of 180 degrees
    flipped = integrator_loop(FREQ, sign=-1) * np.exp(1j * np.radians(phase_lead))
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(flipped))
    outcome = measure("loop", "loop.dat")
    crossover, margin = analytic_margin(integrator_loop, 1e3, 1e7)

    assert outcome.code == 0
    assert outcome.figures["pm_deg"] == pytest.approx(margin + phase_lead - 180, abs=0.2)
    assert outcome.figures["fc_hz"] == pytest.approx(crossover, rel=0.005)


def shaped_loop(freq, phases):
    """Loop with |T| = 1 exactly at CROSSINGS, falling, rising, then falling.

    The magnitude is piecewise linear on log-log axes, and the phase steps
    smoothly from 0 to one plateau for each crossing, well away from them.
    """
    logf = np.log10(freq)
    nodes = np.log10(CROSSINGS)
    corners = [logf[0], nodes[0], nodes[0] + 1, nodes[1], nodes[1] + 1, nodes[2], logf[-1]]
    levels = [nodes[0] - logf[0], 0.0, -1.0, 0.0, 1.0, 0.0, nodes[2] - logf[-1]]
    gain = np.interp(logf, corners, levels)

    edges = [0.0, nodes[0] + 1, nodes[1] + 1]
    steps = np.diff(np.concatenate(([0.0], phases)))
    phase = sum(step / (1 + np.exp(-20 * (logf - edge))) for edge, step in zip(edges, steps))
    return 10**gain * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected", [
    ([-150.0, -110.0, -120.0], 30.0),
    ([-110.0, -125.0, -140.0], 40.0),
    ([-100.0, -135.0, -90.0],  45.0),
])
def test_worst_crossing(measure, wrdata, phases, expected):
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(shaped_loop(FREQ, phases)))
    outcome = measure("loop", "loop.dat")
    assert outcome.figures["pm_deg"] == pytest.approx(expected, abs=0.05)
    assert outcome.figures["fc_hz"] == pytest.approx(CROSSINGS[int(np.argmin(phases))], rel=1e-4)


# ----------------------------------------------------------------------------
# Special cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.5e-3, 0.999e-3])
def test_gain_below_one_fails(measure, wrdata, scale):
    # a railed loop: |T| under 1 over the whole sweep
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(scale * integrator_loop(FREQ)))
    measure("loop", "loop.dat").assert_failed()


def test_gain_below_one_at_low_end_fails(measure, wrdata):
    # |T| rises through 1 and falls again, but starts below it
    bump = 0.5 * (1 + 1j * FREQ / 1e2) / (1 + 1j * FREQ / 1e4) ** 2
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(bump))
    measure("loop", "loop.dat").assert_failed()


# ----------------------------------------------------------------------------
# Operating point of the loop bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("outp, outn, expected", [
    (0.652, 0.6485, 3.5),
    (0.6485, 0.652, 3.5),
    (0.70, 0.68, 20.0),
])
def test_imbalance(measure, wrdata, tmp_path, outp, outn, expected):
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(integrator_loop(FREQ)))
    (tmp_path / "op.dat").write_text(f"outp outn gate\n{outp} {outn} 1.16\n")
    outcome = measure("loop", "loop.dat", "--op", "op.dat")
    assert outcome.code == 0
    assert outcome.figures["imbalance_mv"] == pytest.approx(expected, rel=1e-6)
    assert outcome.figures["gate_v"] == pytest.approx(1.16, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "outp outn gate\n",
    "outn outp gate\n0.6 0.6 1.1\n",
    "outp outn\n0.6 0.6\n",
    "outp outn gate\n0.6 0.6 1.1\n0.6 0.7 1.1\n",
    "outp outn gate\n0.6 x 1.1\n",
])
def test_bad_operating_point_fails(measure, wrdata, tmp_path, text):
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(integrator_loop(FREQ)))
    (tmp_path / "op.dat").write_text(text)
    measure("loop", "loop.dat", "--op", "op.dat").assert_failed()


def test_missing_operating_point_fails(measure, wrdata):
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(integrator_loop(FREQ)))
    measure("loop", "loop.dat", "--op", "absent.dat").assert_failed()


def test_gain_above_one_at_top_fails(measure, wrdata):
    shelf = 1e3 * (1 + 1j * FREQ / 1e4) / (1 + 1j * FREQ / 100.0)
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(shelf))
    measure("loop", "loop.dat").assert_failed()


def test_unknown_sign_fails(measure, wrdata):
    integrator = 1e5 / (1j * FREQ) / (1 + 1j * FREQ / 150e3)
    wrdata("loop.dat", "frequency", FREQ, **probe_vectors(integrator))
    measure("loop", "loop.dat").assert_failed()


def test_wrong_vector_names_fail(measure, wrdata):
    vectors = probe_vectors(integrator_loop(FREQ))
    wrdata("loop.dat", "frequency", FREQ, i1=vectors["i1"], v1=vectors["v1"], v2=vectors["v2"], i2=vectors["i2"])
    measure("loop", "loop.dat").assert_failed()


# ----------------------------------------------------------------------------
# Simulated loop
# ----------------------------------------------------------------------------

# Element values of tests/cases/tian_loop.sp
DECK_GAIN = 1000 * 10e3 / (10e3 + 1e3)
DECK_POLE = 1 / (2 * np.pi * 1e3 * 159.155e-9)
DECK_LOAD = 1 / (2 * np.pi * 120e-12 * (10e3 * 1e3 / 11e3))


def deck_loop(freq):
    return DECK_GAIN / (1 + 1j * freq / DECK_POLE) / (1 + 1j * freq / DECK_LOAD)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tian")
    subprocess.run(["ngspice", "-b", str(CASES / "tian_loop.sp")], cwd=folder, capture_output=True, check=True)
    return folder


@pytest.mark.parametrize("file_name", ["loop_a.dat", "loop_b.dat"])
def test_simulated_probe(simulated, measure, file_name):
    freq, vectors = read_wrdata(simulated / file_name, "frequency", ["v1", "i1", "v2", "i2"], complex_vectors=True)
    ratio = return_ratio(**vectors)
    assert np.allclose(ratio, deck_loop(freq), rtol=1e-4, atol=1e-9)

    crossover, margin = analytic_margin(deck_loop, 1e4, 1e8)
    outcome = measure("loop", simulated / file_name)
    assert outcome.figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert outcome.figures["fc_hz"] == pytest.approx(crossover, rel=0.005)
