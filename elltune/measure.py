# Filter measurements

import math
from dataclasses import dataclass

import numpy as np

CODE_COUNT = 16
PRE_STEP_SPAN = 100e-9
MAX_THD_PERIODS = 20
WHOLE_CYCLE_TOLERANCE = 1e-9

# The band edges are taken at the half-power level, because only there does f0 / (f_high - f_low)
# equal the Q of a second-order band-pass. A flat 3.000 dB would read Q about 0.24% high.
HALF_POWER_DB = 10 * math.log10(2)


@dataclass(frozen=True)
class BandpassPeak:
    f0: float
    gain_db: float
    f_low: float
    f_high: float
    q: float


@dataclass(frozen=True)
class CodeFigures:
    f0_lowest: float
    f0_highest: float
    step_max_pct: float
    q_min: float
    q_max: float
    nominal_code: int
    f0_nominal: float
    gain_nominal_db: float


def _vector(values, name, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _record(t, v, name="v"):
    t = _vector(t, "t")
    v = _vector(v, name)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"the record has {t.size} points")
    if np.any(np.diff(t) <= 0):
        first = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"t is not strictly increasing at index {first + 1} (t = {t[first + 1]:.6g} s)")
    return t, v


def _time_mean(t, v, start, stop):
    """Mean over [start, stop] weighted by time, so that dense time steps carry no extra weight."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / (2 * (stop - start)))


def _pre_step_mean(t, v, t_step):
    start = t_step - PRE_STEP_SPAN
    if start < t[0] or t_step > t[-1]:
        raise ValueError(f"the record ({t[0]:.6g} to {t[-1]:.6g} s) does not hold the "
                         f"{PRE_STEP_SPAN * 1e9:.0f} ns before the step at {t_step:.6g} s")
    return _time_mean(t, v, start, t_step)


def bandpass_peak(freq, h):
    """Peak, gain and half-power band edges of a band-pass response h sampled at ascending freq (Hz).

    Sweep at least 40 points a decade, which keeps f0, gain and Q of a second-order response with Q up to 2
    within 0.05%.
    """
    freq = _vector(freq, "freq")
    h = _vector(h, "h", complex)
    if freq.size != h.size:
        raise ValueError(f"freq has {freq.size} points but h has {h.size}")
    if freq.size < 5:
        raise ValueError(f"a sweep needs at least 5 points, not {freq.size}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly ascending")
    if np.any(h == 0):
        raise ValueError("h is zero at some frequency, so its level in dB is undefined")
    x = np.log10(freq)
    y = 20 * np.log10(np.abs(h))

    # find the sampled maximum
    top = int(np.argmax(y))
    if top == 0 or top == freq.size - 1:
        end = "low" if top == 0 else "high"
        raise ValueError(f"the maximum of |h| is at the {end} end of the sweep ({freq[top]:.6g} Hz)")

    # refine it with a parabola in log f and dB
    offsets = x[top - 1:top + 2] - x[top]
    curve, slope, level = np.polyfit(offsets, y[top - 1:top + 2], 2)
    if curve < 0:
        vertex = -slope / (2 * curve)
        gain_db = level - slope * slope / (4 * curve)
    else:
        vertex = 0.0
        gain_db = float(y[top])
    f0 = 10 ** (x[top] + vertex)

    # interpolate the band edges
    edge_db = gain_db - HALF_POWER_DB
    if y[top] <= edge_db:
        raise ValueError("the sweep is too coarse to resolve the peak")
    below = np.nonzero(y[:top] <= edge_db)[0]
    above = np.nonzero(y[top + 1:] <= edge_db)[0]
    if below.size == 0:
        raise ValueError(f"the low -3 dB point is below the sweep start ({freq[0]:.6g} Hz)")
    if above.size == 0:
        raise ValueError(f"the high -3 dB point is above the sweep end ({freq[-1]:.6g} Hz)")
    low = below[-1]
    high = top + 1 + above[0]
    f_low = 10 ** np.interp(edge_db, [y[low], y[low + 1]], [x[low], x[low + 1]])
    f_high = 10 ** np.interp(edge_db, [y[high], y[high - 1]], [x[high], x[high - 1]])

    return BandpassPeak(float(f0), float(gain_db), float(f_low), float(f_high), float(f0 / (f_high - f_low)))


def code_figures(f0_by_code, gain_db_by_code, q_by_code, target=5e6):
    """Tuning figures over the 16 DAC codes, each input indexed by code."""
    f0 = _vector(f0_by_code, "f0_by_code")
    gain_db = _vector(gain_db_by_code, "gain_db_by_code")
    q = _vector(q_by_code, "q_by_code")
    for name, values in (("f0_by_code", f0), ("gain_db_by_code", gain_db), ("q_by_code", q)):
        if values.size != CODE_COUNT:
            raise ValueError(f"{name} has {values.size} values, not one for each of the {CODE_COUNT} codes")
    if np.any(f0 <= 0) or target <= 0:
        raise ValueError("f0 and the target must be positive")

    # require a monotonic DAC
    falls = np.nonzero(np.diff(f0) <= 0)[0]
    if falls.size:
        code = int(falls[0])
        raise ValueError(f"f0 is not strictly increasing with code: code {code + 1} ({f0[code + 1]:.6g} Hz) "
                         f"is not above code {code} ({f0[code]:.6g} Hz)")

    ratio = f0[1:] / f0[:-1]
    step_max_pct = 100 * float(np.max(np.maximum(ratio, 1 / ratio)) - 1)
    nominal = int(np.argmin(np.abs(np.log(f0 / target))))
    return CodeFigures(f0_lowest=float(f0[0]), f0_highest=float(f0[-1]), step_max_pct=step_max_pct,
                       q_min=float(np.min(q)), q_max=float(np.max(q)), nominal_code=nominal,
                       f0_nominal=float(f0[nominal]), gain_nominal_db=float(gain_db[nominal]))


def _common_period(freqs, cycles_of):
    if freqs.size == 0:
        raise ValueError("no tone frequencies given")
    if np.any(freqs <= 0):
        raise ValueError("tone frequencies must be positive")
    if np.unique(freqs).size != freqs.size:
        raise ValueError("a tone frequency is given twice")
    if cycles_of is None:
        period = 1 / float(np.min(freqs))
        origin = f"the period of the lowest tone ({np.min(freqs):.6g} Hz)"
    else:
        period = float(cycles_of)
        if not period > 0:
            raise ValueError(f"cycles_of must be a positive period in s, not {cycles_of!r}")
        origin = f"the period cycles_of = {period:.6g} s"
    cycles = freqs * period
    whole = np.round(cycles)
    for frequency, count, nearest in zip(freqs, cycles, whole):
        if nearest < 1 or abs(count - nearest) > WHOLE_CYCLE_TOLERANCE * count:
            raise ValueError(f"the tone at {frequency:.6g} Hz does not make a whole number of cycles in {origin}, "
                             "so it is no integer multiple of the common frequency")
    return period


def _fit_tones(t, v, freqs, period, max_periods=None):
    """Amplitudes from a least-squares fit over whole periods at the end of the record."""
    span = t[-1] - t[0]
    periods = math.floor(span / period * (1 + WHOLE_CYCLE_TOLERANCE))
    if periods < 1:
        raise ValueError(f"the record ({span:.6g} s) is shorter than one common period ({period:.6g} s)")
    if max_periods is not None:
        periods = min(periods, max_periods)
    length = periods * period
    start = t[-1] - length

    # resample onto a uniform grid
    samples_in_window = int(np.count_nonzero(t >= start))
    highest_cycles = float(np.max(freqs)) * length
    points = int(max(min(2 * samples_in_window, 1 << 20), math.ceil(64 * highest_cycles)))
    offset = np.arange(points) * (length / points)
    resampled = np.interp(start + offset, t, v)

    # fit a constant plus cosine and sine at each tone
    phase = 2 * np.pi * np.outer(offset, freqs)
    basis = np.column_stack([np.ones(points), np.cos(phase), np.sin(phase)])
    solution = np.linalg.lstsq(basis, resampled, rcond=None)[0]
    count = freqs.size
    return np.hypot(solution[1:1 + count], solution[1 + count:])


def tone_amplitudes(t, v, freqs, cycles_of=None):
    """Peak amplitude (V) of each tone in freqs (Hz), from the whole common periods at the end of v(t)."""
    t, v = _record(t, v)
    freqs = _vector(np.atleast_1d(freqs), "freqs")
    period = _common_period(freqs, cycles_of)
    return _fit_tones(t, v, freqs, period)


def _harmonics(t, v, f0, highest, name):
    """Amplitudes of f0 (Hz) and its harmonics up to highest, over at most the last 20 periods."""
    t, v = _record(t, v)
    if int(highest) != highest or highest < 2:
        raise ValueError(f"{name} must be an integer of at least 2, not {highest!r}")
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, not {f0!r}")
    freqs = f0 * np.arange(1, int(highest) + 1)
    amplitudes = _fit_tones(t, v, freqs, 1 / f0, MAX_THD_PERIODS)

    # a fit of a flat record leaves rounding residue, not zero
    if amplitudes[0] <= 1e-9 * float(np.max(np.abs(v))):
        raise ValueError(f"the record holds no fundamental at {f0:.6g} Hz")
    return amplitudes


def thd_db(t, v, f0, harmonics=7):
    """Harmonics 2 to harmonics against the fundamental f0 (Hz), in dB, over at most the last 20 periods."""
    amplitudes = _harmonics(t, v, f0, harmonics, "harmonics")
    distortion = float(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        return -math.inf
    return 10 * math.log10(distortion / amplitudes[0] ** 2)


def harmonic_db(t, v, f0, order):
    """One harmonic of f0 (Hz) against the fundamental, in dB, over at most the last 20 periods."""
    amplitudes = _harmonics(t, v, f0, order, "order")
    if amplitudes[-1] == 0:
        return -math.inf
    return 20 * math.log10(amplitudes[-1] / amplitudes[0])


def rejection_db(t, v, f_pass, f_stop):
    """Amplitude of the f_pass tone against the f_stop tone in one record, in dB."""
    passed, stopped = tone_amplitudes(t, v, [f_pass, f_stop])
    if stopped == 0:
        raise ValueError(f"the record holds no tone at {f_stop:.6g} Hz")
    return 20 * math.log10(passed / stopped)


def step_residual_pct(t, v, t_step, window=(1.5e-6, 2.0e-6)):
    """Largest deviation from the pre-step level within the window after t_step, in % of its peak."""
    t, v = _record(t, v)
    first, last = (float(edge) for edge in window)
    if not 0 <= first < last:
        raise ValueError(f"the window {window!r} must be two ascending times after the step")
    window_end = t_step + last
    if t[-1] < window_end:
        raise ValueError(f"the record ends at {t[-1]:.6g} s, before the window end at {window_end:.6g} s")
    baseline = _pre_step_mean(t, v, t_step)

    # take the peak deviation
    deviation = np.abs(v - baseline)
    peak = float(np.max(deviation[t >= t_step]))
    if peak == 0:
        raise ValueError(f"v never leaves its pre-step level {baseline:.6g} V, so the peak is zero")

    # take the deviation within the window
    window_start = t_step + first
    inside = (t >= window_start) & (t <= window_end)
    edges = np.interp([window_start, window_end], t, v)
    residual = float(np.max(np.abs(np.concatenate((edges, v[inside])) - baseline)))
    return 100 * residual / peak


def overshoot_pct(t, v, t_step, t_final):
    """Overshoot of a rising or falling step response beyond its final level, in % of the step."""
    t, v = _record(t, v)
    if not t_step < t_final <= t[-1]:
        raise ValueError(f"t_final ({t_final:.6g} s) must lie after t_step ({t_step:.6g} s) and within the record "
                         f"(end {t[-1]:.6g} s)")
    initial = _pre_step_mean(t, v, t_step)
    final = _time_mean(t, v, t_step + 0.9 * (t_final - t_step), t_final)
    swing = final - initial
    if swing == 0:
        raise ValueError("the final level equals the initial level, so there is no step")

    # take the extreme beyond final in the step direction
    inside = (t > t_step) & (t <= t_final)
    response = np.concatenate((v[inside], [np.interp(t_final, t, v)]))
    beyond = float(np.max(np.sign(swing) * (response - final)))
    return 100 * max(beyond, 0.0) / abs(swing)


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak of v over [start, stop], with both ends interpolated."""
    t, v = _record(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is not an ascending span within the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    values = np.concatenate((np.interp([start, stop], t, v), v[inside]))
    return float(np.max(values) - np.min(values))


def swing_frequency(t, v, start, stop):
    """Frequency of a sustained swing over [start, stop], from its rising crossings of the window's mean."""
    t, v = _record(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is not an ascending span within the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)])) - _time_mean(t, v, start,
                                                                                                          stop)

    # interpolate each rising crossing
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if rising.size < 3:
        raise ValueError(f"the window holds {rising.size} rising crossings of its mean, too few for two periods")
    fraction = -values[rising] / (values[rising + 1] - values[rising])
    crossings = times[rising] + fraction * (times[rising + 1] - times[rising])
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def settle_time(t, x, t_start, tolerance=0.02):
    """Time from t_start until x last leaves the band of tolerance |final| around its end value (0 if never)."""
    t, x = _record(t, x, "x")
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start ({t_start:.6g} s) is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")
    final = float(x[-1])
    if final == 0:
        raise ValueError("the final value is zero, so a relative tolerance has no band")
    band = tolerance * abs(final)

    # find the last sample outside the band
    later = t > t_start
    times = np.concatenate(([t_start], t[later]))
    values = np.concatenate(([np.interp(t_start, t, x)], x[later]))
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])

    # interpolate where it enters the band
    edge = final + math.copysign(band, values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


def worst(values, low=None, high=None):
    """The value with the least margin to the given bounds (negative beyond them). A tie goes to the lower value."""
    if low is None and high is None:
        raise ValueError("worst needs a low or a high bound")
    if low is not None and high is not None and low > high:
        raise ValueError(f"the low bound {low!r} is above the high bound {high!r}")
    values = [float(value) for value in values]
    if not values:
        raise ValueError("worst was given an empty list of values")
    if any(math.isnan(value) for value in values):
        raise ValueError("worst was given a NaN value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=lambda value: (margin(value), value))
