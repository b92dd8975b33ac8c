# ----------------------------------------------------------------------------
# overload.py    input oxide voltage and recovery after mA returns
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasureError
from .waveform import BASELINE, EDGE, settle_time, window_mean, window_samples

# ----------------------------------------------------------------------------
# Nets across an oxide from in
# ----------------------------------------------------------------------------

# Vectors written by benches/overload.sp, after the scale. Ground has no
# column, and |V(in)| stands for the oxides over the fingers' NMOS and the
# clamp's body.
INPUT  = "in_v"
OUTPUT = "vdiff"
OXIDE_NETS = {
    "vdd_v":       "vdd",
    "tia_out_v":   "tia_out",
    "lo_v":        "lo",
    "lo_n_v":      "lo_n",
    "sink_gate_v": "gate",
}
VECTORS = [INPUT, *OXIDE_NETS, OUTPUT]


def pulse_edges(start, width, period, count):
    """Rise and end of every pulse, the end being that of its falling edge."""
    if count > 1 and period < width + 2 * EDGE + BASELINE:
        raise MeasureError(f"pulse period {period:g} s overlaps the next baseline window")
    rises = start + period * np.arange(count)
    return rises, rises + width + 2 * EDGE


def check_covered(time, rises, ends):
    if rises[0] - BASELINE < time[0] or ends[-1] >= time[-1]:
        raise MeasureError(f"pulses from {rises[0]:g} s to {ends[-1]:g} s are not covered by the "
                           f"transient run ({time[0]:g} s to {time[-1]:g} s)")


# ----------------------------------------------------------------------------
# Oxide voltage
# ----------------------------------------------------------------------------

def gate_voltage(time, traces, start, width, period, count):
    """Highest |V(in) - V(x)| over the run and every net x, with its net and time."""
    check_covered(time, *pulse_edges(start, width, period, count))

    vin = traces[INPUT]
    across = {"vss": np.abs(vin)}
    for vector, net in OXIDE_NETS.items():
        across[net] = np.abs(vin - traces[vector])

    net = max(across, key=lambda name: across[name].max())
    peak = int(np.argmax(across[net]))
    return across[net][peak], net, time[peak]


# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

def recovery_times(time, vdiff, start, width, period, count, band):
    """For each pulse, its end to the last exit of vdiff from the band about its baseline."""
    if band <= 0:
        raise MeasureError(f"band {band:g} V is not positive")
    rises, ends = pulse_edges(start, width, period, count)
    check_covered(time, rises, ends)

    recoveries = []
    for k, (rise, end) in enumerate(zip(rises, ends)):
        stop = rises[k + 1] if k + 1 < count else time[-1]
        base = window_mean(time, vdiff, rise - BASELINE, rise)
        t, v = window_samples(time, vdiff, end, stop)

        # A trace still outside at the stop would read as the whole gap
        if abs(v[-1] - base) > band:
            raise MeasureError(f"pulse {k + 1} at {rise:g} s: outp - outn is still "
                               f"{(v[-1] - base) * 1e3:.1f} mV off its baseline at {stop:g} s")
        recoveries.append(settle_time(t, v - base, stop, band) - end)
    return np.array(recoveries)


# ----------------------------------------------------------------------------
# Baseline after the returns
# ----------------------------------------------------------------------------

TAIL_WINDOW = 100e-9   # s, one baseline sample
TAIL_GUARD  = 50e-9    # s, left out after each pulse and after the last return


def tail_windows(return_end, rises, ends, stop):
    """Starts of the sample windows from the last return to stop, clear of every pulse."""
    starts = np.arange(return_end + TAIL_GUARD, stop - TAIL_WINDOW, TAIL_WINDOW)
    clear = np.ones(starts.size, dtype=bool)
    for rise, end in zip(rises, ends):
        clear &= (starts + TAIL_WINDOW <= rise - BASELINE) | (starts >= end + TAIL_GUARD)
    if np.count_nonzero(clear) < 2:
        raise MeasureError("fewer than two baseline windows lie clear of the pulses")
    return starts[clear]


def baseline_tail(loud, quiet, returns, pulses, band):
    """Shift of the output's baseline after the returns, read between pulses.

    loud and quiet are (time, vdiff) of the same pulse train with and without
    the returns, so the train's own average, which the loop also removes,
    cancels. returns and pulses are (start, width, period, count). The shift
    is sampled as window means clear of the pulses, up to the last pulse's
    rise, and its times are from the end of the last return.
    """
    if band <= 0:
        raise MeasureError(f"band {band:g} V is not positive")
    return_rises, return_ends = pulse_edges(*returns)
    rises, ends = pulse_edges(*pulses)
    if rises[0] - BASELINE < return_ends[-1] + TAIL_GUARD:
        raise MeasureError("the first pulse overlaps the returns")

    starts = tail_windows(return_ends[-1], rises, ends, rises[-1])
    means = []
    for time, vdiff in (loud, quiet):
        check_covered(time, return_rises, return_ends)
        check_covered(time, rises, ends)
        means.append(np.array([window_mean(time, vdiff, start, start + TAIL_WINDOW) for start in starts]))
    shift = means[0] - means[1]
    centres = starts + TAIL_WINDOW / 2 - return_ends[-1]

    if abs(shift[-1]) > band:
        raise MeasureError(f"the baseline is still {shift[-1] * 1e3:.2f} mV off {centres[-1] * 1e6:.2f} us "
                           "after the last return")
    worst = int(np.argmax(np.abs(shift)))
    settle = settle_time(centres, shift, centres[-1], band) if np.any(np.abs(shift) > band) else 0.0
    return {
        "shift_peak_mv": shift[worst] * 1e3,
        "shift_peak_us": centres[worst] / 1e-6,
        "shift_end_mv":  shift[-1] * 1e3,
        "settle_us":     settle / 1e-6,
    }
