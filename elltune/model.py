# Model parameter measurement

import cmath
import math

import numpy as np

from elltune.measure import _vector

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15

# With tau_c = 0 the model's z current is alpha (I1 P - I2) and its small-signal ratio to the x current is
# alpha (1 + P) / 2, where P = 1 / (1 + j w tau_p). That phase is deepest at w tau_p = sqrt(2).
DEEPEST_MIRROR_LAG = math.atan(math.sqrt(0.5)) - math.atan(math.sqrt(2))

PARAMETERS = ("alpha", "kloop", "beta", "gamma", "tau_c", "q_c", "tau_p", "q_p", "tau_y", "q_y", "tau_x",
              "q_x", "vx0", "rz", "rw", "vw0", "cx", "cz", "cw", "vib", "rib", "via", "ria", "idd", "isource",
              "ksink", "ztop", "zbottom", "wtop", "wbottom")

# A port's current has left its range where it moves this far from its value at the operating point
RANGE_TOLERANCE = 0.02


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite ({value!r})")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return number


def _complex(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a complex number, not {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} is not finite ({value!r})")
    return number


def _samples(values, name):
    return _vector(values, name)


def thermal_voltage(temp_c):
    """kT/q in V at temp_c in degrees Celsius."""
    kelvin = _number(temp_c, "temp_c") + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"{temp_c!r} C is below absolute zero")
    return BOLTZMANN_EV * kelvin


def line_fit(x, y):
    """Least-squares intercept and slope of y against x."""
    x = _samples(x, "x")
    y = _samples(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if np.unique(x).size < 2:
        raise ValueError("a line needs at least two distinct x values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def rx_error_pct(rx, ib, temp_c):
    """x-terminal resistance against VT/2IB, in %."""
    law = thermal_voltage(temp_c) / (2 * _positive(ib, "ib"))
    return 100 * (_positive(rx, "rx") / law - 1)


def admittance(current, voltage):
    """Current into a port over the voltage across it."""
    voltage = _complex(voltage, "voltage")
    if voltage == 0:
        raise ValueError("the port voltage is zero, so its admittance is undefined")
    return _complex(current, "current") / voltage


def output_resistance(port_admittance):
    """1 / Re(Y) of a port admittance taken well below its poles."""
    conductance = _complex(port_admittance, "admittance").real
    if conductance <= 0:
        raise ValueError(f"the port conductance is {conductance:.6g} S, so it has no positive resistance")
    return 1 / conductance


def node_capacitance(port_admittance, frequency):
    """Im(Y) / w, which is negative where the port looks inductive."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    return _complex(port_admittance, "admittance").imag / omega


def core_ratio(i_z, i_x, v_x, c_x, frequency):
    """z current over the x current less what charges c_x, both into their pins."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    core = _complex(i_x, "i_x") - 1j * omega * _number(c_x, "c_x") * _complex(v_x, "v_x")
    if core == 0:
        raise ValueError("the x core current is zero, so the ratio is undefined")
    return _complex(i_z, "i_z") / core


def lag(ratio, frequency):
    """Phase in degrees and the delay in s of a complex ratio at frequency (a lag is a positive delay)."""
    ratio = _complex(ratio, "ratio")
    if ratio.real <= 0:
        raise ValueError(f"the ratio {ratio:.6g} has a non-positive real part, so its phase is no small lag")
    phase = math.atan2(ratio.imag, ratio.real)
    return math.degrees(phase), -phase / (2 * math.pi * _positive(frequency, "frequency"))


def mirror_lag(delay, frequency):
    """tau_p that gives the model's alpha the delay at frequency, with tau_c = 0."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    phase = -omega * _number(delay, "delay")
    if phase > 0:
        raise ValueError(f"alpha leads by {math.degrees(phase):.4g} degrees, which a lag in the z mirror cannot give")
    if phase <= DEEPEST_MIRROR_LAG:
        raise ValueError(f"alpha lags by {-math.degrees(phase):.4g} degrees, beyond the "
                         f"{-math.degrees(DEEPEST_MIRROR_LAG):.4g} degrees that one half lagged alone can give")
    if phase == 0:
        return 0.0

    # bisect on w tau_p below sqrt(2), where the phase falls monotonically
    low, high = 0.0, math.sqrt(2)
    for _ in range(100):
        middle = (low + high) / 2
        if math.atan(middle / 2) - math.atan(middle) > phase:
            low = middle
        else:
            high = middle
    return (low + high) / 2 / omega


def loop_bias(rx, ib, temp_c):
    """kloop = VT / (2 IB Rx), the loop halves' bias against 2IB that gives the measured Rx."""
    return thermal_voltage(temp_c) / (2 * _positive(ib, "ib") * _positive(rx, "rx"))


def follower_lag(ratio, frequency):
    """One-pole time constant of a gain whose phase at frequency is that of ratio."""
    ratio = _complex(ratio, "ratio")
    if ratio.real <= 0:
        raise ValueError(f"the ratio {ratio:.6g} has a non-positive real part, so its phase is no small lag")
    if ratio.imag > 0:
        raise ValueError(f"the ratio {ratio:.6g} leads, which a one-pole lag cannot give")
    return -ratio.imag / ratio.real / (2 * math.pi * _positive(frequency, "frequency"))


def bias_law(currents, lags):
    """Fit lag = tau + q / IB with tau and q at least zero, by least squares; returns (tau, q)."""
    currents = _samples(currents, "currents")
    lags = _samples(lags, "lags")
    if currents.size != lags.size:
        raise ValueError(f"{currents.size} currents but {lags.size} lags")
    if currents.size < 2 or np.unique(currents).size < 2:
        raise ValueError("a bias law needs lags at two or more distinct currents")
    if np.any(currents <= 0):
        raise ValueError("every bias current must be positive")
    if np.any(lags < 0):
        raise ValueError("every lag must be at least zero")
    inverse = 1 / currents
    q, tau = np.polyfit(inverse, lags, 1)
    if tau < 0:
        tau, q = 0.0, float(np.dot(inverse, lags) / np.dot(inverse, inverse))
    elif q < 0:
        tau, q = float(np.mean(lags)), 0.0
    return float(tau), float(q)


def alpha_shape(tau_p, tau_c, frequency):
    """The model's small-signal z over x current, over alpha: (1 + (1 + s tau_c) / (1 + s tau_p)) / (2 + s tau_c)."""
    s = 2j * math.pi * _positive(frequency, "frequency")
    tau_p = _number(tau_p, "tau_p")
    tau_c = _number(tau_c, "tau_c")
    return (1 + (1 + s * tau_c) / (1 + s * tau_p)) / (2 + s * tau_c)


def mirror_lag_with_copy(delay, frequency, tau_c):
    """tau_p that gives the model's alpha the delay at frequency, with the copy lagged by tau_c."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    target = -omega * _number(delay, "delay")
    if _number(tau_c, "tau_c") < 0:
        raise ValueError(f"tau_c must be at least zero, not {tau_c!r}")

    def phase(tau_p):
        return cmath.phase(alpha_shape(tau_p, tau_c, frequency))

    # Walk out to the deepest phase, then bisect on the falling branch
    steps = [0.0] + [10 ** (k / 50) / omega for k in range(-200, 151)]
    deepest = min(range(len(steps)), key=lambda index: phase(steps[index]))
    if target > phase(0.0):
        raise ValueError(f"alpha lags by {-math.degrees(target):.4g} degrees, less than the "
                         f"{-math.degrees(phase(0.0)):.4g} degrees that the copy lag alone gives")
    if target < phase(steps[deepest]):
        raise ValueError(f"alpha lags by {-math.degrees(target):.4g} degrees, beyond the "
                         f"{-math.degrees(phase(steps[deepest])):.4g} degrees that the mirror can add")
    low, high = 0.0, steps[deepest]
    for _ in range(100):
        middle = (low + high) / 2
        if phase(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def copy_lag_for(target_db, tried):
    """tau_c whose HD2 meets target_db, by a secant on the linear HD2 through two tried (tau_c, HD2 dB) pairs."""
    if len(tried) != 2:
        raise ValueError(f"two tried pairs are needed, not {len(tried)}")
    (tau_0, db_0), (tau_1, db_1) = ((_number(t, "tau_c"), _number(d, "HD2")) for t, d in tried)
    amplitude_0, amplitude_1 = 10 ** (db_0 / 20), 10 ** (db_1 / 20)
    if tau_1 == tau_0 or amplitude_1 == amplitude_0:
        raise ValueError("the two tries give no slope of HD2 against tau_c")
    slope = (amplitude_1 - amplitude_0) / (tau_1 - tau_0)
    tau = tau_0 + (10 ** (_number(target_db, "target_db") / 20) - amplitude_0) / slope
    if tau < 0:
        raise ValueError(f"HD2 of {target_db:.4g} dB needs a negative tau_c ({tau:.4g} s)")
    return tau


def half_limits(z_current, alpha):
    """Largest source and sink half currents, from the z current (into the pin) over a wide x sweep, over alpha."""
    z_current = _samples(z_current, "z_current")
    alpha = _positive(alpha, "alpha")
    source = float(np.max(-z_current)) / alpha
    sink = float(np.max(z_current)) / alpha
    if source <= 0 or sink <= 0:
        raise ValueError("the x sweep must drive the z current both ways to give the limit of each half")
    return source, sink


def range_edge(voltage, current, tolerance=RANGE_TOLERANCE):
    """Last voltage of a sweep that starts at the operating point before the current leaves its range."""
    voltage = _samples(voltage, "voltage")
    current = _samples(current, "current")
    if voltage.size != current.size:
        raise ValueError(f"voltage has {voltage.size} points but current has {current.size}")
    if voltage.size < 2:
        raise ValueError("a range needs a sweep of at least two points")
    if current[0] == 0:
        raise ValueError("the current is zero at the operating point, so its range is undefined")
    outside = np.nonzero(np.abs(current - current[0]) > _positive(tolerance, "tolerance") * abs(current[0]))[0]
    if outside.size == 0:
        return float(voltage[-1])
    if outside[0] == 0:
        raise ValueError("the current leaves its range at the first point")
    return float(voltage[outside[0] - 1])


def follower_range(z, w, low, high):
    """Lowest and highest w while z stays within low to high."""
    z = _samples(z, "z")
    w = _samples(w, "w")
    if z.size != w.size:
        raise ValueError(f"z has {z.size} points but w has {w.size}")
    inside = (z >= _number(low, "low")) & (z <= _number(high, "high"))
    if not np.any(inside):
        raise ValueError(f"no point of the sweep lies within {low:.4g} to {high:.4g} V")
    return float(np.min(w[inside])), float(np.max(w[inside]))


def offset(v_out, gain, v_in):
    """Output level less gain times the input level."""
    return _number(v_out, "v_out") - _number(gain, "gain") * _number(v_in, "v_in")


def error_pct(value, reference):
    """100 (value / reference - 1)."""
    reference = _number(reference, "reference")
    if reference == 0:
        raise ValueError("the reference is zero")
    return 100 * (_number(value, "value") / reference - 1)


def signed_worst(values):
    """The value of largest magnitude, with its sign. A tie goes to the lower value."""
    values = [_number(value, "value") for value in values]
    if not values:
        raise ValueError("signed_worst was given an empty list")
    return max(values, key=lambda value: (abs(value), -value))


def parameter_lines(parameters, notes):
    """The .param lines of the model, headed by comment lines."""
    names = set(parameters)
    missing = [name for name in PARAMETERS if name not in names]
    unknown = sorted(names - set(PARAMETERS))
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{', '.join(unknown)} is no parameter of the model")
    lines = [f"* {note}" for note in notes]
    for name in PARAMETERS:
        value = _number(parameters[name], name)
        lines.append(f".param model_{name}={value:.8g}")
    return "\n".join(lines) + "\n"
