# Model record and datasheet tests

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


records = load("model_records")
datasheet = load("make_datasheet")


def uneven_time(stop, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(math.ceil(stop / shortest)) + 1)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def db(ratio):
    return 20 * math.log10(ratio)


# Harmonics over long records

def test_long_harmonics_known_levels():
    print("fitting HD2 at -40 dB and HD3 at -55 dB over 200 periods of 5 MHz, after a decaying start")
    t = uneven_time(4e-6 + 200 / 5e6, 1e-9, 3e-9, seed=1)
    phase = 2 * np.pi * 5e6 * t
    v = (0.1 * np.sin(phase) + 0.001 * np.sin(2 * phase + 0.4) + 0.1 * 10 ** (-55 / 20) * np.cos(3 * phase)
         + 0.05 * np.exp(-t / 0.3e-6))
    result = records.long_harmonics(t, v, 5e6, 4e-6)
    assert result.periods == 200
    assert result.hd2_db == pytest.approx(-40, abs=0.05)
    assert result.hd3_db == pytest.approx(-55, abs=0.05)
    expected = 10 * math.log10(10 ** (-40 / 10) + 10 ** (-55 / 10))
    assert result.thd_db == pytest.approx(expected, abs=0.05)


def test_long_harmonics_refuses_a_short_record():
    print("refusing 150 periods where 200 are asked for")
    t = np.linspace(0, 4e-6 + 150 / 5e6, 40001)
    with pytest.raises(ValueError, match="fewer than 200"):
        records.long_harmonics(t, np.sin(2 * np.pi * 5e6 * t), 5e6, 4e-6)


@pytest.mark.parametrize("settle", [-1e-6, 1e-3])
def test_long_harmonics_refuses_a_settling_time_outside(settle):
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(ValueError, match="outside the record"):
        records.long_harmonics(t, np.sin(2 * np.pi * 5e6 * t), 5e6, settle, periods=10)


def test_long_harmonics_refuses_a_silent_record():
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(ValueError, match="no tone"):
        records.long_harmonics(t, np.full_like(t, 1.2), 5e6, 4e-6, periods=10)


def test_long_harmonics_refuses_garbled_input():
    t = np.linspace(0, 50e-6, 5001)
    v = np.sin(2 * np.pi * 5e6 * t)
    v[4000] = np.nan
    with pytest.raises(ValueError):
        records.long_harmonics(t, v, 5e6, 4e-6, periods=10)
    with pytest.raises(ValueError, match="equal length"):
        records.long_harmonics(t, v[:-1], 5e6, 4e-6, periods=10)


# Two-tone products

def two_tone(t, low_db, high_db, difference_db, sum_db, second=0.8):
    f1, f2 = 4.8e6, 5.2e6
    carrier = (1 + second) / 2
    parts = [(f1, 1.0), (f2, second), (2 * f1 - f2, carrier * 10 ** (low_db / 20)),
             (2 * f2 - f1, carrier * 10 ** (high_db / 20)), (f2 - f1, carrier * 10 ** (difference_db / 20)),
             (f1 + f2, carrier * 10 ** (sum_db / 20))]
    return sum(amplitude * np.sin(2 * np.pi * frequency * t + index) for index, (frequency, amplitude)
               in enumerate(parts))


@pytest.mark.parametrize("low_db, high_db", [(-60, -50), (-50, -60)])
def test_intermodulation_picks_the_larger_product_either_side(low_db, high_db):
    print(f"IM3 {low_db} dBc below and {high_db} dBc above the two tones")
    t = uneven_time(2e-6 + 200 / 400e3, 1e-9, 3e-9, seed=2)
    result = records.intermodulation(t, two_tone(t, low_db, high_db, -70, -45), 4.8e6, 5.2e6, 2e-6)
    assert result.periods == 200
    assert result.im3_low_dbc == pytest.approx(low_db, abs=0.05)
    assert result.im3_high_dbc == pytest.approx(high_db, abs=0.05)
    assert result.im3_dbc == pytest.approx(-50, abs=0.05)
    assert result.im2_difference_dbc == pytest.approx(-70, abs=0.05)
    assert result.im2_sum_dbc == pytest.approx(-45, abs=0.05)
    assert result.im2_dbc == pytest.approx(-45, abs=0.05)


@pytest.mark.parametrize("first, second", [(5.2e6, 4.8e6), (4.8e6, 10e6), (0, 5e6)])
def test_intermodulation_refuses_tones_out_of_order(first, second):
    t = np.linspace(0, 60e-6, 30001)
    with pytest.raises(ValueError, match="tones must satisfy"):
        records.intermodulation(t, np.sin(2 * np.pi * 5e6 * t), first, second, 1e-6, periods=10)


def test_common_frequency():
    assert records.common_frequency(4.8e6, 5.2e6) == 400e3
    assert records.common_frequency(4.9e6, 5.1e6) == 100e3
    with pytest.raises(ValueError, match="whole numbers"):
        records.common_frequency(4.8e6 + 0.5, 5.2e6)


# f0 spread over temperature and supply

def grid_points(order):
    points = [(3, 27, 3.3, 5.0e6), (3, -20, 3.0, 5.1e6), (3, 85, 3.6, 4.9e6), (3, 85, 3.0, 4.95e6),
              (7, 27, 3.3, 7.0e6), (7, -20, 3.6, 6.93e6), (7, 85, 3.0, 7.14e6)]
    return points if order else list(reversed(points))


@pytest.mark.parametrize("order", [True, False])
def test_f0_spread_in_either_order(order):
    print("spread of f0 against 27 C, 3.3 V at two codes")
    spreads = records.f0_spread(grid_points(order))
    assert [spread["code"] for spread in spreads] == [3, 7]
    assert spreads[0]["f0_ref"] == 5.0e6
    assert spreads[0]["low_pct"] == pytest.approx(-2.0)
    assert spreads[0]["low_at"] == (85.0, 3.6)
    assert spreads[0]["high_pct"] == pytest.approx(2.0)
    assert spreads[0]["high_at"] == (-20.0, 3.0)
    assert spreads[1]["low_pct"] == pytest.approx(-1.0)
    assert spreads[1]["high_pct"] == pytest.approx(2.0)
    assert spreads[1]["high_at"] == (85.0, 3.0)


def test_f0_spread_refuses_a_missing_reference_and_a_bad_f0():
    with pytest.raises(ValueError, match="reference"):
        records.f0_spread([(0, -20, 3.0, 3e6), (0, 85, 3.6, 3.1e6)])
    with pytest.raises(ValueError, match="not a positive frequency"):
        records.f0_spread([(0, 27, 3.3, 3e6), (0, 85, 3.6, -1.0)])
    with pytest.raises(ValueError, match="besides the reference"):
        records.f0_spread([(0, 27, 3.3, 3e6)])


def test_percent_difference_sign():
    assert records.percent_difference(101.0, 100.0) == pytest.approx(1.0)
    assert records.percent_difference(100.0, 101.0) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(ValueError):
        records.percent_difference(1.0, 0.0)


def test_spot_drift_takes_each_side_against_27_c():
    class Peak:
        def __init__(self, f0):
            self.f0 = f0

    spot = {(0, -20.0): Peak(2.82e6), (0, 27.0): Peak(2.80e6), (0, 85.0): Peak(2.78e6)}
    grid = [(0, -20, 3.3, Peak(2.9e6)), (0, 27, 3.3, Peak(2.9e6)), (0, 85, 3.3, Peak(2.87e6))]
    low, high, model_low, model_high = records.spot_drift(spot, grid)
    assert low == pytest.approx(-100 * 0.02 / 2.80)
    assert high == pytest.approx(100 * 0.02 / 2.80)
    assert model_low == pytest.approx(-100 * 0.03 / 2.9)
    assert model_high == pytest.approx(0.0)


# Run files

@pytest.mark.parametrize("text, value", [("3n", 3e-9), ("1.5meg", 1.5e6), ("2e-9", 2e-9), ("5m", 5e-3),
                                         ("-7.93e-3", -7.93e-3), ("257k", 257e3)])
def test_spice_number(text, value):
    assert records.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_text():
    with pytest.raises(ValueError):
        records.spice_number("fast")


def test_read_parameters(tmp_path):
    path = tmp_path / "model_params.inc"
    path.write_text("* tt, code 5\n.param model_alpha=1.49\n.param model_tau_p=3.2n\n\n")
    parameters, comments = records.read_parameters(path)
    assert parameters == {"alpha": pytest.approx(1.49), "tau_p": pytest.approx(3.2e-9)}
    assert comments == ["tt, code 5"]


@pytest.mark.parametrize("text, message", [(".param alpha=1.5\n", "not a '.param model_NAME"),
                                           (".param model_alpha=fast\n", "not a number"),
                                           ("* comment only\n", "no model parameters")])
def test_read_parameters_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "model_params.inc"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        records.read_parameters(path)


def test_read_parameters_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        records.read_parameters(tmp_path / "model_params.inc")


def test_printed_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: measuring\nnominal_code = 5\nf0_error_pct = -0.42\nnote = none\n")
    assert records.printed_figures(path) == {"nominal_code": 5.0, "f0_error_pct": -0.42}
    with pytest.raises(ValueError):
        records.printed_figures(tmp_path / "missing.log")


def test_read_nominal_bias(tmp_path):
    print("IB at the nominal code from the bench's kept measurements")
    (tmp_path / "model_measured.json").write_text('{"conveyors": {"nominal": {"ib": 1.38e-6}}}')
    assert records.read_nominal_bias(tmp_path) == pytest.approx(1.38e-6)


@pytest.mark.parametrize("text", ['{"conveyors": {}}', '{"conveyors": {"nominal": {"ib": -1e-6}}}', "garbled"])
def test_read_nominal_bias_refuses_garbled_files(tmp_path, text):
    print(f"refusing {text!r}")
    (tmp_path / "model_measured.json").write_text(text)
    with pytest.raises(ValueError, match="nominal code"):
        records.read_nominal_bias(tmp_path)
    with pytest.raises(ValueError, match="nominal code"):
        records.read_nominal_bias(tmp_path / "missing")


def test_copy_lag_rows_name_each_tone():
    print("the transistors first, then the committed, trial and fitted model tones, each lag in ns at IB")
    figures = {"thd_db": -33.3, "hd2_db": -33.4, "hd3_db": -48.0}
    fit = {"transistor": figures,
           "model": {"committed": 2.2e-14, "ib": 1.1e-6, "tried": [(2.2e-14, figures), (1.65e-14, figures)],
                     "fitted": 2.31e-14, "fitted_figures": figures}}
    rows = records.copy_lag_rows(fit)
    assert [row[0] for row in rows] == ["transistors", "model, committed", "model, trial", "model, fitted"]
    assert rows[1][1] == "20.000" and rows[3][1] == "21.000"
    assert rows[0][4] == "-33.40"
    assert records.copy_lag_rows({}) == []


def test_spot_point():
    assert records.spot_point("tt_code_5.0_temp_-20.0") == (5, -20.0)
    assert records.spot_point("tt_code_15.0_temp_85.0") == (15, 85.0)
    with pytest.raises(ValueError):
        records.spot_point("tt_code_x_temp_85.0")


# Datasheet inputs

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nf0_lowest,tt,2.8,MHz,schematic\n"
                    "f0_lowest,fast_hot,3.44,MHz,schematic\n")
    values = datasheet.read_values(path)
    assert values["f0_lowest"] == [("tt", 2.8, "MHz", "schematic"), ("fast_hot", 3.44, "MHz", "schematic")]


@pytest.mark.parametrize("text, message", [("row,where,value\n", "header"),
                                           ("row,where,value,unit,netlist\nf0,tt,fast,MHz,schematic\n",
                                            "not a number"),
                                           ("row,where,value,unit,netlist\nf0,tt,1\n", "3 fields")])
def test_read_values_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make corners"):
        datasheet.read_values(tmp_path / "values.csv")


def test_read_table_and_its_garbled_form(tmp_path):
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    path = tmp_path / "table.md"
    path.write_text(header + "| f0 at code 0 | at most 3.5 | 3.44 | MHz | fast_hot | 2.3 | 3.44 | met on the "
                             "schematic |\n")
    rows = datasheet.read_table(path)
    assert rows[0]["Row"] == "f0 at code 0" and rows[0]["Status"] == "met on the schematic"
    path.write_text(header + "| f0 at code 0 | at most 3.5 |\n")
    with pytest.raises(datasheet.DatasheetError, match="2 cells"):
        datasheet.read_table(path)


def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("elltune:spec:thd  -33.3 dBc against -36\n\nmodel  not built yet\n")
    assert datasheet.read_pending(path) == {"elltune:spec:thd": "-33.3 dBc against -36", "model": "not built yet"}
    path.write_text("elltune:spec:thd -33.3\n")
    with pytest.raises(datasheet.DatasheetError, match="two spaces"):
        datasheet.read_pending(path)


def test_corner_summary_and_status():
    assert datasheet.corner_summary([("tt", 2.809, "MHz", "schematic")]) == "2.809"
    samples = [("tt sample 2", 1.5, "", "schematic"), ("tt sample 1", 1.2, "", "schematic")]
    assert datasheet.corner_summary(samples) == "1.2 to 1.5 (2 samples)"
    assert datasheet.corner_summary(list(reversed(samples))) == "1.2 to 1.5 (2 samples)"
    row = {"name": "thd"}
    assert datasheet.status_of(row, {"Status": "missed on the schematic"}, {"elltune:spec:thd": "x"}) == \
        "missed, pending"
    assert datasheet.status_of(row, {"Status": "met on the schematic"}, {}) == "met"


def test_read_pins(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# X\n\n## Pins\n\n| Pin | Function |\n|---|---|\n| in | input |\n| out | output |\n\n"
                    "The source returns its current through its own supply.\n\n## Design\n")
    pins, notes = datasheet.read_pins(path)
    assert pins == [["in", "input"], ["out", "output"]]
    assert notes == "The source returns its current through its own supply."
    path.write_text("# X\n\n## Design\n")
    with pytest.raises(datasheet.DatasheetError, match="no Pins section"):
        datasheet.read_pins(path)


def test_read_stability_of_the_project_record():
    commit, rows = datasheet.read_stability(ROOT / "doc/stability.rst")
    assert commit == "410f4b6"
    assert dict(rows) == {"tt (3.3 V, 27 C)": "1.41 pF", "slow_cold (3.0 V, -20 C)": "1.41 pF",
                          "fast_hot (3.6 V, 85 C)": "1.54 pF"}


def test_read_stability_refuses_a_record_without_its_table(tmp_path):
    path = tmp_path / "stability.rst"
    path.write_text("Title\n=====\n\nSmallest z capacitance\n----------------------\n\nNo table here.\n")
    with pytest.raises(datasheet.DatasheetError, match="no commit or no table"):
        datasheet.read_stability(path)


def test_bench_netlist(tmp_path):
    folder = tmp_path / "codes" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench codes\n* cccfa, extracted by Magic\n.subckt cccfa\n"
                                        ".ends\n* ptat_bias\n.subckt ptat_bias\n.ends\n")
    assert datasheet.bench_netlist(tmp_path, "codes") == "extracted core, schematic bias blocks"
    (folder / "cells.spice").write_text("* The cells of bench codes\n* cccfa\n.subckt cccfa\n.ends\n* ptat_bias\n"
                                        ".subckt ptat_bias\n.ends\n")
    assert datasheet.bench_netlist(tmp_path, "codes") == "schematic cccfa, ptat_bias"
    assert datasheet.bench_netlist(tmp_path, "thd") is None
