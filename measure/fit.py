# ----------------------------------------------------------------------------
# fit.py    model parameters from block responses
# ----------------------------------------------------------------------------

"""Each fit takes a block's simulated response and returns the parameters of
the matching part of model/temvor.va, in SI units. Midband values are taken
exactly at the midband, so the model's midband transimpedance is the product
of the blocks' own; the fits set only the shapes.
"""

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from . import MeasureError
from .waveform import settle_time, window_samples


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def check_sweep(freq, *responses):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 4:
        raise MeasureError("a sweep needs at least four points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("sweep frequencies are not positive and rising")
    for response in responses:
        response = np.asarray(response)
        if response.shape != freq.shape:
            raise MeasureError("a response does not match its sweep")
        if not np.all(np.isfinite(response)):
            raise MeasureError("a response holds a non-finite value")
    return freq


def at_frequency(freq, response, point):
    """Complex response at one frequency, interpolated on a log axis."""
    freq = check_sweep(freq, response)
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    axis = np.log10(freq)
    return np.interp(np.log10(point), axis, np.real(response)) + 1j * np.interp(np.log10(point), axis, np.imag(response))


def band(freq, low, high):
    chosen = (freq >= low) & (freq <= high)
    if np.count_nonzero(chosen) < 4:
        raise MeasureError(f"fewer than four points between {low:g} Hz and {high:g} Hz")
    return chosen


def signed_real(value, what):
    """The real part of a midband value that must have a clear sign."""
    if abs(value.real) < 10 * abs(value.imag):
        raise MeasureError(f"{what} is not real at the midband ({value:.4g})")
    return value.real


def solve(residual, start, lower, upper, what):
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise MeasureError(f"{what}: fit did not converge ({result.message})")
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


# ----------------------------------------------------------------------------
# Shunt-feedback inverter
# ----------------------------------------------------------------------------

def tia_response(freq, cpd, rf, a0, fa, cin, cf):
    """Input voltage and inverter output per ampere of photocurrent."""
    s = 2j * np.pi * np.asarray(freq)
    gain = a0 / (1 + s / (2 * np.pi * fa))
    admittance = 1 / rf + s * cf
    vin = 1 / (s * (cpd + cin) + (1 + gain) * admittance)
    return vin, -gain * vin


def fit_tia(freq, vin, tia, cpd, midband, high):
    """Rf, gain, pole, input and feedback capacitance of the inverter.

    vin and tia are the input node and the inverter's output against its
    replica, per ampere of photocurrent, with the photodiode's cpd in place.
    Rf and the gain come from the midband exactly; the pole and the two
    capacitances from the whole band up to high.
    """
    freq = check_sweep(freq, vin, tia)
    omega = 2 * np.pi * midband
    vin_mid = at_frequency(freq, vin, midband)
    tia_mid = signed_real(at_frequency(freq, tia, midband), "the inverter's transimpedance")
    if tia_mid >= 0:
        raise MeasureError(f"the inverter does not invert ({tia_mid:.4g} Ohm)")

    rin = signed_real(vin_mid / (1 - 1j * omega * cpd * vin_mid), "the input resistance")
    if rin <= 0:
        raise MeasureError(f"input resistance {rin:.4g} Ohm is not positive")
    rf = rin - tia_mid
    a0 = -tia_mid / rin

    chosen = band(freq, midband, high)

    def residual(p):
        model_vin, model_tia = tia_response(freq[chosen], cpd, rf, a0, p[0] * 1e9, p[1] * 1e-15, p[2] * 1e-15)
        errors = np.concatenate([np.log(model_tia / tia[chosen]), np.log(model_vin / vin[chosen])])
        return np.concatenate([errors.real, errors.imag])

    (fa, cin, cf), rms = solve(residual, [1.0, 100.0, 5.0], [1e-3, 0.0, 0.0], [1e3, 1e4, 1e3], "inverter")
    return {"rf": rf, "a0": a0, "fa": fa * 1e9, "cin": cin * 1e-15, "cf": cf * 1e-15}, rms


# ----------------------------------------------------------------------------
# Gain stages
# ----------------------------------------------------------------------------

def stage_response(freq, gain, natural, quality):
    s = 1j * np.asarray(freq) / natural
    return gain / (1 + s / quality + s * s)


def fit_stage(freq, ratio, midband, high):
    """Signed midband gain, natural frequency and Q of a second-order stage."""
    freq = check_sweep(freq, ratio)
    gain = signed_real(at_frequency(freq, ratio, midband), "the stage gain")
    chosen = band(freq, midband, high)

    def residual(p):
        errors = np.log(stage_response(freq[chosen], gain, p[0] * 1e9, p[1]) / ratio[chosen])
        return np.concatenate([errors.real, errors.imag])

    (natural, quality), rms = solve(residual, [1.0, 0.5], [1e-4, 0.05], [1e3, 20.0], "stage")
    return {"gpa": gain, "fpa": natural * 1e9, "qpa": quality}, rms


def fit_limit(drive, output):
    """Output limit of a stage, as output = limit * tanh(drive / limit).

    drive is the stage's linear output (its midband gain times its input),
    output what the stage gave, both in volts and of one sign.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.shape != output.shape or drive.size < 4:
        raise MeasureError("the stage's limit needs at least four points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise MeasureError("the stage's transfer holds a non-finite value")
    if np.any(drive * output <= 0):
        raise MeasureError("the stage's output does not follow its drive in sign")

    scale = float(np.max(np.abs(drive)))

    def residual(p):
        return (p[0] * np.tanh(drive / p[0]) - output) / scale

    (limit,), rms = solve(residual, [scale], [0.05 * scale], [100 * scale], "stage limit")
    return limit, rms


def fit_follower(freq, gain, zout, cload, midband, high):
    """Gain, output resistance and own output capacitance of a follower.

    gain is taken with cload on the output, zout with the input still.
    """
    freq = check_sweep(freq, gain, zout)
    gf = signed_real(at_frequency(freq, gain, midband), "the follower gain")
    rout = signed_real(at_frequency(freq, zout, midband), "the output resistance")
    if gf <= 0 or rout <= 0:
        raise MeasureError(f"follower gain {gf:.4g} or output resistance {rout:.4g} Ohm is not positive")
    chosen = band(freq, midband, high)

    def residual(p):
        model = gf / (1 + 2j * np.pi * freq[chosen] * rout * (cload + p[0] * 1e-15))
        errors = np.log(model / gain[chosen])
        return np.concatenate([errors.real, errors.imag])

    (cout,), rms = solve(residual, [100.0], [0.0], [1e5], "follower")
    return {"gf": gf, "rout": rout, "cout": cout * 1e-15}, rms


# ----------------------------------------------------------------------------
# Restoration loop
# ----------------------------------------------------------------------------

def fit_integrator(freq, gate, high):
    """DC gain and two poles of the sink gate per volt of output difference."""
    freq = check_sweep(freq, gate)
    chosen = band(freq, freq[0], high)
    a_start = abs(gate[0])
    unity = freq[np.argmin(np.abs(np.abs(gate) - 1))]

    def residual(p):
        model = p[0] / ((1 + 1j * freq[chosen] / p[1]) * (1 + 1j * freq[chosen] / (p[2] * 1e6)))
        errors = np.log(model / gate[chosen])
        return np.concatenate([errors.real, errors.imag])

    start = [a_start, max(unity / a_start, 1e-6), 1.0]
    (a_ota, f_ota1, f_ota2), rms = solve(residual, start, [1.0, 1e-9, 1e-4], [1e9, 1e6, 1e4], "integrator")
    if gate[0].real <= 0:
        raise MeasureError("the sink gate falls when outp rises, so the loop would be positive")
    return {"a_ota": a_ota, "f_ota1": f_ota1, "f_ota2": f_ota2 * 1e6}, rms


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def sink_law(gate, sink_is, sink_vt, sink_vs, sink_p):
    return sink_is * softplus((np.asarray(gate) - sink_vt) / sink_vs) ** sink_p


def fit_sink(current, gate):
    """Sink current against its gate voltage, as is * ln(1 + exp((vg - vt) / vs))^p.

    The power spans the sink's weak inversion, its square law and the
    straight line that its source resistor gives at the top.
    """
    current = np.asarray(current, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if current.shape != gate.shape or current.size < 5:
        raise MeasureError("the sink law needs at least five points")
    if np.any(current <= 0) or np.any(np.diff(gate) <= 0):
        raise MeasureError("the sink law is not a rising, positive current")

    def residual(p):
        return np.log(sink_law(gate, p[0] * 1e-6, p[1], p[2], p[3]) / current)

    start = [10.0, float(np.median(gate)), 0.05, 1.0]
    (is_ua, vt, vs, power), rms = solve(residual, start, [1e-3, -1.0, 1e-3, 0.5], [1e4, 3.0, 1.0, 3.0], "sink law")
    return {"sink_is": is_ua * 1e-6, "sink_vt": vt, "sink_vs": vs, "sink_p": power}, rms


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def fit_input_noise(freq, density, low, high, rising=True):
    """Flicker, white and rising parts of an input noise density.

    The fit is density^2 = flicker / f + white + rising * f^2, each part at
    least zero, weighted for equal relative error at every frequency.
    Without the rising part, rising is returned as zero.
    """
    freq = check_sweep(freq, density)
    if np.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    chosen = band(freq, low, high)
    f = freq[chosen]
    power = density[chosen] ** 2
    columns = [1 / f, np.ones_like(f)] + ([f ** 2] if rising else [])
    basis = np.stack(columns, axis=1) / power[:, None]

    coefficients, _ = nnls(basis, np.ones_like(f))
    fitted = basis @ coefficients
    if not rising:
        coefficients = np.append(coefficients, 0.0)
    rms = float(np.sqrt(np.mean((fitted - 1) ** 2)))
    return {"flicker": coefficients[0], "white": coefficients[1], "rising": coefficients[2]}, rms


def amplifier_noise(parts, rf, ctotal):
    """Split a fitted input noise into the model's current and voltage sources.

    The inverter's input noise voltage en reaches the input as
    en * (1 / rf + j w ctotal), so the rising part fixes en and the white
    current is what remains of the white part.
    """
    noise_amp = parts["rising"] / (2 * np.pi * ctotal) ** 2
    noise_in = parts["white"] - noise_amp / rf ** 2
    if noise_in < 0:
        noise_in = 0.0
    return {"noise_amp": noise_amp, "noise_in": noise_in, "noise_flicker": parts["flicker"]}


def sink_noise(current_low, density_low, current_high, density_high):
    """Sink noise power as a straight line in its current."""
    if current_high <= current_low:
        raise MeasureError("the sink's noise needs two rising currents")
    power_low, power_high = density_low ** 2, density_high ** 2
    slope = (power_high - power_low) / (current_high - current_low)
    if slope < 0:
        raise MeasureError("the sink's noise falls as its current rises")
    return {"noise_sink0": power_low - slope * current_low, "noise_sink1": slope}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def zt_error_db(model, chain):
    """Difference of two signed midband transimpedances, in dB.

    It equals |20 log10(model / chain)| when the signs agree, and is at
    least 20 log10(3), about 9.5 dB, when they do not.
    """
    model, chain = float(model), float(chain)
    smaller = min(abs(model), abs(chain))
    if smaller == 0:
        raise MeasureError("a midband transimpedance is zero")
    return 20 * np.log10(1 + abs(model - chain) / smaller)


def worst(values):
    """Largest of several figures, where every figure must be present."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figure to take the worst of")
    if not all(np.isfinite(values)):
        raise MeasureError("a figure is not finite")
    return max(values)


# ----------------------------------------------------------------------------
# Second range
# ----------------------------------------------------------------------------

def second_range_card(first, second, twins, shared, tolerance):
    """One card for both ranges, the second range's values as name_lo twins.

    Each shared parameter keeps the first range's value and must agree
    between the ranges within the relative tolerance.
    """
    card = dict(first)
    for name in twins:
        if name not in first or name not in second:
            raise MeasureError(f"{name} is missing from a range's fit")
        card[f"{name}_lo"] = second[name]
    for name in shared:
        if name not in first or name not in second:
            raise MeasureError(f"{name} is missing from a range's fit")
        if abs(second[name] - first[name]) > tolerance * abs(first[name]):
            raise MeasureError(f"{name} differs between the ranges ({first[name]:.4g} and {second[name]:.4g}), "
                               f"but the model holds one value")
    return card


# ----------------------------------------------------------------------------
# Slew limit
# ----------------------------------------------------------------------------

def ramp_rate(time, values, start, stop):
    """Slope of a straight ramp over [start, stop], by least squares.

    A ramp that bends by more than 2% of its span over the window is no
    slew, so it fails.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("a ramp's time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a ramp holds a non-finite value")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 10:
        raise MeasureError(f"fewer than ten samples between {start:g} s and {stop:g} s")

    t, v = time[chosen], values[chosen]
    slope, offset = np.polyfit(t, v, 1)
    span = abs(slope) * (t[-1] - t[0])
    bend = np.max(np.abs(v - (slope * t + offset)))
    if span == 0 or bend > 0.02 * span:
        raise MeasureError(f"the ramp from {start:g} s to {stop:g} s is not straight "
                           f"({bend * 1e3:.3g} mV off a {span * 1e3:.3g} mV span)")
    return float(slope)


def slew_limit(rate, linear):
    """Slew S for which S * tanh(linear / S) gives the observed rate.

    rate is the ramp's slope, linear the rate that the linear integrator
    would take at the same drive; both in V/s and of one sign.
    """
    rate, linear = float(rate), float(linear)
    if not (np.isfinite(rate) and np.isfinite(linear)) or rate * linear <= 0:
        raise MeasureError(f"the ramp ({rate:.4g} V/s) does not follow its drive ({linear:.4g} V/s) in sign")
    rate, linear = abs(rate), abs(linear)
    if rate >= 0.99 * linear:
        raise MeasureError(f"the ramp ({rate:.4g} V/s) is as fast as the linear integrator ({linear:.4g} V/s), "
                           f"so it shows no slew limit")

    def excess(slew):
        return slew * np.tanh(linear / slew) - rate

    return float(brentq(excess, rate, 1e3 * linear, xtol=1e-9 * rate))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_after(time, vdiff, edge, stop, band):
    """Edge to the last exit of |vdiff| from the band, before stop.

    A trace that never leaves the band, or is still outside it at stop,
    has no settle time to read.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.shape != vdiff.shape or time.size < 2:
        raise MeasureError("a settling trace needs matching time and values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdiff))):
        raise MeasureError("a settling trace holds a non-finite value")
    if band <= 0:
        raise MeasureError(f"band {band:g} V is not positive")

    t, v = window_samples(time, vdiff, edge, stop)
    if not np.any(np.abs(v) > band):
        raise MeasureError(f"the trace never leaves the {band * 1e3:g} mV band after {edge:g} s")
    if abs(v[-1]) > band:
        raise MeasureError(f"the trace is still {v[-1] * 1e3:.1f} mV at {stop:g} s, outside the "
                           f"{band * 1e3:g} mV band")
    return settle_time(t, v, stop, band) - edge


def value_at(time, values, point):
    time = np.asarray(time, dtype=float)
    if not time[0] <= point <= time[-1]:
        raise MeasureError(f"{point:g} s is not covered by the transient run")
    return float(np.interp(point, time, values))


def worst_ratio(ratios):
    """The ratio farthest from 1 on a log scale."""
    ratios = [float(ratio) for ratio in ratios]
    if not ratios:
        raise MeasureError("no ratio to take the worst of")
    if not all(np.isfinite(ratios)) or min(ratios) <= 0:
        raise MeasureError("a ratio is not finite and positive")
    return max(ratios, key=lambda ratio: abs(np.log(ratio)))
