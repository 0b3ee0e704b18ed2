"""Fits of the front-end model's parameters to block simulations, and the eye arithmetic."""

import math
from collections import namedtuple

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import erfc, erfcinv


class FitError(ValueError):
    pass


def _band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two points between {low:.3g} and {high:.3g} Hz")
    return inside


def shunt(frequency, admittance, low=1e6, high=300e6):
    """Conductance and capacitance of an admittance G + jwC, least squares over a band."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = _band(frequency, low, high)
    omega = 2 * np.pi * frequency[inside]
    conductance = float(np.mean(admittance[inside].real))
    capacitance = float(np.dot(omega, admittance[inside].imag) / np.dot(omega, omega))
    return conductance, capacitance


def stage(frequency, gain, impedance, external=0.0, at=10e6, low=10e6, high=1e9):
    """Transconductance, output conductance and node capacitance of an inverting stage.

    gain is the stage's voltage gain with its load, and impedance the node's impedance to ground
    under the same load with the stage input held. The stage is then a current gm into go + jwC,
    and external, an admittance that the model carries apart (such as the feedback network), is
    taken out of go and C.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = 1 / np.asarray(impedance, dtype=complex)
    own = total - np.asarray(external, dtype=complex) * np.ones_like(total)
    index = int(np.argmin(np.abs(frequency - at)))
    # the conductance at the low end, since the real part grows toward the stage's own pole
    _, capacitance = shunt(frequency, own, low, high)
    conductance = float(own[index].real)
    if conductance <= 0 or capacitance <= 0:
        raise FitError(f"node admittance {conductance:.3g} S, {capacitance:.3g} F is not passive")
    transconductance = float((-np.asarray(gain, dtype=complex)[index] * total[index]).real)
    if transconductance <= 0:
        raise FitError("the stage does not invert")
    return transconductance, conductance, capacitance


def ekv(voltage, current, threshold, slope):
    """Square of a softplus: exponential below the threshold, square law above it."""
    argument = np.clip((np.asarray(voltage, dtype=float) - threshold) / slope, -200, 200)
    return current * np.log1p(np.exp(argument)) ** 2


def fit_ekv(voltage, current, floor=1e-9):
    """Current, threshold and slope of ekv() through the points whose current exceeds floor."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = current > floor
    if np.count_nonzero(keep) < 4:
        raise FitError("fewer than four points carry current")
    voltage, current = voltage[keep], current[keep]
    middle = voltage[int(np.argmin(np.abs(np.log(current) - np.log(np.sqrt(current.min() * current.max())))))]

    def residual(values):
        return np.log(ekv(voltage, *values)) - np.log(current)

    fit = least_squares(residual, [current.max() / 4, middle, 0.05],
                        bounds=([1e-12, voltage.min() - 1, 1e-3], [1.0, voltage.max() + 1, 1.0]))
    if not fit.success or np.max(np.abs(fit.fun)) > 1.0:
        raise FitError(f"the square-law fit misses by a factor of {math.exp(np.max(np.abs(fit.fun))):.3g}")
    return tuple(float(value) for value in fit.x)


def swing(excursion, limited):
    """Limit s of s tanh(e / s) through open-circuit excursions e of one sign."""
    excursion = np.asarray(excursion, dtype=float)
    limited = np.asarray(limited, dtype=float)
    if len(excursion) < 3:
        raise FitError("fewer than three points on one side of the stage's swing")
    top = float(np.max(np.abs(limited)))

    def residual(values):
        return values[0] * np.tanh(excursion / values[0]) - limited

    fit = least_squares(residual, [top], bounds=([top * 0.5], [top * 3]))
    return float(fit.x[0])


def first_order_tau(frequency, response):
    """Time constant of a first-order low-pass from its -3 dB frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if not len(below) or below[0] == 0:
        raise FitError("the low-pass does not fall 3 dB within the sweep")
    last = below[0]
    share = (magnitude[last - 1] - level) / (magnitude[last - 1] - magnitude[last])
    corner = frequency[last - 1] * (frequency[last] / frequency[last - 1]) ** share
    return 1 / (2 * math.pi * corner)


def integrator(frequency, admittance, high=10e6):
    """Leak, hold capacitance, integrating capacitance and series resistance of G + jwC2 + jwC1 / (1 + jwRC1).

    The fit stops at high, since the off-side clamp's coupling capacitor adds a lossy branch above it.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = frequency <= high
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than eight points of the integrator's admittance up to {high:.3g} Hz")
    frequency, admittance = frequency[inside], admittance[inside]
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    high = admittance[-1].imag / omega[-1]
    leak = max(admittance[0].real, 1e-15)
    series = admittance[-1].real - leak

    def residual(values):
        conductance, hold, integ, resistance = np.exp(values)
        model = conductance + 1j * omega * hold + 1j * omega * integ / (1 + 1j * omega * resistance * integ)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([leak, max(high, total * 0.05), max(total - high, total * 0.5), 1 / max(series, leak)])
    fit = least_squares(residual, start)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.2:
        raise FitError("the integrator admittance does not fit two capacitors, a resistor and a leak")
    return tuple(float(value) for value in np.exp(fit.x))


def transconductor_current(delta, sink, source, voltage, offset):
    """Current that a tanh transconductor sinks from the integrator, between -source and +sink."""
    delta = np.asarray(delta, dtype=float)
    return 0.5 * (sink - source) + 0.5 * (sink + source) * np.tanh((delta - offset) / voltage)


def transconductor(delta, current):
    """Sinking and sourcing limits, voltage and offset of transconductor_current() through a swept curve.

    current is what the transconductor sinks for delta, thr less pd. Its limits differ each way
    (the five-transistor transconductor's 1:3 mirror), so the offset is the centre of the tanh, not
    the balance point where the current crosses zero.
    """
    delta = np.asarray(delta, dtype=float)
    current = np.asarray(current, dtype=float)
    if delta.shape != current.shape or len(delta) < 8:
        raise FitError("the transconductor curve needs at least eight points of delta and current")
    if not np.all(np.isfinite(delta)) or not np.all(np.isfinite(current)):
        raise FitError("the transconductor curve is not finite")
    order = np.argsort(delta)
    delta, current = delta[order], current[order]
    sink, source = float(current.max()), float(-current.min())
    if sink <= 0 or source <= 0:
        raise FitError("the transconductor does not both sink and source")
    middle = 0.5 * (sink - source)
    offset = crossing(delta, current, middle)
    slope = float(np.interp(offset, delta, np.gradient(current, delta)))
    if slope <= 0 or current[-1] <= current[0]:
        raise FitError("the transconductor has the wrong sign")
    scale = sink + source
    span = float(delta[-1] - delta[0])
    start = [sink, source, min(max(0.5 * scale / slope, 1e-3), span), offset]
    lower = [0.2 * sink, 0.2 * source, 1e-3, delta[0]]
    upper = [5 * sink, 5 * source, span, delta[-1]]
    fit = least_squares(lambda values: (transconductor_current(delta, *values) - current) / scale,
                        np.clip(start, lower, upper), bounds=(lower, upper), x_scale=[scale, scale, span, span])
    miss = float(np.max(np.abs(transconductor_current(delta, *fit.x) - current)))
    if miss > 0.03 * scale:
        raise FitError(f"the transconductor curve misses by {miss:.3g} A")
    names = ("ota_sink", "ota_source", "ota_voltage", "ota_offset")
    return dict(zip(names, (float(value) for value in fit.x)))


def balance(sink, source, voltage, offset):
    """delta at which transconductor_current() is zero."""
    return float(offset + voltage * math.atanh((source - sink) / (source + sink)))


def gated_ekv(voltage, current, threshold, slope, level, width):
    """ekv() switched in by a smooth step of the given width at level."""
    voltage = np.asarray(voltage, dtype=float)
    return ekv(voltage, current, threshold, slope) * 0.5 * (1 + np.tanh((voltage - level) / width))


SHARE_DEGREE = 3
# starting levels of the clamp's knee, spread over the upper half of the fitted span
KNEE_STARTS = 12


# the sorted sweep, the number of points fitted, the share's coefficients (of hold about the
# middle of the fitted span, over its half-width), that middle and half-width, the clamp's five
# values of gated_ekv() and the largest residual in amperes
ClampFit = namedtuple("ClampFit", "hold current top share middle half clamp miss")


def _clamp_sweep(hold, current, largest):
    """Sorted hold and current, and the index of the first point at which the clamp surely carries largest.

    That point is where hold sinks more than largest beyond the straight line through the lowest
    quarter of the span, which must lie clear of the clamp.
    """
    hold = np.asarray(hold, dtype=float)
    current = np.asarray(current, dtype=float)
    if hold.shape != current.shape or len(hold) < 16:
        raise FitError("the clamp sweep needs at least sixteen points of hold and current")
    if not np.all(np.isfinite(hold)) or not np.all(np.isfinite(current)):
        raise FitError("the clamp sweep is not finite")
    order = np.argsort(hold)
    hold, current = hold[order], current[order]
    low = hold < hold[0] + 0.25 * (hold[-1] - hold[0])
    if np.count_nonzero(low) < 4:
        raise FitError("the clamp sweep has fewer than four points in the lowest quarter of its span")
    excess = current - np.polyval(np.polyfit(hold[low], current[low], 1), hold)
    noise = float(np.max(np.abs(excess[low])))
    if excess[-1] < max(100 * noise, 1e-9):
        raise FitError("the clamp sinks nothing over the sweep")
    above = np.flatnonzero(excess > largest)
    return hold, current, int(above[0]) if len(above) else len(hold)


def _clamp_fit(hold, current, largest):
    """Joint fit of the transconductor's share and the clamp up to where the clamp carries largest.

    The transconductor's share is a cubic in hold: near the rail, as at ff_hot, its mirror's output
    device leaves saturation and the share bends well before the clamp trips, so a straight line
    through the lowest quarter leaves a false excess of tenths of a microampere below the knee. The
    clamp is gated_ekv(). The fit starts from several levels of the knee and keeps the closest.
    """
    hold, current, top = _clamp_sweep(hold, current, largest)
    fitted, sunk = hold[:top], current[:top]
    if top < 16:
        raise FitError("fewer than sixteen points of the clamp sweep lie below its largest current")
    middle = 0.5 * (fitted[0] + fitted[-1])
    half = 0.5 * (fitted[-1] - fitted[0])
    x = (fitted - middle) / half
    low = fitted < fitted[0] + 0.25 * (fitted[-1] - fitted[0])
    line = np.polyfit(x[low], sunk[low], 1)
    share = np.concatenate([np.zeros(SHARE_DEGREE - 1), line])
    lower = [1e-6 * largest, fitted[0] - 0.3, 1e-4, fitted[0], 1e-5] + [-np.inf] * (SHARE_DEGREE + 1)
    upper = [1e3 * largest, fitted[-1] + 0.3, 0.2, fitted[-1], 0.02] + [np.inf] * (SHARE_DEGREE + 1)
    scales = [largest, 0.05, 0.01, 0.01, 1e-3] + [largest] * (SHARE_DEGREE + 1)

    def residual(values):
        return (np.polyval(values[5:], x) + gated_ekv(fitted, *values[:5]) - sunk) / largest

    best = None
    for level in np.linspace(middle, fitted[-1], KNEE_STARTS):
        start = np.clip([0.1 * largest, level, 0.02, level, 2e-3, *share], lower, upper)
        fit = least_squares(residual, start, bounds=(lower, upper), x_scale=scales)
        if best is None or fit.cost < best.cost:
            best = fit
    return ClampFit(hold, current, top, best.x[5:], middle, half, best.x[:5], float(np.max(np.abs(best.fun))) * largest)


def _share(fit, hold):
    """The transconductor's share of a ClampFit at hold."""
    return np.polyval(fit.share, (np.asarray(hold, dtype=float) - fit.middle) / fit.half)


def clamp_excess(hold, current, largest):
    """Sorted hold, and what hold sinks beyond the transconductor's share fitted by _clamp_fit()."""
    fit = _clamp_fit(hold, current, largest)
    return fit.hold, fit.current - _share(fit, fit.hold)


def clamp_window(hold, current, largest, points=8):
    """Range of hold over which the clamp sets in and reaches largest, or None where points of the sweep lie on it."""
    hold, excess = clamp_excess(hold, current, largest)
    if np.count_nonzero((excess > 0.02 * largest) & (excess <= largest)) >= points:
        return None
    above = np.flatnonzero(excess > largest)
    top = above[0] if len(above) else len(hold) - 1
    quiet = np.flatnonzero(excess[:top] < 0.02 * largest)
    bottom = max((quiet[-1] if len(quiet) else 0) - 2, 0)
    return float(hold[bottom]), float(hold[top])


def off_clamp(hold, current, largest):
    """Current, threshold, slope, level and width of gated_ekv() on a sweep of hold across the off-side clamp.

    current is what hold sinks, the transconductor's own share included, and the clamp is what it
    sinks beyond that share (_clamp_fit()). The clamp device's square law is switched in where its
    replica trips, and only the points up to where the clamp carries largest are fitted, the range
    that the transconductor can drive against it.
    """
    fit = _clamp_fit(hold, current, largest)
    on = gated_ekv(fit.hold[:fit.top], *fit.clamp)
    scale = float(on[-1])
    if scale <= 0 or np.count_nonzero(on > 0.02 * scale) < 4:
        raise FitError("fewer than four points of the clamp sweep lie on its knee")
    if fit.miss > 0.05 * scale:
        raise FitError(f"the off-side clamp misses by {fit.miss:.3g} A")
    return tuple(float(value) for value in fit.clamp)


def bracket(x, y, level):
    """Index of the last sample before y first crosses level."""
    y = np.asarray(y, dtype=float) - level
    index = np.flatnonzero(np.sign(y[1:]) != np.sign(y[:-1]))
    if not len(index):
        raise FitError(f"the curve never crosses {level:.4g}")
    return int(index[0])


def crossing(x, y, level):
    """First x at which y crosses level, linearly interpolated."""
    k = bracket(x, y, level)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# eye and error rate

def q_for_rate(rate):
    """Q of a symmetric eye at a chip error rate, from rate = 0.5 erfc(Q / sqrt 2)."""
    return float(math.sqrt(2) * erfcinv(2 * rate))


def error_rate(high, low, sigma_high, sigma_low, threshold=0.0):
    """Chip error rate of equally likely levels with Gaussian spreads about a threshold."""
    if sigma_high <= 0 or sigma_low <= 0:
        raise FitError("an eye level has no spread")
    q_high = (high - threshold) / sigma_high
    q_low = (threshold - low) / sigma_low
    return float(0.25 * erfc(q_high / math.sqrt(2)) + 0.25 * erfc(q_low / math.sqrt(2)))


def q_factor(high, low, sigma_high, sigma_low):
    if sigma_high + sigma_low <= 0:
        raise FitError("the eye has no spread")
    return float((high - low) / (sigma_high + sigma_low))


def eye(samples, sent):
    """Mean and spread of the decision samples of light chips and of dark ones."""
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent, dtype=bool)
    if len(samples) != len(sent) or np.all(sent) or not np.any(sent):
        raise FitError("the eye needs samples of both levels")
    light, dark = samples[sent], samples[~sent]
    return float(light.mean()), float(dark.mean()), float(light.std()), float(dark.std())


def sensitivity(high, low, spread_high, spread_low, noise, offset=0.0, rate=1e-9, largest=1e-3):
    """Peak-to-peak input at which the chip error rate falls to rate.

    The eye levels and their pattern-dependent spreads are per ampere of peak-to-peak input,
    so they scale with it; the noise and the decision offset do not.
    """
    if high <= low:
        raise FitError("the eye is closed")

    def excess(amplitude):
        sigma_high = math.hypot(noise, amplitude * spread_high)
        sigma_low = math.hypot(noise, amplitude * spread_low)
        value = error_rate(amplitude * high, amplitude * low, sigma_high, sigma_low, offset)
        return math.log(max(value, 1e-300)) - math.log(rate)

    smallest = 1e-12
    if excess(largest) > 0:
        raise FitError(f"the error rate stays above {rate:.3g} up to {largest:.3g} A")
    if excess(smallest) < 0:
        raise FitError("the error rate is below the target with no input")
    return float(brentq(excess, smallest, largest, xtol=1e-12))


# seeded noise

def noise_waveform(frequency, density, step, points, seed, band=None):
    """A seeded current waveform whose one-sided spectrum follows density (A/rtHz).

    The density is interpolated on a log-frequency scale and held flat outside the given range;
    a band (low, high) keeps only the noise inside it.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise FitError("the noise density is not finite and positive")
    rng = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(points, step)
    sampling = 1 / step
    power = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density ** 2)
    power[0] = 0.0
    if band is not None:
        power[(bins < band[0]) | (bins > band[1])] = 0.0
    spectrum = np.sqrt(power * sampling * points / 4) * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins)))
    if points % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=points)
