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
