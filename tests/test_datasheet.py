# Datasheet figure tests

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


datasheet = load("make_datasheet")


def bandpass(frequency, f0, q, gain):
    s = 1j * frequency / f0
    return gain * (s / q) / (s * s + s / q + 1)


def write_codes(folder, f0_of_code, skip=None):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(np.log10(8e5), np.log10(3e7), 301)
    for code in range(datasheet.CODES):
        if code == skip:
            continue
        out = bandpass(frequency, f0_of_code(code), 1.4, 1.5)
        cm = np.full_like(out, 1e-3 + 1e-3j)
        lines = [" frequency v(out) v(out) v(cm) v(cm) v(vcm) v(vcm) v(in) v(in)"]
        for point, output, common in zip(frequency, out + cm, cm):
            lines.append(f" {point:.10e} {output.real:.10e} {output.imag:.10e} {common.real:.10e} "
                         f"{common.imag:.10e} {common.real:.10e} {common.imag:.10e} 1.0 0.0")
        (folder / f"codes_{code}.txt").write_text("\n".join(lines) + "\n")


def code_f0(code):
    return 3e6 * 1.07 ** code


# Codes records

def test_f0_and_gain_read_per_code(tmp_path):
    print("f0 of 16 synthetic band-pass records, 3 MHz rising 7% a code")
    write_codes(tmp_path / "codes" / "tt", code_f0)
    peaks = datasheet.tuning_table(tmp_path, ["tt"])["tt"]
    assert [peak.f0 for peak in peaks] == pytest.approx([code_f0(code) for code in range(16)], rel=1e-3)
    assert peaks[0].gain_db == pytest.approx(20 * math.log10(1.5), abs=0.01)
    curves = datasheet.response_curves(tmp_path / "codes" / "tt")
    frequency, gain = curves[15]
    assert sorted(curves) == list(range(16))
    assert gain[np.argmax(gain)] == pytest.approx(20 * math.log10(1.5), abs=0.01)
    assert frequency[np.argmax(gain)] == pytest.approx(code_f0(15), rel=0.01)
    assert gain[0] < gain[np.argmax(gain)] - 15


def test_a_missing_code_record_fails(tmp_path):
    write_codes(tmp_path / "codes" / "tt", code_f0, skip=7)
    with pytest.raises(datasheet.DatasheetError, match="codes_7.txt: no such file"):
        datasheet.response_curves(tmp_path / "codes" / "tt")
    with pytest.raises(datasheet.DatasheetError, match="no codes run at slow_cold"):
        datasheet.tuning_table(tmp_path, ["slow_cold"])


def test_a_garbled_code_record_fails(tmp_path):
    folder = tmp_path / "codes" / "tt"
    write_codes(folder, code_f0)
    path = folder / "codes_3.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="codes_3.txt, line 21"):
        datasheet.response_curves(folder)
    path.write_text(" frequency v(cm) v(cm)\n 1e6 0 0\n")
    with pytest.raises(datasheet.DatasheetError, match="no vector 'v\\(out\\)'"):
        datasheet.response_curves(folder)


def test_window_limits():
    rows = [{"name": "f0_highest", "figure": "codes.f0_highest_mhz", "min": 7.0},
            {"name": "f0_lowest", "figure": "codes.f0_lowest_mhz", "max": 3.5}]
    assert datasheet.window_limits(rows) == (3.5, 7.0)
    with pytest.raises(datasheet.DatasheetError, match="no f0_lowest row"):
        datasheet.window_limits(rows[:1])


# Model grid

def grid_rows(order):
    rows = []
    for code, base in ((0, 2.8), (5, 4.8)):
        for supply in (3.0, 3.3, 3.6):
            for temperature in (-20, 85):
                rows.append({"code": str(code), "temp_c": str(temperature), "vdd_v": f"{supply:.1f}",
                             "f0_mhz": f"{base * (1 + 0.0002 * temperature) * supply / 3.3:.5f}"})
        rows.append({"code": str(code), "temp_c": "27", "vdd_v": "3.3", "f0_mhz": f"{base:.5f}"})
    return rows if order else list(reversed(rows))


@pytest.mark.parametrize("order", [True, False])
def test_grid_curves_in_either_order(order):
    print("f0 against temperature at two codes and three supplies")
    curves, reference = datasheet.grid_curves(grid_rows(order), (0, 5), (3.0, 3.3, 3.6), "grid")
    assert reference == {0: pytest.approx(2.8), 5: pytest.approx(4.8)}
    temperature, f0 = curves[(5, 3.6)]
    assert list(temperature) == [-20, 85]
    assert f0 == pytest.approx([4.8 * 0.996 * 3.6 / 3.3, 4.8 * 1.017 * 3.6 / 3.3], rel=1e-4)
    temperature, f0 = curves[(0, 3.3)]
    assert list(temperature) == [-20, 27, 85]
    assert f0[1] == pytest.approx(2.8)


def test_grid_curves_refuse_a_missing_supply_and_a_bad_row():
    rows = [row for row in grid_rows(True) if row["vdd_v"] != "3.6"]
    with pytest.raises(datasheet.DatasheetError, match="code 0, 3.6 V"):
        datasheet.grid_curves(rows, (0, 5), (3.0, 3.3, 3.6), "grid")
    rows = grid_rows(True)
    rows[3]["f0_mhz"] = "nan?"
    with pytest.raises(datasheet.DatasheetError, match="grid, row 4"):
        datasheet.grid_curves(rows, (0, 5), (3.0, 3.3, 3.6), "grid")
    rows = [row for row in grid_rows(True) if row["temp_c"] != "27"]
    with pytest.raises(datasheet.DatasheetError, match="no single f0 at code 0, 27 C"):
        datasheet.grid_curves(rows, (0, 5), (3.0, 3.3, 3.6), "grid")


# Output spectrum

def uneven_time(stop, seed):
    rng = np.random.default_rng(seed)
    times = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-9, 2e-9, int(stop / 0.5e-9) + 1))))
    return np.append(times[times < stop], stop)


def test_output_spectrum_levels():
    print("spectrum of a 5 MHz tone with HD2 at -33 dBc and HD3 at -48 dBc over 20 periods")
    t = 4e-6 + uneven_time(4e-6, seed=3)
    phase = 2 * np.pi * 5e6 * t
    v = 0.01 * (np.sin(phase) + 10 ** (-33 / 20) * np.sin(2 * phase + 0.3) + 10 ** (-48 / 20) * np.cos(3 * phase))
    frequency, level = datasheet.output_spectrum(t, v + 0.2, 5e6, 20)
    assert frequency[20] == pytest.approx(5e6)
    assert level[20] == pytest.approx(0.0)
    assert level[40] == pytest.approx(-33, abs=0.1)
    assert level[60] == pytest.approx(-48, abs=0.1)
    assert level[0] < -100 and level[80] < -70
    assert datasheet.measure.harmonic_db(t, v, 5e6, 2) == pytest.approx(level[40], abs=0.1)


def test_output_spectrum_refuses_a_short_or_silent_record():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ValueError, match="fewer than 20 periods"):
        datasheet.output_spectrum(t, np.sin(2 * np.pi * 5e6 * t), 5e6, 20)
    t = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ValueError, match="no tone"):
        datasheet.output_spectrum(t, np.full_like(t, 1.2), 5e6, 20)
    v = np.sin(2 * np.pi * 5e6 * t)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        datasheet.output_spectrum(t, v, 5e6, 20)


def test_settling_residue_of_a_steady_and_a_settling_tone():
    print("a 7.5 MHz line at -40 dBc stays in every period; a 4.8 MHz ring of 90 ns fades by the last period")
    t = np.linspace(0, 4e-6, 40001)
    tone = 0.01 * np.sin(2 * np.pi * 5e6 * t) + 0.002 * np.sin(2 * np.pi * 10e6 * t)
    first, last = datasheet.settling_residue(t, tone + 1e-4 * np.sin(2 * np.pi * 7.5e6 * t), 5e6, 20)
    assert first == pytest.approx(-40, abs=0.05) and last == pytest.approx(-40, abs=0.05)
    ring = 3e-3 * np.exp(-t / 90e-9) * np.sin(2 * np.pi * 4.8e6 * t)
    first, last = datasheet.settling_residue(t, tone + ring, 5e6, 20)
    assert -22 < first < -16
    assert last < first - datasheet.SETTLING_MARGIN_DB
    first, last = datasheet.settling_residue(t, tone, 5e6, 20)
    assert first < -100 and last < -100


def test_a_missing_or_garbled_tone_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="thd.txt: no such file"):
        datasheet.read_tone(tmp_path / "thd.txt")
    (tmp_path / "thd.txt").write_text(" time v(out) v(cm)\n 0 1.2 1.2\n 1e-9 1.2\n")
    with pytest.raises(datasheet.DatasheetError, match="line 3: 2 fields"):
        datasheet.read_tone(tmp_path / "thd.txt")


# Noise density

def write_density(path, frequency, density):
    rows = "".join(f" {point:.10e} {value:.10e}\n" for point, value in zip(frequency, density))
    path.write_text(" frequency onoise_spectrum\n" + rows)


def test_noise_density_integrates_a_known_density(tmp_path):
    print("10 nV/rtHz from 0.5 to 10 MHz integrates to 30.82 uVrms")
    frequency = np.logspace(np.log10(0.5e6), 7, 131)
    path = tmp_path / "noise_spectrum.txt"
    write_density(path, frequency, np.full_like(frequency, 10e-9))
    read_frequency, density = datasheet.read_noise_density(path)
    assert read_frequency == pytest.approx(frequency)
    assert datasheet.integrated_noise(read_frequency, density) == pytest.approx(10e-9 * math.sqrt(9.5e6), rel=1e-6)
    falling = 20e-9 * np.sqrt(1e6 / frequency)
    assert datasheet.integrated_noise(frequency, falling) == pytest.approx(20e-9 * math.sqrt(1e6 * math.log(20)),
                                                                           rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("", "line 1: the file is empty"),
    (" frequency onoise_spectrum\n", "line 2: the header is followed by no rows"),
    (" frequency onoise_spectrum\n 1e6 1e-8\n", "fewer than two points"),
    (" 1e6 1e-8\n 2e6 1e-8\n", "the header holds numbers"),
    (" frequency onoise_spectrum\n 1e6 1e-8\n 2e6\n", "line 3: 1 fields"),
    (" frequency onoise_spectrum\n 1e6 1e-8\n 2e6 nan\n", "line 3: field 2 is 'nan'"),
    (" frequency onoise_spectrum\n 2e6 1e-8\n 1e6 1e-8\n", "not positive and ascending"),
    (" frequency onoise_spectrum\n 1e6 1e-8\n 2e6 -1e-8\n", "negative"),
    (" frequency inoise_spectrum\n 1e6 1e-8\n 2e6 1e-8\n", "no vector 'onoise_spectrum'")])
def test_noise_density_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_noise_density(path)


def test_noise_density_refuses_a_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="noise_spectrum.txt: no such file"):
        datasheet.read_noise_density(tmp_path / "noise_spectrum.txt")


def test_logged_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("search: code 7 peaks at 5.2e6 Hz\ncode = 5\nnoise_uvrms = 162.8\n")
    assert datasheet.logged_figure(path, "code") == 5
    assert datasheet.logged_figure(path, "noise_uvrms") == pytest.approx(162.8)
    with pytest.raises(datasheet.DatasheetError, match="0 times"):
        datasheet.logged_figure(path, "thd_db")


# Stability and mismatch records

@pytest.mark.parametrize("order", [True, False])
def test_smallest_stable_cz_takes_the_largest_corner(order):
    pairs = [("tt", "1.41 pF"), ("fast_hot", "1.54 pF"), ("slow_cold", "980 fF")]
    assert datasheet.smallest_stable_cz(pairs if order else list(reversed(pairs))) == (1.54, "fast_hot")
    with pytest.raises(datasheet.DatasheetError, match="not a capacitance"):
        datasheet.smallest_stable_cz([("tt", "1.41 nF")])


MATCHING_RECORD = ("Mismatch record\n===============\n\n30 mismatch samples at code 5 on commit 0123abc.\n\n"
                   "Figures\n-------\n\n.. list-table::\n   :header-rows: 1\n\n   * - Figure\n     - Mean\n"
                   "     - Sigma\n     - Lowest\n     - Highest\n   * - f0 (MHz)\n     - 4.797\n     - 6.58%\n"
                   "     - 4.198\n     - 5.699\n   * - Peak gain (dB)\n     - 3.781\n     - 0.706 dB\n     - 2.560\n"
                   "     - 5.277\n")


def test_read_matching_of_a_record(tmp_path):
    path = tmp_path / "matching.rst"
    path.write_text(MATCHING_RECORD)
    matching = datasheet.read_matching(path)
    assert matching["commit"] == "0123abc"
    assert matching["samples"] == 30 and matching["code"] == 5
    sigma = {cells[0]: cells[2] for cells in matching["figures"]}
    assert sigma["f0 (MHz)"] == "6.58%"
    assert sigma["Peak gain (dB)"] == "0.706 dB"


def test_read_matching_of_the_project_record():
    matching = datasheet.read_matching(ROOT / "doc/matching.rst")
    assert matching["samples"] == 30 and matching["code"] == 5
    assert {cells[0] for cells in matching["figures"]} >= {"IB (uA)", "Rx (kohm)", "alpha", "f0 (MHz)", "Q"}


def test_read_matching_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "matching.rst"
    path.write_text("Mismatch record\n===============\n\n30 mismatch samples at code 5 on commit b7375c0.\n\n"
                    "Figures\n-------\n\n.. list-table::\n   :header-rows: 1\n\n   * - Figure\n     - Mean\n"
                    "     - Sigma\n     - Lowest\n     - Highest\n   * - Q\n     - 1.406\n     - wide\n     - 1.2\n"
                    "     - 1.5\n")
    with pytest.raises(datasheet.DatasheetError, match="'Q' holds a cell that is not a number"):
        datasheet.read_matching(path)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_matching(tmp_path / "missing.rst")


# Figure files

def test_check_png_refuses_a_missing_or_large_file(tmp_path):
    path = tmp_path / "datasheet_noise.png"
    with pytest.raises(datasheet.DatasheetError, match="was not written"):
        datasheet.check_png(path)
    path.write_bytes(b"\0" * 160_000)
    with pytest.raises(datasheet.DatasheetError, match="160 kB"):
        datasheet.check_png(path)
    path.write_bytes(b"\0" * 1000)
    datasheet.check_png(path)


# Core picture

def test_picture_origin_refuses_a_picture_older_than_the_layout(tmp_path, monkeypatch):
    import subprocess

    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=datasheet test", "-c",
                        "user.email=datasheet.test@localhost", *arguments], check=True, capture_output=True)

    print("a picture committed with the layout script, then the script changed after it")
    (tmp_path / "layout").mkdir()
    (tmp_path / "doc").mkdir()
    script, picture = tmp_path / "layout" / "cccfa.py", tmp_path / "doc" / "cccfa_layout.png"
    script.write_text("width = 1\n")
    picture.write_bytes(b"first")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "Draw the core")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.picture_origin(picture).startswith("drawn at commit ")
    script.write_text("width = 2\n")
    with pytest.raises(datasheet.DatasheetError, match="layout/cccfa.py has changed since \\(in the work tree\\)"):
        datasheet.picture_origin(picture)
    git("commit", "-q", "-am", "Widen the core")
    with pytest.raises(datasheet.DatasheetError, match="was drawn at commit \\w+, but layout/cccfa.py has changed "
                                                       "since \\(in commit \\w+\\); run 'make picture' first"):
        datasheet.picture_origin(picture)
    picture.write_bytes(b"second")
    assert datasheet.picture_origin(picture).startswith("drawn in the work tree of commit ")
    with pytest.raises(datasheet.DatasheetError, match="no such file; run 'make picture' first"):
        datasheet.picture_origin(tmp_path / "doc" / "missing.png")


# Netlist of a bench run

CELLS = """* The cells of bench codes
* cccfa, extracted by Magic
.subckt cccfa vdd vss y x z w ib ia
.ends
* ptat_bias
.subckt ptat_bias vdd vss iref ia1 ia2 ivcm
.ends
* tune_dac
.subckt tune_dac_unit drain gate supply
.ends
.subckt tune_dac vdd vss iref d0 d1 d2 d3 ib1 ib2
.ends
* vcm_ref
.subckt vcm_ref vdd vss ivcm vcm
.ends
"""


def test_bench_netlist_names_extracted_and_schematic_cells(tmp_path):
    (tmp_path / "codes" / "tt").mkdir(parents=True)
    (tmp_path / "codes" / "tt" / "cells.spice").write_text(CELLS)
    assert datasheet.bench_netlist(tmp_path, "codes") == "extracted core, schematic bias blocks"
    (tmp_path / "codes" / "fast_hot").mkdir()
    (tmp_path / "codes" / "fast_hot" / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
    assert datasheet.bench_netlist(tmp_path, "codes", "tt") == "extracted core, schematic bias blocks"
    assert datasheet.bench_netlist(tmp_path, "codes") == (
        "schematic ptat_bias, tune_dac, vcm_ref; extracted in some runs cccfa")
    assert datasheet.bench_netlist(tmp_path, "thd") is None


# Whole datasheet

HD2_DB, HD3_DB = -33.0, -48.0


def write_sign_off(root):
    """A spec folder with every row of the project's configuration and the records behind the figures."""
    spec = root / "signoff" / "spec"
    config = datasheet.load_config(ROOT / "signoff/elltune.toml")
    corners = [corner["name"] for corner in config["corners"]]

    # Rows, one value at each corner
    table = ["| " + " | ".join(datasheet.TABLE_COLUMNS) + " |", "|" + "---|" * len(datasheet.TABLE_COLUMNS)]
    values = [",".join(datasheet.VALUE_COLUMNS)]
    for row in config["rows"]:
        value = row.get("min", row.get("max", 0))
        table.append(f"| {row.get('about', row['name'])} | {datasheet.limit_text(row)} | {value} | "
                     f"{row.get('unit', '')} | tt | {value} | {value} | met on the schematic |")
        values += [f"{row['name']},{corner},{value},{row.get('unit', '')},schematic" for corner in corners]
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("\n".join(table) + "\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec.parent / "report.json").write_text('{"verdict": "OPEN", "inputs": {}}')

    # Codes, a tone and a noise density
    for corner in corners:
        write_codes(spec / "codes" / corner, code_f0)
        (spec / "codes" / corner / "cells.spice").write_text(CELLS)
    for bench in ("thd", "noise"):
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "cells.spice").write_text(CELLS)
        (spec / bench / "tt" / "run.log").write_text("search: code 6 peaks at 5.2e6 Hz\ncode = 5\n")
    t = 4e-6 + np.linspace(0, 4e-6, 2001)
    phase = 2 * np.pi * 5e6 * t
    out = 1.2 + 0.01 * (np.sin(phase) + 10 ** (HD2_DB / 20) * np.sin(2 * phase) + 10 ** (HD3_DB / 20) * np.sin(3 * phase))
    (spec / "thd" / "tt" / "thd.txt").write_text(
        " time v(out) v(cm)\n" + "".join(f" {a:.12e} {b:.12e} 1.2\n" for a, b in zip(t, out)))
    thd = 10 * math.log10(10 ** (HD2_DB / 10) + 10 ** (HD3_DB / 10))
    (spec / "thd" / "tt" / "post.log").write_text(f"thd_db = {thd:.4f}\n")
    frequency = np.logspace(np.log10(0.5e6), 7, 131)
    write_density(spec / "noise" / "tt" / "noise_spectrum.txt", frequency, np.full_like(frequency, 10e-9))
    with (spec / "noise" / "tt" / "run.log").open("a") as log:
        log.write("noise_uvrms = 30.82\n")

    # A layout picture that no commit holds
    from PIL import Image
    Image.new("RGB", (40, 50), "white").save(root / "layout.png")
    (root / "doc").mkdir()
    return spec


def run_datasheet(root, spec):
    return datasheet.main(["--spec", str(spec), "--layout", str(root / "layout.png"),
                           "--out", str(root / "doc" / "datasheet.rst")])


def test_whole_datasheet(tmp_path, capsys):
    from PIL import Image

    print("datasheet of a synthetic sign-off folder with the project's records")
    spec = write_sign_off(tmp_path)
    assert run_datasheet(tmp_path, spec) == 0
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by benches/make_datasheet.py (make datasheet) from the sign-off results of "
                           "a run whose inputs cannot be matched to a commit\n   (verdict OPEN)")

    # Sections in the order of a datasheet
    headings = [line for line, under in zip(text.splitlines(), text.splitlines()[1:])
                if under and set(under) == {"-"} and len(under) == len(line)]
    assert headings == ["Pins", "Operating conditions", "Sources of the figures", "Electrical characteristics",
                        "Tuning range", "Model records", "Distortion and noise", "Layout", "Stability", "Mismatch",
                        "Open items"]
    figures = [line.split("datasheet_")[-1] for line in text.splitlines() if line.startswith(".. figure::")]
    assert figures == ["response.png", "f0_codes.png", "f0_temperature.png", "thd_spectrum.png", "noise.png",
                       ".. figure:: ../layout.png"]
    assert "not in this run" not in text

    # Figures with their origin and figures from their records
    names = ["response", "f0_codes", "f0_temperature", "thd_spectrum", "noise"]
    for name in names:
        path = tmp_path / "doc" / f"datasheet_{name}.png"
        assert f".. figure:: datasheet_{name}.png" in text
        assert path.stat().st_size < 150_000
        with Image.open(path) as image:
            assert image.text["Comment"].startswith("Generated by benches/make_datasheet.py (make datasheet) from ")
            source = "the model run of " if name == "f0_temperature" else "a run whose inputs cannot be matched"
            assert source in image.text["Comment"]
    assert ".. figure:: ../layout.png" in text
    words = " ".join(text.split())
    assert "(a picture that no commit holds)" in words
    assert "HD2 is -33.0 dBc, HD3 -48.0 dBc and THD -32.9 dBc" in words
    assert "integrates to 30.8 uVrms, and the bench printed 30.8 uVrms" in words
    assert "f0 runs from 3.00 MHz at code 0 to 8.28 MHz at code 15" in words
    assert "with 1.54 pF or more on z" in words
    assert "skirt" not in words
    assert "make_datasheet: wrote" in capsys.readouterr().out


def break_noise_log(spec):
    path = spec / "noise" / "tt" / "run.log"
    path.write_text(path.read_text().replace("30.82", "61.64"))


def break_thd_log(spec):
    (spec / "thd" / "tt" / "post.log").write_text("thd_db = -30.0\n")


def break_table(spec):
    rows = datasheet.load_config(ROOT / "signoff/elltune.toml")["rows"]
    about = next(row["about"] for row in rows if row["name"] == "f0_highest")
    lines = (spec / "table.md").read_text().splitlines()
    (spec / "table.md").write_text("\n".join(line for line in lines if f"| {about} |" not in line) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda spec: (spec / "noise" / "tt" / "noise_spectrum.txt").unlink(), "noise_spectrum.txt: no such file"),
    (break_noise_log, "integrates to 30.8 uVrms, but the run printed noise_uvrms = 61.6"),
    (lambda spec: (spec / "thd" / "tt" / "thd.txt").write_text(" time v(out)\n 0 1\n 1e-9 x\n"), "thd.txt, line 3"),
    (break_thd_log, "the record gives THD -32.87 dBc, but the run printed thd_db = -30.00"),
    (lambda spec: (spec / "codes" / "slow_cold" / "codes_9.txt").unlink(), "codes_9.txt: no such file"),
    (lambda spec: (spec.parent / "report.json").unlink(), "report.json: no such file"),
    (break_table, "no line for f0_highest; the datasheet needs the spec folder of a whole sign-off run")])
def test_a_missing_or_garbled_input_draws_nothing(tmp_path, capsys, damage, message):
    spec = write_sign_off(tmp_path)
    damage(spec)
    assert run_datasheet(tmp_path, spec) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert message in error
    assert list((tmp_path / "doc").iterdir()) == []


def test_a_place_reads_as_words():
    print("naming the corner, temperature and supply of a figure")
    assert datasheet.place_text("fast_hot temp=-20 vdd=3.6") == "the fast_hot process at -20 C and 3.6 V"
    assert datasheet.place_text("slow_cold temp=85.0 vdd=3.0") == "the slow_cold process at 85 C and 3.0 V"
    assert datasheet.place_text("tt") == "tt"
