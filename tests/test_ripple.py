# ----------------------------------------------------------------------------
# test_ripple.py    input-referred supply sensitivity
# ----------------------------------------------------------------------------

import numpy as np
import pytest

FREQ = np.logspace(2, 9, 7 * 20 + 1)
ZT   = 4000.0      # ohm


def highpass(freq, corner=5e3):
    return (1j * freq / corner) / (1 + 1j * freq / corner)


def supply_path(freq, level, zero):
    """Differential output per volt of supply, rising above `zero`."""
    return level * highpass(freq) * (1 + 1j * freq / zero)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_rising_path(measure, wrdata):
    # 0.02 V/V over 4 kOhm is 5 nA/mV, times sqrt(1 + (200M / 50M)^2) at the band's top
    zt = ZT * highpass(FREQ)
    wrdata("ripple.dat", "frequency", FREQ, zt=zt, hsupply=supply_path(FREQ, 0.02, 50e6))
    outcome = measure("ripple", "ripple.dat", "--band", "1k,200meg")
    assert outcome.code == 0
    assert outcome.figures["sensitivity_na_mv"] == pytest.approx(5.0 * np.sqrt(17), rel=0.02)
    assert outcome.figures["worst_hz"] == pytest.approx(200e6, rel=0.01)


def test_band_limits_the_search(measure, wrdata):
    # the same path read up to 10 MHz only
    zt = ZT * highpass(FREQ)
    wrdata("ripple.dat", "frequency", FREQ, zt=zt, hsupply=supply_path(FREQ, 0.02, 50e6))
    outcome = measure("ripple", "ripple.dat", "--band", "1k,10meg")
    assert outcome.figures["sensitivity_na_mv"] == pytest.approx(5.0 * np.hypot(1, 0.2), rel=0.01)


@pytest.mark.parametrize("first, second", [(30.0, 10.0), (10.0, 30.0)])
def test_worst_of_two_peaks(measure, wrdata, first, second):
    # resonances at 1 MHz and 100 MHz of unequal heights, either order
    def peak(freq, centre):
        return 1 / (1 + 10j * (freq / centre - centre / freq))

    supply = ZT * 1e-6 * (first * peak(FREQ, 1e6) + second * peak(FREQ, 1e8))
    wrdata("ripple.dat", "frequency", FREQ, zt=np.full(FREQ.size, ZT, dtype=complex), hsupply=supply)
    outcome = measure("ripple", "ripple.dat", "--band", "1k,200meg")
    assert outcome.figures["sensitivity_na_mv"] == pytest.approx(max(first, second), rel=0.02)
    assert outcome.figures["worst_hz"] == pytest.approx(1e6 if first > second else 1e8, rel=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_band_outside_sweep_fails(measure, wrdata):
    wrdata("ripple.dat", "frequency", FREQ, zt=ZT * highpass(FREQ), hsupply=supply_path(FREQ, 0.02, 50e6))
    measure("ripple", "ripple.dat", "--band", "10,200meg").assert_failed()


@pytest.mark.parametrize("band", ["200meg,1k", "1k", "0,1meg", "1k,x"])
def test_bad_band_fails(measure, wrdata, band):
    wrdata("ripple.dat", "frequency", FREQ, zt=ZT * highpass(FREQ), hsupply=supply_path(FREQ, 0.02, 50e6))
    measure("ripple", "ripple.dat", "--band", band).assert_failed()


def test_swapped_vectors_fail(measure, wrdata):
    wrdata("ripple.dat", "frequency", FREQ, hsupply=supply_path(FREQ, 0.02, 50e6), zt=ZT * highpass(FREQ))
    measure("ripple", "ripple.dat", "--band", "1k,200meg").assert_failed()


def test_missing_file_fails(measure):
    measure("ripple", "absent.dat", "--band", "1k,200meg").assert_failed()
