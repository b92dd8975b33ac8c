# ----------------------------------------------------------------------------
# test_curves.py    datasheet curves and their units
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.curves import loop_gain, noise_density, pulse_response, run_folder, transimpedance

FREQ = np.logspace(2, 9, 7 * 10 + 1)
POLE = 1e4       # Hz, of the test loop


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def test_transimpedance_in_dbohm(tmp_path, wrdata):
    wrdata("ac.dat", "frequency", FREQ, zdiff=-4000.0 * np.exp(1j * FREQ / 1e9))
    freq, zt = transimpedance(tmp_path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(zt, 20 * np.log10(4000.0))


def test_noise_in_pa(tmp_path, wrdata):
    wrdata("noise.dat", "frequency", FREQ, inoise_spectrum=np.full(FREQ.size, 6.5e-12),
           onoise_spectrum=np.full(FREQ.size, 2e-8))
    _, density = noise_density(tmp_path)
    assert np.allclose(density, 6.5)


def test_pulse_in_ns_and_mv(tmp_path, wrdata):
    time = np.linspace(0, 250e-9, 11)
    wrdata("pulse_tran.dat", "time", time, vdiff=np.full(time.size, 0.0405))
    scale, vdiff = pulse_response(tmp_path)
    assert scale[-1] == pytest.approx(250.0)
    assert np.allclose(vdiff, 40.5)


def test_loop_gain_and_phase(tmp_path, wrdata):
    # With v1 = 1, i1 = v2 = 0 the probe reads i2 = 1 / (1 + T)
    ratio = 100 / (1 + 1j * FREQ / POLE)
    ones, zeros = np.ones(FREQ.size, dtype=complex), np.zeros(FREQ.size, dtype=complex)
    wrdata("loop.dat", "frequency", FREQ, v1=ones, i1=zeros, v2=zeros, i2=1 / (1 + ratio))

    _, gain, phase = loop_gain(tmp_path)
    at_pole = np.argmin(np.abs(FREQ - POLE))
    assert gain[0] == pytest.approx(40.0, abs=0.01)
    assert gain[at_pole] == pytest.approx(40.0 - 10 * np.log10(2), abs=0.01)
    assert phase[at_pole] == pytest.approx(-45.0, abs=0.01)


# ----------------------------------------------------------------------------
# Missing runs
# ----------------------------------------------------------------------------

def test_run_folder_names(tmp_path):
    (tmp_path / "loop" / "tt_iavg_50u").mkdir(parents=True)
    (tmp_path / "pulse" / "tt").mkdir(parents=True)
    assert run_folder(tmp_path, "loop", "tt", "50u") == tmp_path / "loop" / "tt_iavg_50u"
    assert run_folder(tmp_path, "pulse", "tt") == tmp_path / "pulse" / "tt"
    with pytest.raises(MeasureError, match="run folder not found"):
        run_folder(tmp_path, "loop", "tt", "0")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        noise_density(tmp_path)
