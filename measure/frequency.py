# ----------------------------------------------------------------------------
# frequency.py    transimpedance and loop figures from .ac sweeps
# ----------------------------------------------------------------------------

"""Frequency-domain figures of the front end.

The loop gain is measured as a return ratio by the double-injection method of
M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, pp. 31-41,
2001. The loop is broken at one node and the probe below is placed in the
break, with node p on one side and node n on the other.

    vprobe  p  n  dc 0  ac 1
    iprobe  0  p  dc 0  ac 0

Both sources carry no DC, so the operating point is that of the closed loop.
Two .ac runs are made on it. The first injects voltage (vprobe at AC 1,
iprobe at AC 0) and the second injects current (vprobe at AC 0, iprobe at
AC 1). From each run the deck keeps the voltage of node p and the current
i(vprobe), which flows from p through the source to n. These are the four
complex vectors v1, i1 (first run) and v2, i2 (second run), and

    D = 2 (i1 v2 - v1 i2) + v1 + i2
    T = D / (1 - D)

T is the return ratio. It is positive and real at low frequency when the
feedback is negative. Which side of the break faces p does not change T, as
long as the current source feeds p and v is taken at p. The runs must be the
first .ac analyses of the deck, because the first one is read back as ac1.

    ac dec 20 1 1g
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 1 1g
    let v1 = ac1.v(p)
    let i1 = ac1.i(vprobe)
    let v2 = v(p)
    let i2 = i(vprobe)
    wrdata loop.dat v1 i1 v2 i2
"""

import numpy as np

from . import MeasureError


# ----------------------------------------------------------------------------
# Limits of the loop analysis
# ----------------------------------------------------------------------------

SIGN_TOLERANCE = 60.0   # deg from 0 or 180 at the lowest frequency


# ----------------------------------------------------------------------------
# Transimpedance
# ----------------------------------------------------------------------------

def log_interpolate(freq, magnitude, point):
    """Magnitude at one frequency, interpolated on log-log axes."""
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    if np.any(magnitude <= 0):
        raise MeasureError("response is exactly zero at some frequency")
    return 10 ** np.interp(np.log10(point), np.log10(freq), np.log10(magnitude))


def midband_magnitude(freq, response, midband):
    return log_interpolate(freq, np.abs(response), midband)


def three_db_point(freq, magnitude, midband, upwards):
    """The -3 dB point, searched from the midband up or down the sweep."""
    zmid = log_interpolate(freq, magnitude, midband)
    target = zmid / np.sqrt(2)

    side = freq > midband if upwards else freq < midband
    sweep = np.concatenate(([midband], freq[side][:: 1 if upwards else -1]))
    level = np.concatenate(([zmid], magnitude[side][:: 1 if upwards else -1]))
    crossed = np.nonzero(level <= target)[0]
    if crossed.size == 0:
        end = freq[-1] if upwards else freq[0]
        raise MeasureError(f"response stays above -3 dB {'up' if upwards else 'down'} to {end:g} Hz")

    k = crossed[0]
    x = np.log10(sweep[k - 1 : k + 1])
    y = np.log10(level[k - 1 : k + 1])
    return 10 ** (x[0] + (np.log10(target) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def ac_figures(freq, zdiff, midband):
    magnitude = np.abs(zdiff)
    zmid = log_interpolate(freq, magnitude, midband)
    bandwidth = three_db_point(freq, magnitude, midband, upwards=True)
    peaking = 20 * np.log10(magnitude.max() / zmid)

    return {
        "zt_dbohm":   20 * np.log10(zmid),
        "bw_mhz":     bandwidth / 1e6,
        "peaking_db": max(0.0, peaking),
    }


def lower_corner(freq, response, midband):
    """Lower -3 dB point, searched from the midband downwards."""
    return three_db_point(freq, np.abs(response), midband, upwards=False)


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def ripple_figures(freq, zt, supply, low, high):
    """Worst input-referred supply sensitivity over [low, high].

    zt is the differential output per ampere of photocurrent, supply the
    differential output per volt on the supply pin, both from one operating
    point. Their ratio is in A/V, printed as nA per mV of ripple.
    """
    if low >= high:
        raise MeasureError(f"empty band {low:g} Hz to {high:g} Hz")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz is not covered by the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")

    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    magnitude = np.abs(zt[inside])
    if np.any(magnitude == 0):
        raise MeasureError("transimpedance is exactly zero at some frequency")

    sensitivity = np.abs(supply[inside]) / magnitude * 1e6
    worst = int(np.argmax(sensitivity))
    return {"sensitivity_na_mv": sensitivity[worst], "worst_hz": freq[inside][worst]}


# ----------------------------------------------------------------------------
# Return ratio and phase margin
# ----------------------------------------------------------------------------

def return_ratio(v1, i1, v2, i2):
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1):
        raise MeasureError("return ratio is infinite at some frequency")
    return d / (1 - d)


def absolute_phase(ratio):
    """Unwrapped phase in degrees, 0 at the low end for negative feedback.

    A loop whose low end sits near 180 degrees has the wrong DC sign. Its
    phase is referred to -180 degrees so that the margin comes out negative.
    """
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = (phase[0] + 180.0) % 360.0 - 180.0

    if abs(start) <= SIGN_TOLERANCE:
        reference = start
    elif abs(start) >= 180.0 - SIGN_TOLERANCE:
        reference = start - 360.0 if start > 0 else start
    else:
        raise MeasureError(f"loop phase is {start:.1f} deg at the lowest frequency, DC sign unknown")
    return phase - phase[0] + reference


def loop_figures(freq, ratio):
    """Phase margin and crossover, with notes for stderr.

    The margin is 180 degrees plus the absolute phase at the crossing of
    |T| = 1 that leaves the least margin, and fc_hz is that crossing.
    """
    gain = np.log10(np.abs(ratio))
    phase = absolute_phase(ratio)
    logf = np.log10(freq)

    if gain[-1] > 0:
        raise MeasureError(f"|T| is above 1 at the top of the sweep ({freq[-1]:g} Hz)")

    # A railed or collapsed loop has no gain to cross with
    if gain[0] <= 0:
        raise MeasureError(f"|T| is {abs(ratio[0]):.3g} at the bottom of the sweep ({freq[0]:g} Hz), not above 1")

    # Every crossing of |T| = 1, rising or falling
    crossings = []
    for k in range(len(freq) - 1):
        if gain[k] == 0:
            crossings.append((freq[k], phase[k]))
        elif gain[k] * gain[k + 1] < 0:
            share = gain[k] / (gain[k] - gain[k + 1])
            crossings.append((10 ** (logf[k] + share * (logf[k + 1] - logf[k])),
                              phase[k] + share * (phase[k + 1] - phase[k])))
    if gain[-1] == 0:
        crossings.append((freq[-1], phase[-1]))

    if not crossings:
        raise MeasureError("|T| never crosses 1")

    crossover, worst = min(crossings, key=lambda crossing: crossing[1])
    notes = []
    if len(crossings) > 1:
        listed = ", ".join(f"{f:.4g} Hz" for f, _ in crossings)
        notes.append(f"|T| crosses 1 at {listed}, the worst margin is reported")
    return {"pm_deg": 180.0 + worst, "fc_hz": crossover}, notes
