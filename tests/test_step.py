# ----------------------------------------------------------------------------
# test_step.py    transimpedance step between the gain ranges
# ----------------------------------------------------------------------------

import numpy as np
import pytest

FREQ   = np.logspace(5, 7, 2 * 20 + 1)
FIRST  = 4000.0    # ohm
SECOND = 1000.0    # ohm, a step of 12.04 dB


def flat(level, pole=300e6):
    return level / (1 + 1j * FREQ / pole)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_four_times(measure, wrdata):
    wrdata("first.dat", "frequency", FREQ, zdiff=flat(FIRST))
    wrdata("second.dat", "frequency", FREQ, zdiff=-flat(SECOND))
    outcome = measure("step", "first.dat", "second.dat")
    assert outcome.code == 0
    assert outcome.figures["step_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert outcome.figures["zt_first_dbohm"] == pytest.approx(20 * np.log10(FIRST), abs=0.01)
    assert outcome.figures["zt_second_dbohm"] == pytest.approx(20 * np.log10(SECOND), abs=0.01)


def test_ranges_exchanged_read_negative(measure, wrdata):
    wrdata("first.dat", "frequency", FREQ, zdiff=flat(SECOND))
    wrdata("second.dat", "frequency", FREQ, zdiff=flat(FIRST))
    assert measure("step", "first.dat", "second.dat").figures["step_db"] == pytest.approx(-12.04, abs=0.01)


def test_read_at_midband(measure, wrdata):
    wrdata("first.dat", "frequency", FREQ, zdiff=flat(FIRST, pole=1e6))
    wrdata("second.dat", "frequency", FREQ, zdiff=flat(FIRST))
    outcome = measure("step", "first.dat", "second.dat")
    assert outcome.figures["step_db"] == pytest.approx(-3.01, abs=0.02)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_second_fails(measure, wrdata):
    wrdata("first.dat", "frequency", FREQ, zdiff=flat(FIRST))
    measure("step", "first.dat", "second.dat").assert_failed()


def test_garbled_fails(measure, wrdata, tmp_path):
    wrdata("first.dat", "frequency", FREQ, zdiff=flat(FIRST))
    (tmp_path / "second.dat").write_text("frequency zdiff\n1e5 nonsense 3\n")
    measure("step", "first.dat", "second.dat").assert_failed()
