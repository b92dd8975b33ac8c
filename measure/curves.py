# ----------------------------------------------------------------------------
# curves.py    typical curves from sign-off run folders
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import MeasureError
from .frequency import absolute_phase, return_ratio
from .wrdata import read_wrdata

LOOP_VECTORS = ["v1", "i1", "v2", "i2"]


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(spec, bench, corner, iavg=None, selected=None):
    """Folder of one run, BENCH/CORNER or BENCH/CORNER_iavg_X under spec, with
    _range_N behind it for a run in the named gain range."""
    name = corner if iavg is None else f"{corner}_iavg_{iavg}"
    if selected is not None:
        name += f"_range_{selected}"
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder not found")
    return folder


def data_file(folder, name):
    # Absolute, so that a stray SIGNOFF_DIR cannot redirect the lookup
    return str((Path(folder) / name).resolve())


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def transimpedance(folder):
    """Frequency and |outp - outn| per ampere of photocurrent in dBOhm."""
    freq, vectors = read_wrdata(data_file(folder, "ac.dat"), "frequency", ["zdiff"], complex_vectors=True)
    magnitude = np.abs(vectors["zdiff"])
    if np.any(magnitude == 0):
        raise MeasureError(f"{folder}: transimpedance is exactly zero at some frequency")
    return freq, 20 * np.log10(magnitude)


def noise_density(folder):
    """Frequency and input-referred noise current density in pA/sqrt(Hz)."""
    freq, vectors = read_wrdata(data_file(folder, "noise.dat"), "frequency",
                                ["inoise_spectrum", "onoise_spectrum"], complex_vectors=False)
    density = vectors["inoise_spectrum"]

    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{folder}: noise frequency is not positive and rising")
    if np.any(density < 0):
        raise MeasureError(f"{folder}: negative input noise density")
    return freq, density * 1e12


def pulse_response(folder):
    """Time in ns and outp - outn in mV."""
    time, traces = read_wrdata(data_file(folder, "pulse_tran.dat"), "time", ["vdiff"], complex_vectors=False)
    return time * 1e9, traces["vdiff"] * 1e3


def loop_gain(folder):
    """Frequency, |T| in dB and the phase of T in degrees, 0 at DC for negative feedback."""
    freq, vectors = read_wrdata(data_file(folder, "loop.dat"), "frequency", LOOP_VECTORS, complex_vectors=True)
    ratio = return_ratio(*(vectors[name] for name in LOOP_VECTORS))
    if np.any(ratio == 0):
        raise MeasureError(f"{folder}: return ratio is exactly zero at some frequency")
    return freq, 20 * np.log10(np.abs(ratio)), absolute_phase(ratio)
