import math
import numbers
from fractions import Fraction

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23  # exact SI value, also ngspice's boltz


# INPUT CHECKS
def _scalar(name, value, positive=False):
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (numbers.Real, np.floating, np.integer)):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _array(name, values, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name} is not an array: {error}") from error
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise ValueError(f"{name} is not numeric")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    if complex_ok:
        return array.astype(np.complex128)

    # ngspice holds the AC frequency scale as complex with a zero imaginary part
    if np.iscomplexobj(array):
        if np.any(array.imag != 0):
            raise ValueError(f"{name} must be real")
        array = array.real
    return array.astype(np.float64)


def _increasing(name, values, minimum=2):
    array = _array(name, values)
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _frequency(freq, minimum=2):
    array = _increasing("freq", freq, minimum)
    if array[0] < 0:
        raise ValueError("freq must not be negative")
    return array


def _matched(name, values, length, complex_ok=False):
    array = _array(name, values, complex_ok)
    if array.size != length:
        raise ValueError(f"{name} has {array.size} points, freq has {length}")
    return array


def _integer(name, value):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if isinstance(value, (numbers.Integral, np.integer)):
        return int(value)
    raise ValueError(f"{name} must be an integer, got {value!r}")


# S-PARAMETERS
def two_port(freq, v1_fwd, v2_fwd, v1_rev, v2_rev, z0=50.0):
    freq = _frequency(freq, minimum=1)
    if freq[0] <= 0:
        raise ValueError("freq must be positive for a network")
    z0 = _scalar("z0", z0, positive=True)
    count = freq.size
    v1_fwd = _matched("v1_fwd", v1_fwd, count, complex_ok=True)
    v2_fwd = _matched("v2_fwd", v2_fwd, count, complex_ok=True)
    v1_rev = _matched("v1_rev", v1_rev, count, complex_ok=True)
    v2_rev = _matched("v2_rev", v2_rev, count, complex_ok=True)

    # A 1 V EMF behind z0 makes the incident wave 0.5 V at the driven port.
    s = np.empty((count, 2, 2), dtype=np.complex128)
    s[:, 0, 0] = 2 * v1_fwd - 1
    s[:, 1, 0] = 2 * v2_fwd
    s[:, 0, 1] = 2 * v1_rev
    s[:, 1, 1] = 2 * v2_rev - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)


def db(x):
    try:
        array = np.asarray(x)
    except Exception as error:
        raise ValueError(f"db needs numbers: {error}") from error
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise ValueError("db needs numbers")
    if array.size == 0:
        raise ValueError("db of an empty array")
    if not np.all(np.isfinite(array)):
        raise ValueError("db of non-finite values")
    magnitude = np.abs(array)
    if np.any(magnitude == 0):
        raise ValueError("db of zero")
    result = 20 * np.log10(magnitude)
    return float(result) if result.ndim == 0 else result


# SWEEP READING
def value_at(freq, values, f):
    freq = _frequency(freq, minimum=1)
    values = _matched("values", values, freq.size)
    f = _scalar("f", f)
    if f < freq[0] or f > freq[-1]:
        raise ValueError(f"f = {f} is outside the sweep {freq[0]} to {freq[-1]}")
    return float(np.interp(f, freq, values))


def _band(freq, values, f_lo, f_hi):
    freq = _frequency(freq)
    values = _matched("values", values, freq.size)
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if f_lo > f_hi:
        raise ValueError(f"band edges reversed: {f_lo} > {f_hi}")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"band {f_lo} to {f_hi} is not inside the sweep {freq[0]} to {freq[-1]}")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if not np.any(inside):
        raise ValueError(f"no sweep point in the band {f_lo} to {f_hi}")

    band_freq = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_values = np.concatenate(([np.interp(f_lo, freq, values)], values[inside],
                                  [np.interp(f_hi, freq, values)]))
    return band_freq, band_values


def band_max(freq, values, f_lo, f_hi):
    band_freq, band_values = _band(freq, values, f_lo, f_hi)
    index = int(np.argmax(band_values))
    return float(band_values[index]), float(band_freq[index])


def band_min(freq, values, f_lo, f_hi):
    band_freq, band_values = _band(freq, values, f_lo, f_hi)
    index = int(np.argmin(band_values))
    return float(band_values[index]), float(band_freq[index])


def peak_frequency(freq, magnitude):
    """Frequency of the largest value, refined by a parabola through it and its neighbours.

    The parabola is fitted to the values as passed, so a dB curve gets a fit in dB.
    """
    freq = _frequency(freq, minimum=3)
    magnitude = _matched("magnitude", magnitude, freq.size)
    index = int(np.argmax(magnitude))
    if index == 0 or index == freq.size - 1:
        raise ValueError(f"the maximum is at the end of the sweep ({freq[index]} Hz), peak undecided")

    # local coordinates keep the fit well conditioned at GHz
    center = freq[index]
    scale = freq[index + 1] - freq[index - 1]
    x0 = (freq[index - 1] - center) / scale
    x2 = (freq[index + 1] - center) / scale
    y0, y1, y2 = magnitude[index - 1:index + 2]
    slope_left = (y1 - y0) / (0 - x0)
    slope_right = (y2 - y1) / (x2 - 0)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature >= 0:
        raise ValueError(f"flat maximum at {center} Hz, peak undecided")
    slope_at_center = slope_left + curvature * (0 - x0)
    vertex = -slope_at_center / (2 * curvature)
    return float(center + vertex * scale)


# FIGURES
def best_index(values):
    """Index of the highest value, the first one on a tie."""
    values = _array("values", values)
    return int(np.argmax(values))


def peak_error_pct(f_peak, f0):
    f_peak = _scalar("f_peak", f_peak, positive=True)
    f0 = _scalar("f0", f0, positive=True)
    signed = 100 * (f_peak - f0) / f0
    return abs(signed), signed


def code_error_steps(chosen, best):
    return abs(_integer("chosen", chosen) - _integer("best", best))


def s21_error_db(model_db, reference_db):
    signed = _scalar("model_db", model_db) - _scalar("reference_db", reference_db)
    return abs(signed), signed


def noise_figure_db(input_noise_v2_per_hz, rs=50.0, t0=290.0):
    """Noise figure from ngspice's input-referred noise density (inoise_spectrum squared).

    The density must be referred to a voltage source in series with rs, with rs
    itself at t0 and a noiseless load.
    """
    rs = _scalar("rs", rs, positive=True)
    t0 = _scalar("t0", t0, positive=True)
    scalar = np.ndim(input_noise_v2_per_hz) == 0
    density = _array("input_noise_v2_per_hz", np.atleast_1d(input_noise_v2_per_hz))
    if np.any(density <= 0):
        raise ValueError("input noise density must be positive")

    factor = density / (4 * BOLTZMANN * t0 * rs)

    # Rounding can put a noiseless two-port a hair under 1, so only a real shortfall fails.
    if np.any(factor < 1 - 1e-9):
        worst = float(np.min(factor))
        raise ValueError(f"noise factor {worst:.6g} is below 1, the noise bench is wrong")
    result = 10 * np.log10(factor)
    return float(result[0]) if scalar else result


# STABILITY
def mu(network):
    if not isinstance(network, skrf.Network):
        raise ValueError("mu needs an skrf.Network")
    s = np.asarray(network.s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"mu needs a two-port with at least one point, got shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("network holds non-finite S-parameters")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError("mu is undefined where |S22 - delta conj(S11)| + |S12 S21| is zero")
    return (1 - np.abs(s11) ** 2) / denominator


def _least_mu(network, values, keep, empty):
    if keep.size == 0:
        raise ValueError(empty)
    index = int(keep[np.argmin(values[keep])])
    return float(values[index]), float(network.f[index])


def mu_min(network, above=0.0):
    """Least mu and its frequency, over the points at or above the given frequency."""
    values = mu(network)
    return _least_mu(network, values, np.flatnonzero(network.f >= above), f"no point at or above {above:.6g} Hz")


def mu_where_gain(network, s21_floor_db):
    """Least mu and its frequency over the points where |S21| is above the floor in dB."""
    s21_floor_db = _scalar("s21_floor_db", s21_floor_db)
    values = mu(network)
    gain_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    return _least_mu(network, values, np.flatnonzero(gain_db > s21_floor_db), f"S21 is nowhere above {s21_floor_db} dB")


# TRANSIENT
def _record(t, v):
    t = _increasing("t", t)
    v = _array("v", v)
    if v.size != t.size:
        raise ValueError(f"v has {v.size} points, t has {t.size}")
    return t, v


def _resample(t, v, start, stop, count):
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, v)


def tone(t, v, f, periods=None):
    """Amplitude phasor A of v at f, so that v is close to Re(A exp(j 2 pi f t))."""
    t, v = _record(t, v)
    f = _scalar("f", f, positive=True)
    span = t[-1] - t[0]
    available = math.floor(span * f * (1 + 1e-12))
    if available < 1:
        raise ValueError(f"record of {span} s is shorter than one period at {f} Hz")
    if periods is None:
        periods = available
    else:
        periods = _integer("periods", periods)
        if periods < 1 or periods > available:
            raise ValueError(f"periods must be 1 to {available}, got {periods}")

    stop = t[-1]
    start = stop - periods / f
    raw = int(np.count_nonzero(t >= start))
    count = max(2 * raw, 64 * periods)
    grid, samples = _resample(t, v, start, stop, count)
    return complex(2 / count * np.sum(samples * np.exp(-2j * np.pi * f * grid)))


def detector_reading(t, v, f, periods):
    """Mean of v over its last whole periods of f, with the ripple amplitudes left at f and at 2 f."""
    t, v = _record(t, v)
    f = _scalar("f", f, positive=True)
    periods = _integer("periods", periods)
    if periods < 1:
        raise ValueError(f"periods must be at least 1, got {periods}")
    span = t[-1] - t[0]
    if span * f * (1 + 1e-12) < periods:
        raise ValueError(f"record of {span} s holds fewer than {periods} periods at {f} Hz")

    # A uniform grid over whole periods averages every harmonic of f to zero.
    stop = t[-1]
    start = stop - periods / f
    count = max(2 * int(np.count_nonzero(t >= start)), 64 * periods)
    _, samples = _resample(t, v, start, stop, count)
    mean = float(np.mean(samples))
    return mean, abs(tone(t, v, f, periods)), abs(tone(t, v, 2 * f, 2 * periods))


def settling(t, v, f, periods, fraction=0.01):
    """Settling of a rising or falling detector output that carries ripple at f.

    The output is averaged over a sliding period of f, and its final level is the mean over the last
    whole periods. Returns the time from the record's start until the average stays within the
    fraction of the step, and the time constant from the slope between 30% and 3% of the step left.
    """
    t, v = _record(t, v)
    f = _scalar("f", f, positive=True)
    fraction = _scalar("fraction", fraction, positive=True)
    if not fraction < 0.03:
        raise ValueError(f"fraction must be under 0.03, got {fraction}")
    final = detector_reading(t, v, f, periods)[0]

    samples_per_period = 64
    count = int((t[-1] - t[0]) * f * samples_per_period)
    if count < 2 * samples_per_period:
        raise ValueError("record holds fewer than two periods")
    grid, samples = _resample(t, v, t[0], t[-1], count)
    kernel = np.ones(samples_per_period) / samples_per_period
    smooth = np.convolve(samples, kernel, mode="valid")
    centre = grid[samples_per_period // 2: samples_per_period // 2 + smooth.size]
    step = final - smooth[0]
    if step == 0:
        raise ValueError("the output does not move")
    left = np.abs(smooth - final) / abs(step)

    def last_above(level):
        above = np.flatnonzero(left > level)
        if above.size == 0:
            raise ValueError(f"the output starts within {level} of its final level")
        if above[-1] == left.size - 1:
            raise ValueError(f"the output has not settled within {level} of its step by the record's end")
        return centre[above[-1] + 1]

    settle = last_above(fraction) - t[0]
    tau = (last_above(0.03) - last_above(0.3)) / math.log(10)
    return float(settle), float(tau)


def available_emf_amplitude(p_dbm, z0=50.0):
    p_dbm = _scalar("p_dbm", p_dbm)
    z0 = _scalar("z0", z0, positive=True)
    power = 1e-3 * 10 ** (p_dbm / 10)
    return math.sqrt(8 * z0 * power)


def cw_gain_db(t, v_out, f0, emf_amplitude, t_start=None):
    """Transducer gain from the source EMF into a load equal to the source resistance, after t_start."""
    emf_amplitude = _scalar("emf_amplitude", emf_amplitude, positive=True)
    t, v_out = _record(t, v_out)
    if t_start is not None:
        kept = t >= _scalar("t_start", t_start)
        t, v_out = t[kept], v_out[kept]
    amplitude = abs(tone(t, v_out, f0))
    if amplitude == 0:
        raise ValueError(f"no output at {f0} Hz")
    return 20 * math.log10(2 * amplitude / emf_amplitude)


def _common_grid(f1, f2):
    ratio = Fraction(f1 / f2).limit_denominator(1_000_000)
    low, high = ratio.numerator, ratio.denominator
    step = f1 / low
    if abs(high * step - f2) > 1e-6 * step:
        raise ValueError(f"{f1} Hz and {f2} Hz have no common period, the window cannot be coherent")
    return step, low, high


def iip3_dbm(t, v_out, f1, f2, p_in_dbm_per_tone, t_start=None):
    """IIP3 from a coherent FFT of a two-tone record.

    The window is the last whole number of common periods of both tones that
    fits after t_start. The input power is the available power of each tone
    from the source, so the result is in the same convention. The returned dict holds iip3_dbm, im3_dbc
    (the larger third-order product relative to the mean fundamental, negative),
    fund_dbc (the upper fundamental relative to the lower one), the two
    products separately, the amplitudes in volts and the number of common
    periods analysed.
    """
    t, v = _record(t, v_out)
    f1 = _scalar("f1", f1, positive=True)
    f2 = _scalar("f2", f2, positive=True)
    p_in = _scalar("p_in_dbm_per_tone", p_in_dbm_per_tone)
    if f1 == f2:
        raise ValueError("the two tones must differ")
    f1, f2 = min(f1, f2), max(f1, f2)
    step, n1, n2 = _common_grid(f1, f2)
    if 2 * n1 - n2 <= 0:
        raise ValueError("the lower third-order product 2 f1 - f2 is not above DC")

    # WINDOW
    if t_start is None:
        t_start = t[0]
    t_start = _scalar("t_start", t_start)
    if t_start < t[0] or t_start >= t[-1]:
        raise ValueError(f"t_start = {t_start} is outside the record {t[0]} to {t[-1]}")
    period = 1 / step
    periods = math.floor((t[-1] - t_start) / period * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"record after t_start is shorter than the common period {period} s")
    stop = t[-1]
    start = stop - periods * period

    # SPECTRUM
    highest = 2 * n2 - n1
    raw = int(np.count_nonzero(t >= start))
    count = 2 ** math.ceil(math.log2(max(raw, 16 * highest * periods)))
    _, samples = _resample(t, v, start, stop, count)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count

    window = stop - start
    orders = {"f1": n1, "f2": n2, "im3_low": 2 * n1 - n2, "im3_high": highest}
    tones = {"f1": f1, "f2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    bins = {}
    for name, order in orders.items():
        cycles = tones[name] * window
        bins[name] = order * periods
        if abs(cycles - bins[name]) > 1e-6:
            raise ValueError(f"{name} at {tones[name]} Hz does not land on an FFT bin "
                             f"({cycles:.9f} cycles in the window)")
    amplitude = {name: float(spectrum[index]) for name, index in bins.items()}

    # NOISE FLOOR
    others = np.ones(spectrum.size, dtype=bool)
    others[0] = False
    others[list(bins.values())] = False
    floor = max(float(np.median(spectrum[others])), 1e-13 * max(amplitude["f1"], amplitude["f2"]))
    for name in ("f1", "f2", "im3_low", "im3_high"):
        if amplitude[name] < 10 * floor:
            raise ValueError(f"{name} amplitude {amplitude[name]:.3g} V is within 20 dB of the "
                             f"numerical floor {floor:.3g} V, IIP3 undecided")

    fundamental = (amplitude["f1"] + amplitude["f2"]) / 2
    product = max(amplitude["im3_low"], amplitude["im3_high"])
    im3_dbc = 20 * math.log10(product / fundamental)
    return {
        "iip3_dbm": p_in - im3_dbc / 2,
        "fund_dbc": 20 * math.log10(amplitude["f2"] / amplitude["f1"]),
        "im3_dbc": im3_dbc,
        "im3_low_dbc": 20 * math.log10(amplitude["im3_low"] / fundamental),
        "im3_high_dbc": 20 * math.log10(amplitude["im3_high"] / fundamental),
        "fund_v": fundamental,
        "im3_v": product,
        "periods": periods,
    }
