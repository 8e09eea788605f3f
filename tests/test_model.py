# Model parameter tests

import cmath
import math

import numpy as np
import pytest

from elltune.model import (PARAMETERS, admittance, alpha_shape, bias_law, copy_lag_for, core_ratio, error_pct,
                           follower_lag, follower_range, half_limits, lag, line_fit, loop_bias, mirror_lag,
                           mirror_lag_with_copy, node_capacitance, offset, output_resistance, parameter_lines,
                           range_edge, rx_error_pct, signed_worst, thermal_voltage)

F0 = 4.82e6
OMEGA = 2 * math.pi * F0


def model_alpha_ratio(tau_p, frequency):
    """alpha (1 + P) / 2 of the model with tau_c = 0, divided by alpha."""
    mirror = 1 / (1 + 2j * math.pi * frequency * tau_p)
    return (1 + mirror) / 2


# Thermal voltage

def test_thermal_voltage_at_room_temperature():
    print("kT/q at 27 C and at -20 C")
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert thermal_voltage(-20) == pytest.approx(0.021814, rel=1e-4)


@pytest.mark.parametrize("temp", ["warm", None, float("nan"), -300])
def test_thermal_voltage_refuses_bad_temperature(temp):
    print(f"refusing the temperature {temp!r}")
    with pytest.raises(ValueError):
        thermal_voltage(temp)


# Line fit

def test_line_fit_of_pin_drop():
    print("fitting a pin drop of 0.79 V plus 254 kohm")
    currents = [0.76e-6, 1.2e-6, 1.8e-6, 2.42e-6]
    drops = [0.79 + 254e3 * current for current in currents]
    intercept, slope = line_fit(currents, drops)
    assert intercept == pytest.approx(0.79, rel=1e-9)
    assert slope == pytest.approx(254e3, rel=1e-9)


def test_line_fit_keeps_the_sign_of_a_falling_line():
    print("fitting a falling line, whose slope must stay negative")
    intercept, slope = line_fit([-20e-9, 20e-9], [1.2 + 20e-9 * 9.6e3, 1.2 - 20e-9 * 9.6e3])
    assert slope == pytest.approx(-9.6e3, rel=1e-9)
    assert intercept == pytest.approx(1.2, rel=1e-12)


@pytest.mark.parametrize("x, y, message", [
    ([1e-6], [0.9], "two distinct"),
    ([1e-6, 1e-6], [0.9, 1.0], "two distinct"),
    ([1e-6, 2e-6], [0.9], "points"),
    ([1e-6, 2e-6], [0.9, float("nan")], "NaN"),
    ([[1e-6, 2e-6]], [[0.9, 1.0]], "one-dimensional"),
])
def test_line_fit_refuses_too_little_or_garbled_data(x, y, message):
    print(f"refusing x = {x!r}, y = {y!r}")
    with pytest.raises(ValueError, match=message):
        line_fit(x, y)


def test_line_fit_refuses_text():
    print("refusing a field that is no number")
    with pytest.raises(ValueError):
        line_fit([1e-6, "2e-6x"], [0.9, 1.0])


# Rx against its law

def test_rx_error_against_the_law():
    print("Rx 5% above VT/2IB at 27 C reads +5%, 5% below reads -5%")
    law = thermal_voltage(27) / (2 * 1.38e-6)
    assert rx_error_pct(1.05 * law, 1.38e-6, 27) == pytest.approx(5.0, abs=1e-9)
    assert rx_error_pct(0.95 * law, 1.38e-6, 27) == pytest.approx(-5.0, abs=1e-9)


def test_rx_error_uses_twice_ib():
    print("the law is VT/2IB, not VT/IB")
    assert rx_error_pct(9.371e3, 1.38e-6, 27) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("rx, ib", [(9e3, 0), (9e3, -1e-6), (0, 1e-6), (float("inf"), 1e-6), ("9k", 1e-6)])
def test_rx_error_refuses_bad_values(rx, ib):
    print(f"refusing Rx {rx!r} at IB {ib!r}")
    with pytest.raises(ValueError):
        rx_error_pct(rx, ib, 27)


# Port admittance, resistance and capacitance

def test_admittance_is_current_over_voltage():
    print("1 A into a port at 1250 V is 0.8 mS")
    assert admittance(1, 1250) == pytest.approx(0.8e-3)
    assert admittance(-2, 1250) == pytest.approx(-1.6e-3)


def test_admittance_refuses_zero_voltage():
    print("refusing a port that does not move")
    with pytest.raises(ValueError, match="zero"):
        admittance(1, 0)


def test_output_resistance_of_a_port():
    print("a 1.25 kohm port with 97 fF across it")
    port = 1 / 1250 + 1j * OMEGA * 97e-15
    assert output_resistance(port) == pytest.approx(1250, rel=1e-12)


@pytest.mark.parametrize("port", [-1e-3, 0, 1j * 1e-6, "1m"])
def test_output_resistance_refuses_no_positive_conductance(port):
    print(f"refusing the admittance {port!r}")
    with pytest.raises(ValueError):
        output_resistance(port)


def test_node_capacitance_of_a_capacitor():
    print("22 fF at f0 reads 22 fF")
    port = 1 / 55e6 + 1j * OMEGA * 22e-15
    assert node_capacitance(port, F0) == pytest.approx(22e-15, rel=1e-12)


def test_node_capacitance_of_an_inductive_port_is_negative():
    print("an inductive port reads a negative capacitance")
    port = 1 / (9.7e3 * (1 + 1j * OMEGA * 0.87e-9))
    assert node_capacitance(port, F0) < 0


@pytest.mark.parametrize("frequency", [0, -5e6, float("nan")])
def test_node_capacitance_refuses_bad_frequency(frequency):
    print(f"refusing the frequency {frequency!r}")
    with pytest.raises(ValueError):
        node_capacitance(1j * 1e-6, frequency)


# Ratio against the x core current

def test_core_ratio_removes_the_x_capacitance():
    print("a conveyor with 200 fF on x and a 2 ns lag in alpha")
    conductance = 1 / 9.6e3
    capacitance = 200e-15
    v_x = 1 / (conductance + 1j * OMEGA * capacitance)
    i_z = 1.5 * conductance * v_x * cmath.exp(-1j * OMEGA * 2e-9)
    ratio = core_ratio(i_z, 1, v_x, capacitance, F0)
    assert abs(ratio) == pytest.approx(1.5, rel=1e-9)
    assert lag(ratio, F0)[1] == pytest.approx(2e-9, rel=1e-6)

    # the pins alone show the capacitor's lag as well
    assert lag(core_ratio(i_z, 1, v_x, 0, F0), F0)[1] > 2.5e-9


def test_core_ratio_takes_an_inductive_port_into_the_lag():
    print("a negative x capacitance moves the port's lead into alpha")
    v_x = 9.7e3 * (1 + 1j * OMEGA * 0.87e-9)
    i_z = 1.5 * cmath.exp(-1j * OMEGA * 1.6e-9)
    capacitance = node_capacitance(1 / v_x, F0)
    delay = lag(core_ratio(i_z, 1, v_x, capacitance, F0), F0)[1]
    assert delay == pytest.approx(1.6e-9 + 0.87e-9, rel=2e-3)


def test_core_ratio_refuses_zero_core_current():
    print("refusing an x core current of zero")
    with pytest.raises(ValueError, match="zero"):
        core_ratio(1.5, 0, 1e4, 0, F0)


# Lag

def test_lag_of_a_delay():
    print("a 2 ns delay at 4.82 MHz lags by 3.47 degrees")
    phase, delay = lag(1.5 * cmath.exp(-1j * OMEGA * 2e-9), F0)
    assert phase == pytest.approx(-360 * F0 * 2e-9, rel=1e-9)
    assert delay == pytest.approx(2e-9, rel=1e-9)


def test_lag_of_a_lead_is_negative():
    print("a lead gives a negative delay")
    assert lag(1.5 * cmath.exp(1j * OMEGA * 1e-9), F0)[1] == pytest.approx(-1e-9, rel=1e-9)


@pytest.mark.parametrize("ratio", [-1.5, 0, -1.5 + 0.1j, "fast"])
def test_lag_refuses_a_reversed_ratio(ratio):
    print(f"refusing the ratio {ratio!r}")
    with pytest.raises(ValueError):
        lag(ratio, F0)


# Lag of the z mirror

@pytest.mark.parametrize("tau_p", [1e-9, 5e-9, 20e-9])
def test_mirror_lag_inverts_the_model(tau_p):
    print(f"tau_p of {tau_p * 1e9:g} ns comes back from the model's own lag")
    delay = lag(model_alpha_ratio(tau_p, F0), F0)[1]
    assert mirror_lag(delay, F0) == pytest.approx(tau_p, rel=1e-9)


def test_mirror_lag_is_twice_a_small_lag():
    print("one half lagged alone needs twice the lag of alpha")
    assert mirror_lag(1e-10, F0) == pytest.approx(2e-10, rel=1e-3)


def test_mirror_lag_of_no_lag():
    print("no lag, no tau_p")
    assert mirror_lag(0, F0) == 0


@pytest.mark.parametrize("delay, message", [(-1e-9, "leads"), (12e-9, "beyond"), (float("nan"), "finite"),
                                            ("2n", "number")])
def test_mirror_lag_refuses_what_the_model_cannot_give(delay, message):
    print(f"refusing the delay {delay!r}")
    with pytest.raises(ValueError, match=message):
        mirror_lag(delay, F0)


# Offset and error

def test_offset_of_the_x_terminal():
    print("x at 1.22836 V on y at 1.22797 V with beta 0.99756")
    assert offset(1.22836, 0.99756, 1.22797) == pytest.approx(1.22836 - 0.99756 * 1.22797, abs=1e-12)
    assert offset(1.22, 1, 1.23) == pytest.approx(-0.01, abs=1e-12)


def test_offset_refuses_garbled_input():
    print("refusing a level that is no number")
    with pytest.raises(ValueError):
        offset("1.2 V", 1, 1.2)


def test_error_pct_is_signed():
    print("4.9 against 5 is -2%, 5.1 is +2%")
    assert error_pct(4.9, 5) == pytest.approx(-2.0)
    assert error_pct(5.1, 5) == pytest.approx(2.0)


@pytest.mark.parametrize("value, reference", [(5, 0), (float("nan"), 5), (5, None)])
def test_error_pct_refuses_bad_input(value, reference):
    print(f"refusing {value!r} against {reference!r}")
    with pytest.raises(ValueError):
        error_pct(value, reference)


# Worst of the codes

@pytest.mark.parametrize("values, expected", [
    ([1.2, -2.5, 0.3], -2.5),
    ([0.3, -2.5, 1.2], -2.5),
    ([-1.0, 2.5, 0.3], 2.5),
    ([0.3, 2.5, -1.0], 2.5),
    ([2.0, -2.0], -2.0),
    ([-2.0, 2.0], -2.0),
])
def test_signed_worst_in_either_order(values, expected):
    print(f"the worst of {values} is {expected}")
    assert signed_worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, "high"]])
def test_signed_worst_refuses_bad_lists(values):
    print(f"refusing {values!r}")
    with pytest.raises(ValueError):
        signed_worst(values)


# Parameter file

def every_parameter():
    return {name: float(index + 1) for index, name in enumerate(PARAMETERS)}


def test_parameter_lines_hold_every_parameter():
    print("writing every parameter under its comment lines")
    text = parameter_lines(every_parameter(), ["Written by a test", "corner tt"])
    lines = text.splitlines()
    assert lines[:2] == ["* Written by a test", "* corner tt"]
    assert lines[2] == ".param model_alpha=1"
    assert len(lines) == 2 + len(PARAMETERS)
    assert f".param model_idd={PARAMETERS.index('idd') + 1}" in lines
    assert f".param model_wbottom={len(PARAMETERS)}" in lines


def test_parameter_lines_keep_small_values():
    print("a 5 ns tau_p keeps its digits")
    parameters = every_parameter()
    parameters["tau_p"] = 4.9898e-9
    assert ".param model_tau_p=4.9898e-09" in parameter_lines(parameters, []).splitlines()


def test_parameter_lines_refuse_a_missing_parameter():
    print("refusing a set without tau_p")
    parameters = every_parameter()
    del parameters["tau_p"]
    with pytest.raises(ValueError, match="tau_p"):
        parameter_lines(parameters, [])


def test_parameter_lines_refuse_an_unknown_parameter():
    print("refusing a parameter the model does not have")
    parameters = every_parameter()
    parameters["rx"] = 9.6e3
    with pytest.raises(ValueError, match="rx"):
        parameter_lines(parameters, [])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "fast", None])
def test_parameter_lines_refuse_a_garbled_value(value):
    print(f"refusing alpha = {value!r}")
    parameters = every_parameter()
    parameters["alpha"] = value
    with pytest.raises(ValueError, match="alpha"):
        parameter_lines(parameters, [])


def test_loop_bias_from_rx():
    print("kloop of an Rx 3.5% above VT/2IB")
    vt = thermal_voltage(27)
    assert loop_bias(1.035 * vt / (2 * 1.38e-6), 1.38e-6, 27) == pytest.approx(1 / 1.035, rel=1e-9)
    assert loop_bias(vt / (2 * 1e-6), 1e-6, 27) == pytest.approx(1, rel=1e-9)


def test_loop_bias_refuses_zero_current():
    print("refusing IB = 0")
    with pytest.raises(ValueError):
        loop_bias(10e3, 0, 27)


def test_follower_lag_of_one_pole():
    print("one pole of 3 ns at 5 MHz")
    omega = 2 * math.pi * 5e6
    assert follower_lag(1 / (1 + 1j * omega * 3e-9), 5e6) == pytest.approx(3e-9, rel=1e-9)


def test_follower_lag_refuses_a_lead():
    print("refusing a leading gain")
    with pytest.raises(ValueError, match="leads"):
        follower_lag(1 + 0.1j, 5e6)


def test_bias_law_recovers_both_terms():
    print("fitting 2 ns + 4 fC / IB")
    currents = [0.78e-6, 1.38e-6, 2.57e-6]
    lags = [2e-9 + 4e-15 / current for current in currents]
    tau, q = bias_law(currents, lags)
    assert tau == pytest.approx(2e-9, rel=1e-6)
    assert q == pytest.approx(4e-15, rel=1e-6)
    assert bias_law(currents[::-1], lags[::-1]) == pytest.approx((tau, q), rel=1e-9)


def test_bias_law_keeps_terms_positive():
    print("lags that fall faster than 1/IB keep tau at zero, lags that rise keep q at zero")
    tau, q = bias_law([1e-6, 2e-6], [4e-9, 1e-9])
    assert tau == 0 and q > 0
    tau, q = bias_law([1e-6, 2e-6], [1e-9, 2e-9])
    assert q == 0 and tau == pytest.approx(1.5e-9)


def test_bias_law_refuses_one_current():
    print("refusing lags at one current")
    with pytest.raises(ValueError, match="distinct"):
        bias_law([1e-6, 1e-6], [1e-9, 1e-9])
    with pytest.raises(ValueError):
        bias_law([1e-6, "garbled"], [1e-9, 1e-9])


def test_alpha_shape_without_lags_is_one():
    print("alpha's shape is 1 with no lag")
    assert alpha_shape(0, 0, 5e6) == pytest.approx(1)


def test_mirror_lag_with_copy_inverts_the_shape():
    print("recovering tau_p = 3 ns beside a 12 ns copy lag")
    omega = 2 * math.pi * 5e6
    delay = -cmath.phase(alpha_shape(3e-9, 12e-9, 5e6)) / omega
    assert mirror_lag_with_copy(delay, 5e6, 12e-9) == pytest.approx(3e-9, rel=1e-6)
    assert mirror_lag_with_copy(delay, 5e6, 0) > 1.02 * 3e-9


def test_mirror_lag_with_copy_refuses_too_deep_a_lag():
    print("refusing a 60 degree lag")
    with pytest.raises(ValueError, match="beyond"):
        mirror_lag_with_copy(60 / 360 / 5e6, 5e6, 0)


def test_copy_lag_for_meets_the_target():
    print("secant on HD2 amplitude")
    # amplitude 1e-3 at 0 and 3e-3 at 10 ns, so 2e-3 lies at 5 ns
    tried = [(0, 20 * math.log10(1e-3)), (10e-9, 20 * math.log10(3e-3))]
    assert copy_lag_for(20 * math.log10(2e-3), tried) == pytest.approx(5e-9, rel=1e-9)
    assert copy_lag_for(20 * math.log10(2e-3), tried[::-1]) == pytest.approx(5e-9, rel=1e-9)


def test_copy_lag_for_refuses_a_flat_or_falling_target():
    print("refusing no slope and a negative lag")
    with pytest.raises(ValueError, match="slope"):
        copy_lag_for(-30, [(0, -40), (10e-9, -40)])
    with pytest.raises(ValueError, match="negative"):
        copy_lag_for(-60, [(0, -40), (10e-9, -30)])
    with pytest.raises(ValueError):
        copy_lag_for(-30, [(0, -40)])


# Limits of the core

def test_half_limits_of_each_side():
    print("z currents of -200 uA and +70 uA at the sweep ends, alpha 1.5")
    z_current = [-150e-6, -200e-6, -30e-6, 0.0, 30e-6, 70e-6, 69e-6]
    source, sink = half_limits(z_current, 1.5)
    assert source == pytest.approx(200e-6 / 1.5, rel=1e-12)
    assert sink == pytest.approx(70e-6 / 1.5, rel=1e-12)
    assert half_limits(z_current[::-1], 1.5) == (source, sink)


@pytest.mark.parametrize("z_current, alpha", [([10e-6, 20e-6], 1.5), ([-10e-6, -20e-6], 1.5), ([], 1.5),
                                              ([-1e-6, 1e-6], 0), ([-1e-6, float("nan")], 1.5)])
def test_half_limits_refuse_one_sided_or_garbled_sweeps(z_current, alpha):
    print(f"refusing z currents {z_current!r} at alpha {alpha!r}")
    with pytest.raises(ValueError):
        half_limits(z_current, alpha)


def test_range_edge_on_a_rising_and_a_falling_sweep():
    print("a 7.5 uA z current that holds to 2.43 V going up and to 0.14 V going down")
    up = np.arange(1.23, 3.3, 0.01)
    current = np.where(up <= 2.435, 7.5e-6 + 1e-9 * (up - 1.23), 80e-6)
    assert range_edge(up, current) == pytest.approx(2.43, abs=1e-9)
    down = np.arange(1.23, -0.005, -0.01)
    current = np.where(down >= 0.135, -7.5e-6, -3e-6)
    assert range_edge(down, current) == pytest.approx(0.14, abs=1e-9)


def test_range_edge_keeps_the_sweep_end_when_the_current_holds():
    print("a current that never leaves its range ends at the sweep end")
    assert range_edge([1.2, 1.3, 1.4], [5e-6, 5.01e-6, 5.02e-6]) == 1.4


@pytest.mark.parametrize("voltage, current, message", [([1.2, 1.3], [0.0, 1e-6], "zero"),
                                                       ([1.2], [1e-6], "two points"),
                                                       ([1.2, 1.3], [1e-6], "points"),
                                                       ([1.2, 1.3], [1e-6, float("nan")], "NaN")])
def test_range_edge_refuses_garbled_sweeps(voltage, current, message):
    print(f"refusing a sweep of {voltage!r} and {current!r}")
    with pytest.raises(ValueError, match=message):
        range_edge(voltage, current)


def test_follower_range_inside_the_z_range():
    print("w follows z from 0.81 to 1.69 V, and points outside the z range do not count")
    z = np.array([0.05, 0.5, 1.0, 1.5, 2.0, 2.6])
    w = np.array([0.1, 0.81, 0.99, 1.49, 1.69, 2.3])
    assert follower_range(z, w, 0.14, 2.43) == (pytest.approx(0.81), pytest.approx(1.69))
    assert follower_range(z[::-1], w[::-1], 0.14, 2.43) == (pytest.approx(0.81), pytest.approx(1.69))


def test_follower_range_refuses_an_empty_window():
    print("refusing a z range that no point reaches")
    with pytest.raises(ValueError, match="no point"):
        follower_range([1.0, 1.1], [1.0, 1.1], 2.0, 2.5)
