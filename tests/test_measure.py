# Measurement tests

import itertools
import math

import numpy as np
import pytest

from elltune.measure import (bandpass_peak, code_figures, harmonic_db, overshoot_pct, peak_to_peak, rejection_db,
                             settle_time, step_residual_pct, swing_frequency, thd_db, tone_amplitudes, worst)


def uneven_time(stop, shortest, longest, seed):
    """Time points from 0 to stop with random steps, as a transient run writes them."""
    rng = np.random.default_rng(seed)
    count = int(math.ceil(stop / shortest)) + 1
    steps = rng.uniform(shortest, longest, count)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def bandpass(freq, f0, q, gain):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def band_edges(f0, q):
    half = 1 / (2 * q)
    root = math.sqrt(1 + half * half)
    return f0 * (root - half), f0 * (root + half)


# Band-pass peak

def test_bandpass_peak_of_second_order():
    print("fitting a second-order band-pass, f0 5 MHz, Q 1.41, gain 1.6")
    freq = np.logspace(6, math.log10(25e6), 60)
    peak = bandpass_peak(freq, bandpass(freq, 5e6, 1.41, 1.6))
    f_low, f_high = band_edges(5e6, 1.41)
    assert peak.f0 == pytest.approx(5e6, rel=5e-3)
    assert peak.q == pytest.approx(1.41, rel=5e-3)
    assert 10 ** (peak.gain_db / 20) == pytest.approx(1.6, rel=5e-3)
    assert peak.f_low == pytest.approx(f_low, rel=5e-3)
    assert peak.f_high == pytest.approx(f_high, rel=5e-3)


def test_bandpass_peak_between_coarse_points():
    # Points 12% apart put the nearest sample 5.4% from f0, so only the parabola gets within 0.5%.
    print("refining a peak that falls between points 20 to a decade apart")
    freq = np.logspace(6, 7.5, 31)
    peak = bandpass_peak(freq, bandpass(freq, 5.3e6, 1.41, 0.8))
    assert peak.f0 == pytest.approx(5.3e6, rel=5e-3)
    assert 10 ** (peak.gain_db / 20) == pytest.approx(0.8, rel=5e-3)
    assert peak.q == pytest.approx(1.41, rel=5e-3)


@pytest.mark.parametrize("start, stop, count, message", [
    (1e3, 1e5, 41, "maximum of |h| is at the low end"),
    (4e6, 6e6, 41, "low -3 dB point is below the sweep start"),
    (2.5e6, 6.5e6, 41, "high -3 dB point is above the sweep end"),
    (1e6, 25e6, 4, "at least 5 points"),
])
def test_bandpass_peak_outside_sweep_fails(start, stop, count, message):
    print(f"expecting a sweep from {start:g} to {stop:g} Hz to fail")
    freq = np.logspace(math.log10(start), math.log10(stop), count)
    with pytest.raises(ValueError, match=message):
        bandpass_peak(freq, bandpass(freq, 5e6, 1.41, 1.0))


def test_bandpass_peak_descending_sweep_fails():
    print("expecting a descending sweep to fail")
    freq = np.logspace(math.log10(25e6), 6, 60)
    with pytest.raises(ValueError, match="strictly ascending"):
        bandpass_peak(freq, bandpass(freq, 5e6, 1.41, 1.0))


# Code figures

LOW_CODES = 2.8e6 * (4.0 / 2.8) ** (np.arange(8) / 7)
HIGH_CODES = 6.1e6 * (8.0 / 6.1) ** (np.arange(8) / 7)
F0_BY_CODE = np.concatenate((LOW_CODES, HIGH_CODES))
Q_BY_CODE = np.array([1.40, 1.38, 1.36, 1.22, 1.37, 1.39, 1.41, 1.42,
                      1.43, 1.44, 1.45, 1.47, 1.60, 1.46, 1.44, 1.43])
GAIN_BY_CODE = np.linspace(2.0, 3.5, 16)


def test_code_figures():
    # Code 8 (6.1 MHz) is nearer 5 MHz in ratio, but code 7 (4.0 MHz) is nearer in hertz.
    print("reducing 16 codes to the tuning figures")
    figures = code_figures(F0_BY_CODE, GAIN_BY_CODE, Q_BY_CODE)
    assert figures.f0_lowest == pytest.approx(2.8e6)
    assert figures.f0_highest == pytest.approx(8.0e6)
    assert figures.step_max_pct == pytest.approx(100 * (6.1 / 4.0 - 1))
    assert figures.q_min == pytest.approx(1.22)
    assert figures.q_max == pytest.approx(1.60)
    assert figures.nominal_code == 8
    assert figures.f0_nominal == pytest.approx(6.1e6)
    assert figures.gain_nominal_db == pytest.approx(GAIN_BY_CODE[8])


def test_code_figures_other_target():
    print("moving the target to 3.3 MHz")
    figures = code_figures(F0_BY_CODE, GAIN_BY_CODE, Q_BY_CODE, target=3.3e6)
    expected = int(np.argmin(np.abs(np.log(F0_BY_CODE / 3.3e6))))
    assert figures.nominal_code == expected
    assert figures.f0_nominal == pytest.approx(F0_BY_CODE[expected])


def test_code_figures_bad_order_fails():
    print("expecting swapped and reversed codes to fail")
    swapped = F0_BY_CODE.copy()
    swapped[[4, 5]] = swapped[[5, 4]]
    with pytest.raises(ValueError, match="code 5 .* is not above code 4"):
        code_figures(swapped, GAIN_BY_CODE, Q_BY_CODE)
    with pytest.raises(ValueError, match="not strictly increasing"):
        code_figures(F0_BY_CODE[::-1], GAIN_BY_CODE, Q_BY_CODE)


def test_code_figures_wrong_count_fails():
    print("expecting 15 codes to fail")
    with pytest.raises(ValueError, match="q_by_code has 15 values"):
        code_figures(F0_BY_CODE, GAIN_BY_CODE, Q_BY_CODE[:15])


# Tone amplitudes, THD and rejection

def test_tone_amplitudes_from_record_end():
    # The first 0.3 us lies outside the last whole periods, so its disturbance must not show.
    print("fitting 1.25 and 5 MHz tones on uneven time steps")
    t = uneven_time(10.3 / 1.25e6, 0.5e-9, 2e-9, seed=1)
    v = 0.3 + 0.1 * np.sin(2 * np.pi * 1.25e6 * t + 0.4) + 0.02 * np.cos(2 * np.pi * 5e6 * t + 1.1)
    v = v + 0.5 * (t < 0.2e-6)
    amplitudes = tone_amplitudes(t, v, [5e6, 1.25e6])
    assert amplitudes == pytest.approx([0.02, 0.1], rel=2e-3)


def test_tone_amplitudes_given_period():
    print("fitting 2 and 3 MHz tones over a given 1 us period")
    t = uneven_time(5.5e-6, 0.5e-9, 2e-9, seed=2)
    v = 0.05 * np.sin(2 * np.pi * 2e6 * t) + 0.15 * np.sin(2 * np.pi * 3e6 * t + 2.0)
    assert tone_amplitudes(t, v, [2e6, 3e6], cycles_of=1e-6) == pytest.approx([0.05, 0.15], rel=2e-3)
    with pytest.raises(ValueError, match="3e\\+06 Hz does not make a whole number of cycles"):
        tone_amplitudes(t, v, [2e6, 3e6])


def test_tone_amplitudes_bad_record_fails():
    print("expecting a short record and a time step backwards to fail")
    t = uneven_time(0.5e-6, 0.5e-9, 2e-9, seed=3)
    v = np.sin(2 * np.pi * 1.25e6 * t)
    with pytest.raises(ValueError, match="shorter than one common period"):
        tone_amplitudes(t, v, [1.25e6, 5e6])
    t[100], t[101] = t[101], t[100]
    with pytest.raises(ValueError, match="not strictly increasing at index 101"):
        tone_amplitudes(t, v, [5e6])


def test_thd_of_known_harmonics():
    # A strong 2nd harmonic in the first 10 of 30 periods must fall outside the last 20.
    print("measuring THD of a 5 MHz tone with known 2nd and 3rd harmonics")
    f0 = 5e6
    t = uneven_time(30 / f0, 0.5e-9, 2e-9, seed=4)
    phase = 2 * np.pi * f0 * t
    v = 1.2 + 10e-3 * np.sin(phase) + 0.1e-3 * np.sin(2 * phase + 0.7) + 0.08e-3 * np.sin(3 * phase - 1.3)
    v = v + 2e-3 * np.sin(2 * phase) * (t < 10 / f0)
    expected = 10 * math.log10((0.1e-3 ** 2 + 0.08e-3 ** 2) / 10e-3 ** 2)
    assert thd_db(t, v, f0) == pytest.approx(expected, abs=0.2)
    assert thd_db(t, v, f0, harmonics=2) == pytest.approx(-40.0, abs=0.2)

    # HD3 sits 1.9 dB under HD2, so a swapped order shows
    print("measuring HD2 and HD3 of the same tone")
    assert harmonic_db(t, v, f0, 2) == pytest.approx(-40.0, abs=0.2)
    assert harmonic_db(t, v, f0, 3) == pytest.approx(20 * math.log10(0.08e-3 / 10e-3), abs=0.2)


def test_thd_short_record_fails():
    print("expecting THD of less than one period to fail")
    t = uneven_time(0.15e-6, 0.5e-9, 2e-9, seed=5)
    with pytest.raises(ValueError, match="shorter than one common period"):
        thd_db(t, np.sin(2 * np.pi * 5e6 * t), 5e6)


def test_harmonic_of_bad_input_fails():
    print("expecting a harmonic of order 1, of a short record and of a flat record to fail")
    f0 = 5e6
    t = uneven_time(30 / f0, 0.5e-9, 2e-9, seed=8)
    with pytest.raises(ValueError, match="order must be an integer of at least 2"):
        harmonic_db(t, np.sin(2 * np.pi * f0 * t), f0, 1)
    short = uneven_time(0.15e-6, 0.5e-9, 2e-9, seed=9)
    with pytest.raises(ValueError, match="shorter than one common period"):
        harmonic_db(short, np.sin(2 * np.pi * f0 * short), f0, 2)
    with pytest.raises(ValueError, match="no fundamental"):
        harmonic_db(t, np.full(t.size, 1.2), f0, 2)


def test_rejection_of_two_tones():
    print("measuring 5 MHz against 1.25 MHz rejection")
    t = uneven_time(12 / 1.25e6, 0.5e-9, 2e-9, seed=6)
    v = 0.5 * np.sin(2 * np.pi * 5e6 * t) + 0.1 * np.sin(2 * np.pi * 1.25e6 * t + 0.3)
    assert rejection_db(t, v, 5e6, 1.25e6) == pytest.approx(20 * math.log10(5), abs=0.02)
    assert rejection_db(t, v, 1.25e6, 5e6) == pytest.approx(-20 * math.log10(5), abs=0.02)


# Step response

def settling_history(t, level):
    """A start-up transient that has died out well before 1 us."""
    return level - 0.1 * np.exp(-t / 50e-9)


def rise_and_decay(t, t_step, rise, fall):
    elapsed = np.clip(t - t_step, 0, None)
    return np.exp(-elapsed / fall) - np.exp(-elapsed / rise)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_residual(sign):
    print(f"measuring the residual of a {'rising' if sign > 0 else 'falling'} decaying step")
    t = uneven_time(4e-6, 0.5e-9, 2e-9, seed=7)
    v = settling_history(t, 0.7) + sign * 20e-3 * rise_and_decay(t, 1e-6, 5e-9, 0.5e-6)

    # peak of the difference of two exponentials, then its value 1.5 us after the step
    peak_time = math.log(100) * 5e-9 * 0.5e-6 / (0.5e-6 - 5e-9)
    peak = math.exp(-peak_time / 0.5e-6) - math.exp(-peak_time / 5e-9)
    expected = 100 * (math.exp(-3) - math.exp(-300)) / peak
    assert step_residual_pct(t, v, 1e-6) == pytest.approx(expected, rel=2e-3)


def test_step_residual_bad_record_fails():
    print("expecting a short record and a flat record to fail")
    t = uneven_time(2.5e-6, 0.5e-9, 2e-9, seed=8)
    v = settling_history(t, 0.7) + 20e-3 * (t >= 1e-6)
    with pytest.raises(ValueError, match="before the window end"):
        step_residual_pct(t, v, 1e-6)
    with pytest.raises(ValueError, match="peak is zero"):
        step_residual_pct(t, np.full(t.size, 0.7), 0.5e-6, window=(1.0e-6, 1.5e-6))


def second_order_step(t, t_step, initial, swing, damping, natural):
    """Unit-step response of a second-order low-pass, scaled and delayed."""
    elapsed = np.clip(t - t_step, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * elapsed)
    shape = 1 - decay * (np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return initial + swing * shape


@pytest.mark.parametrize("swing", [20e-3, -20e-3])
def test_overshoot_of_second_order(swing):
    print(f"measuring overshoot of a {swing * 1e3:+.0f} mV step, damping 0.5")
    t = uneven_time(3e-6, 0.05e-9, 0.3e-9, seed=9)
    v = settling_history(t, 0.5) + second_order_step(t, 1e-6, 0.0, swing, 0.5, 2 * np.pi * 20e6)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert overshoot_pct(t, v, 1e-6, 3e-6) == pytest.approx(expected, abs=0.1)


def test_overshoot_of_first_order_is_zero():
    print("measuring overshoot of a first-order step")
    t = uneven_time(3e-6, 0.5e-9, 2e-9, seed=10)
    v = 0.5 - 20e-3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 50e-9))
    assert overshoot_pct(t, v, 1e-6, 3e-6) == 0.0


def test_overshoot_bad_input_fails():
    print("expecting no step and a late t_final to fail")
    t = uneven_time(3e-6, 0.5e-9, 2e-9, seed=11)
    with pytest.raises(ValueError, match="no step"):
        overshoot_pct(t, np.full(t.size, 0.5), 1e-6, 3e-6)
    with pytest.raises(ValueError, match="within the record"):
        overshoot_pct(t, np.full(t.size, 0.5), 1e-6, 4e-6)


# Peak-to-peak

def test_peak_to_peak_of_tone_and_ramp():
    # The ramp's ends fall between samples, so only the interpolated edges give its exact span.
    print("measuring a 3 mV, 41.5 MHz tone and a ramp over part of a record")
    t = uneven_time(3e-6, 0.05e-9, 0.3e-9, seed=13)
    tone = 0.7 + 3e-3 * np.sin(2 * np.pi * 41.5e6 * t)
    assert peak_to_peak(t, tone, 2e-6, 3e-6) == pytest.approx(6e-3, rel=1e-3)
    assert peak_to_peak(t, -2e3 * t, 1.00001e-6, 1.50003e-6) == pytest.approx(2e3 * 0.50002e-6, rel=1e-9)


def test_peak_to_peak_bad_window_fails():
    print("expecting a window past the record end and a reversed window to fail")
    t = uneven_time(3e-6, 0.5e-9, 2e-9, seed=14)
    v = np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(ValueError, match="not an ascending span within the record"):
        peak_to_peak(t, v, 2.5e-6, 3.5e-6)
    with pytest.raises(ValueError, match="not an ascending span"):
        peak_to_peak(t, v, 2e-6, 1e-6)


# Swing frequency

def test_swing_frequency_of_clipped_tone():
    # A clipped, offset swing still crosses its own mean once upwards each period.
    print("measuring the frequency of a clipped 31.3 MHz swing on an offset")
    t = uneven_time(5e-6, 0.2e-9, 1e-9, seed=15)
    v = 0.2 + np.clip(np.sin(2 * np.pi * 31.3e6 * t), -0.1, 1.0)
    assert swing_frequency(t, v, 4e-6, 5e-6) == pytest.approx(31.3e6, rel=2e-3)


def test_swing_frequency_bad_input_fails():
    print("expecting a settled record and a window past the end to fail")
    t = uneven_time(3e-6, 0.5e-9, 2e-9, seed=16)
    slow = np.sin(2 * np.pi * 1.2e6 * t)
    with pytest.raises(ValueError, match="too few for two periods"):
        swing_frequency(t, slow, 2e-6, 3e-6)
    with pytest.raises(ValueError, match="not an ascending span"):
        swing_frequency(t, slow, 2.5e-6, 3.5e-6)


# Settling time

def bias_after_ramp(t, final, start, relative_error):
    """A ramp to 1 ms, then an exponential approach (5 us) to final."""
    ramp = final * t / start
    approach = final * (1 + relative_error * np.exp(-np.clip(t - start, 0, None) / 5e-6))
    return np.where(t < start, ramp, approach)


@pytest.mark.parametrize("final, relative_error, expected", [
    (2e-6, 0.5, 5e-6 * math.log(25)),
    (-2e-6, -1.0, 5e-6 * math.log(50)),
    (2e-6, 0.01, 0.0),
])
def test_settle_time(final, relative_error, expected):
    print(f"settling to {final * 1e6:+.0f} uA from {relative_error:+.0%} away")
    t = uneven_time(1.2e-3, 20e-9, 200e-9, seed=12)
    x = bias_after_ramp(t, final, 1e-3, relative_error)
    assert settle_time(t, x, 1e-3) == pytest.approx(expected, rel=5e-3, abs=1e-9)


def test_settle_time_bad_input_fails():
    print("expecting a zero final value and a late start to fail")
    t = uneven_time(1.2e-3, 20e-9, 200e-9, seed=13)
    with pytest.raises(ValueError, match="final value is zero"):
        settle_time(t, t[-1] - t, 1e-3)
    with pytest.raises(ValueError, match="outside the record"):
        settle_time(t, bias_after_ramp(t, 2e-6, 1e-3, 0.5), 1.5e-3)


# Worst value

@pytest.mark.parametrize("values, low, high, expected", [
    ([1.30, 1.25, 1.40], 1.1985, None, 1.25),
    ([1.30, 1.55, 1.40], None, 1.6215, 1.55),
    ([4.0, -6.0, 7.5], -5, 5, 7.5),
    ([4.0, -6.5, 5.5], -5, 5, -6.5),
    ([1.0, -4.0, 3.0], -5, 5, -4.0),
    ([-4.0, 4.0], -5, 5, -4.0),
])
def test_worst_in_every_order(values, low, high, expected):
    print(f"picking the worst of {values} against ({low}, {high})")
    for order in itertools.permutations(values):
        assert worst(order, low=low, high=high) == expected


def test_worst_bad_input_fails():
    print("expecting no bound, no values and a NaN to fail")
    with pytest.raises(ValueError, match="low or a high bound"):
        worst([1.0, 2.0])
    with pytest.raises(ValueError, match="empty"):
        worst([], low=0)
    with pytest.raises(ValueError, match="NaN"):
        worst([1.0, float("nan")], high=2)
