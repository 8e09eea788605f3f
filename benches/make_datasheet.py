# Elltune datasheet

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elltune import measure  # noqa: E402
from elltune.spicedata import read_wrdata  # noqa: E402

CODES = 16
HISTORY_DEPTH = 200
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RECORD_NAMES = ["run", "grid", "spread", "spot", "thd", "twotone"]
PNG_LIMIT_BYTES = 150_000
GRID_CODES = (0, 5, 10, 15)
GRID_SUPPLIES = (3.0, 3.3, 3.6)
GRID_REFERENCE = (27.0, 3.3)
THD_TONE = 5e6
THD_PERIODS = 20
SPECTRUM_POINTS = 256
SPECTRUM_FLOOR_DBC = -160
NOISE_AGREEMENT = 0.02
THD_AGREEMENT_DB = 0.05
SETTLING_MARGIN_DB = 20


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: {text!r} is not a number")
    if value != value:
        fail(f"{where}: the value is NaN")
    return value


def fmt(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


# Sign-off configuration

def load_config(path):
    """Corners and spec rows of a sign-off configuration, its includes merged."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        fail(f"{relative(path)}: {error}")
    corners = list(data.get("corner", []))
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / name)
        corners += included["corners"]
        rows += included["rows"]
    rows += data.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            fail(f"{relative(path)}: a [[spec]] row has no name or no figure")
    return {"corners": corners, "rows": rows}


# Sign-off results

def read_values(path):
    """Map each row of values.csv to its (where, value, unit, netlist) tuples."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; run 'signoff run signoff/elltune.toml' or 'make corners' first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        fail(f"{relative(path)}: the header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            fail(f"{relative(path)}, line {line_number}: {len(fields)} fields where the header names 5")
        row, where, text, unit, netlist = fields
        value = number(text, f"{relative(path)}, line {line_number}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_table(path):
    """The rows of the sign-off's table.md as dictionaries keyed by its column names."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; run 'signoff run signoff/elltune.toml' or 'make corners' first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_COLUMNS:
        fail(f"{relative(path)}: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    rows = []
    for line_number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_COLUMNS):
            fail(f"{relative(path)}, line {line_number}: {len(row)} cells where the header names {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    return rows


def read_pending(path):
    """Map each key of the pending list to its reason."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file")
    pending = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"^(\S+)\s{2,}(\S.*)$", line)
        if not match:
            fail(f"{relative(path)}, line {line_number}: no key and reason separated by two spaces")
        pending[match.group(1)] = match.group(2).strip()
    return pending


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def bench_netlist(spec_dir, bench, corner="*"):
    """Which cells of a bench's runs were extracted and which were schematic, from their cells.spice."""
    found = {}
    for cells in sorted(Path(spec_dir, bench).glob(f"{corner}/cells.spice")):
        text = cells.read_text(errors="replace")
        defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
        for match in re.finditer(r"^\* (\w+)(, extracted.*)?$", text, re.MULTILINE):
            if match.group(1).lower() in defined:
                kind = "extracted" if match.group(2) else "schematic"
                found[match.group(1)] = kind if found.get(match.group(1), kind) == kind else "mixed"
    if not found:
        return None
    extracted = sorted(name for name, kind in found.items() if kind == "extracted")
    schematic = sorted(name for name, kind in found.items() if kind == "schematic")
    if extracted == ["cccfa"] and set(schematic) <= {"ptat_bias", "tune_dac", "vcm_ref"}:
        return "extracted core" + (", schematic bias blocks" if schematic else "")
    mixed = sorted(name for name, kind in found.items() if kind == "mixed")
    parts = []
    for label, names in (("extracted", extracted), ("schematic", schematic), ("extracted in some runs", mixed)):
        if names:
            parts.append(f"{label} {', '.join(names)}")
    return "; ".join(parts)


# Run identity

def git(folder, *arguments, data=None):
    result = subprocess.run(["git", "-C", str(folder), *arguments], input=data, capture_output=True)
    if result.returncode != 0:
        return None
    return result.stdout


def blob_hashes(folder, commit, paths):
    """sha256 of each path at commit, None where the commit lacks it, from one git cat-file --batch."""
    request = "".join(f"{commit}:{path}\n" for path in paths).encode()
    output = git(folder, "cat-file", "--batch", data=request)
    if output is None:
        fail(f"git cat-file failed in {folder}")
    hashes = {}
    position = 0
    for path in paths:
        end = output.index(b"\n", position)
        header = output[position:end].decode()
        position = end + 1
        if header.endswith("missing"):
            hashes[path] = None
            continue
        size = int(header.split()[2])
        hashes[path] = hashlib.sha256(output[position:position + size]).hexdigest()
        position += size + 1
    return hashes


def identify_run(report_path):
    """Describe a sign-off run by its verdict and by the commits whose files equal its recorded inputs."""
    report_path = Path(report_path)
    if not report_path.is_file():
        fail(f"{relative(report_path)}: no such file; the run cannot be named without the sign-off's report")
    try:
        report = json.loads(report_path.read_text())
        inputs = report["inputs"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        fail(f"{relative(report_path)}: not a sign-off report ({error})")
    tracked = sorted(path for path in inputs if not path.startswith("build/"))
    if not tracked:
        return {"verdict": verdict, "text": "a run whose inputs cannot be matched to a commit", "commit": None}

    # Match a run folder outside any work tree against this repository
    top = git(report_path.parent, "rev-parse", "--show-toplevel")
    top = ROOT if top is None else Path(top.decode().strip())
    commits = git(top, "rev-list", f"--max-count={HISTORY_DEPTH}", "HEAD").decode().split()
    shorten = {commit: git(top, "rev-parse", "--short=7", commit).decode().strip() for commit in commits[:1]}

    # Compare the clone's own commit when the run lies in another work tree
    if top.resolve() != ROOT.resolve():
        head = commits[0]
        hashes = blob_hashes(top, head, tracked)
        differ = [path for path in tracked if hashes[path] != inputs[path]]
        text = f"a run in a clone of commit {shorten[head]}"
        if differ:
            text += f" ({', '.join(differ)} differed from that commit)"
        return {"verdict": verdict, "text": text, "commit": shorten[head], "differ": differ}

    # Otherwise find the commits whose files differ least from the inputs
    counts = []
    for commit in commits:
        hashes = blob_hashes(top, commit, tracked)
        counts.append([path for path in tracked if hashes[path] != inputs[path]])
    fewest = min(len(differ) for differ in counts)
    best = [index for index, differ in enumerate(counts) if len(differ) == fewest]
    newest, oldest = commits[best[0]], commits[best[-1]]
    names = [git(top, "rev-parse", "--short=7", commit).decode().strip() for commit in (oldest, newest)]
    span = names[0] if oldest == newest else f"{names[0]} to {names[1]}"
    folder = relative(report_path.parent)
    text = f"the run in {folder}, whose inputs equal commit {span}" if fewest == 0 else (
        f"the run in {folder}, whose inputs equal commit {span} except {', '.join(counts[best[0]])}, "
        f"which no commit of the last {len(commits)} holds")
    return {"verdict": verdict, "text": text, "commit": names[1], "differ": counts[best[0]]}


# Tuning range

def read_code_response(path):
    """Frequency (Hz) and complex response of one code's AC record, v(out) - v(cm) against the 1 V source."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; the codes bench writes one record for each code")
    try:
        data = read_wrdata(path)
        return data["frequency"], data["v(out)"] - data["v(cm)"]
    except ValueError as error:
        fail(str(error).replace(str(path), relative(path), 1))
    except KeyError as error:
        fail(f"{relative(path)}: no vector {error}")


def codes_folder(spec_dir, corner):
    folder = Path(spec_dir, "codes", corner)
    if not folder.is_dir():
        fail(f"{relative(folder)}: no codes run at {corner}")
    return folder


def response_curves(folder):
    """Frequency (Hz) and gain (dB) of each code's AC record in one codes run folder."""
    curves = {}
    for code in range(CODES):
        path = Path(folder, f"codes_{code}.txt")
        frequency, response = read_code_response(path)
        magnitude = np.abs(response)
        if np.any(magnitude == 0):
            fail(f"{relative(path)}: the response is zero at some frequency")
        curves[code] = (frequency, 20 * np.log10(magnitude))
    return curves


def tuning_table(spec_dir, corners):
    """f0, Q and peak gain at each code and corner, from the codes bench's AC records."""
    table = {}
    for corner in corners:
        folder = codes_folder(spec_dir, corner)
        peaks = []
        for code in range(CODES):
            path = folder / f"codes_{code}.txt"
            frequency, response = read_code_response(path)
            try:
                peaks.append(measure.bandpass_peak(frequency, response))
            except ValueError as error:
                fail(f"{relative(path)}: {error}")
        table[corner] = peaks
    return table


def window_limits(rows):
    """The f0 limits at code 0 and code 15 (MHz), from the f0_lowest and f0_highest rows."""
    by_name = {row["name"]: row for row in rows}
    try:
        return float(by_name["f0_lowest"]["max"]), float(by_name["f0_highest"]["min"])
    except (KeyError, TypeError, ValueError):
        fail("the configuration holds no f0_lowest row with a max or no f0_highest row with a min")


def place_text(where):
    """'fast_hot temp=-20 vdd=3.6' as 'the fast_hot process at -20 C and 3.6 V'; a plain corner stays 'fast_hot'."""
    corner, *settings = where.split()
    named = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        named[key] = value.removesuffix(".0") if key == "temp" else value
    if not named:
        return corner
    if set(named) != {"temp", "vdd"}:
        fail(f"values.csv: cannot read the place {where!r}")
    return f"the {corner} process at {named['temp']} C and {named['vdd']} V"


def window_ends(values, rows):
    """The highest f0 at code 0 and the lowest at code 15 over every corner, temperature and supply of the run."""
    lowest = values.get("f0_lowest", [])
    highest = values.get("f0_highest", [])
    if not lowest or not highest:
        fail("values.csv holds no f0_lowest or no f0_highest figure")
    top_of_lowest = max(lowest, key=lambda entry: entry[1])
    bottom_of_highest = min(highest, key=lambda entry: entry[1])
    low_limit, high_limit = window_limits(rows)
    return (f"Over every corner, temperature and supply of the {{run}}, code 0 is highest at "
            f"{top_of_lowest[1]:.3f} MHz ({place_text(top_of_lowest[0])}) against at most {low_limit:g} MHz, and "
            f"code 15 is lowest at {bottom_of_highest[1]:.3f} MHz ({place_text(bottom_of_highest[0])}) against at "
            f"least {high_limit:g} MHz.")


# Pins and stability facts

def read_pins(readme):
    """The pin table and the lines that follow it in the README's Pins section."""
    readme = Path(readme)
    if not readme.is_file():
        fail(f"{relative(readme)}: no such file")
    match = re.search(r"^## Pins\s*$(.*?)(?=^## )", readme.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"{relative(readme)}: no Pins section")
    rows, notes = [], []
    for line in match.group(1).strip().splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not set("".join(cells)) <= set("-: "):
                rows.append(cells)
        elif line.strip():
            notes.append(line.strip())
    if len(rows) < 2 or rows[0] != ["Pin", "Function"] or any(len(row) != 2 for row in rows):
        fail(f"{relative(readme)}: the Pins section holds no | Pin | Function | table")
    return rows[1:], " ".join(notes)


def list_table(text):
    """The rows of the first RST list-table in text, each a list of cell strings."""
    rows = []
    for line in text.splitlines():
        item = re.match(r"^   \* -(?: (.*))?$", line)
        cell = re.match(r"^     -(?: (.*))?$", line)
        if item:
            rows.append([(item.group(1) or "").strip()])
        elif cell and rows:
            rows[-1].append((cell.group(1) or "").strip())
        elif rows and line.strip() and not line.startswith("     "):
            break
    return rows


def read_stability(path):
    """Smallest stable z capacitance by corner and the commit of its run, from the follower stability record."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file")
    match = re.search(r"^Smallest z capacitance\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", path.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"{relative(path)}: no section 'Smallest z capacitance'")
    section = match.group(1)
    commit = re.search(r"on commit (\w{7})", section)
    rows = list_table(section)
    if not commit or len(rows) < 2 or "Smallest stable cz" not in rows[0]:
        fail(f"{relative(path)}: the section 'Smallest z capacitance' has no commit or no table with a "
             "'Smallest stable cz' column")
    column = rows[0].index("Smallest stable cz")
    return commit.group(1), [(row[0], row[column]) for row in rows[1:]]


def smallest_stable_cz(pairs):
    """The largest of the corners' smallest stable z capacitances (pF), and its corner."""
    largest = None
    for corner, text in pairs:
        match = re.match(r"^(\d+(?:\.\d+)?)\s*(fF|pF)$", text.strip())
        if not match:
            fail(f"the smallest stable z capacitance at {corner} ({text!r}) is not a capacitance in fF or pF")
        value = float(match.group(1)) * (1e-3 if match.group(2) == "fF" else 1)
        if largest is None or value > largest[0]:
            largest = (value, corner)
    if largest is None:
        fail("no corner gives a smallest stable z capacitance")
    return largest


def read_matching(path):
    """Mean, sigma and range of each figure over the mismatch samples, with the commit and sample count."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file")
    text = path.read_text()
    match = re.search(r"^Figures\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"{relative(path)}: no section 'Figures'")
    rows = list_table(match.group(1))
    commit = re.search(r"on commit (\w{7})", text)
    samples = re.search(r"(\d+) mismatch samples", text)
    code = re.search(r"at code (\d+)", text)
    wanted = ["Figure", "Mean", "Sigma", "Lowest", "Highest"]
    if not commit or not samples or not code or len(rows) < 2 or any(name not in rows[0] for name in wanted):
        fail(f"{relative(path)}: no commit, sample count or code, or no table with the columns {', '.join(wanted)}")
    columns = [rows[0].index(name) for name in wanted]
    figures = []
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            fail(f"{relative(path)}: the row {row[0]!r} has {len(row)} cells where the header names {len(rows[0])}")
        cells = [row[column] for column in columns]
        if not all(re.match(r"^-?\d+(\.\d+)?(%| dB)?$", cell) for cell in cells[1:]):
            fail(f"{relative(path)}: the row {cells[0]!r} holds a cell that is not a number")
        figures.append(cells)
    return {"commit": commit.group(1), "samples": int(samples.group(1)), "code": int(code.group(1)),
            "figures": figures}


# Model records

def read_record(path):
    """Comment lines and rows of a model record written by benches/model_records.py."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; run 'make model' first")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not comments or "benches/model_records.py" not in comments[0]:
        fail(f"{relative(path)}: the first line does not name benches/model_records.py")
    if not body:
        fail(f"{relative(path)}: no header line")
    reader = list(csv.DictReader(body))
    return comments, reader


def read_model_records(folder):
    records = {name: read_record(Path(folder, f"model_{name}.csv")) for name in RECORD_NAMES}
    run_line = [line for line in records["run"][0] if line.startswith("Run:")]
    if not run_line:
        fail(f"{relative(Path(folder, 'model_run.csv'))}: no 'Run:' comment line")
    name = run_line[0][len("Run:"):].strip()
    if " with uncommitted changes" in name:
        name = name.split(" with uncommitted changes")[0] + " with uncommitted changes that Model records lists"
    records["name"] = name
    return records


def grid_curves(rows, codes, supplies, where):
    """f0 (MHz) against temperature for each code and supply, and each code's f0 at 27 C, 3.3 V."""
    points = {}
    for line_number, row in enumerate(rows, start=1):
        try:
            code = int(row["code"])
            temperature, supply, f0 = (float(row[name]) for name in ("temp_c", "vdd_v", "f0_mhz"))
        except (KeyError, TypeError, ValueError):
            fail(f"{where}, row {line_number}: no code, temp_c, vdd_v and f0_mhz that read as numbers")
        if not (math.isfinite(temperature) and f0 > 0):
            fail(f"{where}, row {line_number}: f0 {row['f0_mhz']} MHz at {row['temp_c']} C is not a frequency")
        points.setdefault((code, round(supply, 3)), []).append((temperature, f0))

    curves, reference = {}, {}
    for code in codes:
        for supply in supplies:
            pairs = sorted(points.get((code, round(supply, 3)), []))
            if len(pairs) < 2:
                fail(f"{where}: fewer than two temperatures at code {code}, {supply:.1f} V")
            if len({temperature for temperature, _ in pairs}) != len(pairs):
                fail(f"{where}: a temperature appears twice at code {code}, {supply:.1f} V")
            curves[(code, supply)] = (np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs]))
        at = [f0 for temperature, f0 in points.get((code, round(GRID_REFERENCE[1], 3)), [])
              if temperature == GRID_REFERENCE[0]]
        if len(at) != 1:
            fail(f"{where}: no single f0 at code {code}, {GRID_REFERENCE[0]:g} C, {GRID_REFERENCE[1]:.1f} V")
        reference[code] = at[0]
    return curves, reference


# Distortion and noise

def read_tone(path):
    """Time (s) and v(out) - v(cm) of the thd bench's transient record."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; the thd bench writes its transient record there")
    try:
        data = read_wrdata(path)
        return data["time"], data["v(out)"] - data["v(cm)"]
    except ValueError as error:
        fail(str(error).replace(str(path), relative(path), 1))
    except KeyError as error:
        fail(f"{relative(path)}: no vector {error}")


def resample_periods(time, voltage, tone, periods):
    """The last whole periods of a tone, resampled evenly, and the length of that window (s)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size != voltage.size or time.size < 2:
        raise ValueError("the time and voltage records must hold the same number of points, at least two")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("the record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time record is not strictly increasing")
    length = periods / tone
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise ValueError(f"the record spans {time[-1] - time[0]:.6g} s, fewer than {periods} periods of "
                         f"{tone:.6g} Hz")
    points = periods * SPECTRUM_POINTS
    start = max(time[-1] - length, time[0])
    samples = np.interp(start + np.arange(points) * (length / points), time, voltage)
    if np.abs(np.fft.rfft(samples)[periods]) * 2 / points <= 1e-9 * float(np.max(np.abs(voltage))):
        raise ValueError(f"the record holds no tone at {tone:.6g} Hz")
    return samples, length


def output_spectrum(time, voltage, tone, periods):
    """Frequency (Hz) and level (dBc) of the last whole periods of a tone, resampled evenly."""
    samples, length = resample_periods(time, voltage, tone, periods)

    # Leave the window rectangular, as the harmonic fit of the thd bench is, so the marked levels sit on the lines
    amplitude = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / samples.size
    frequency = np.arange(amplitude.size) / length
    level = 20 * np.log10(np.maximum(amplitude / amplitude[periods], 10 ** (SPECTRUM_FLOOR_DBC / 20)))
    return frequency, level


def settling_residue(time, voltage, tone, periods):
    """What the tone and its harmonics leave in the first and in the last period of the window (dBc, RMS)."""
    samples, _ = resample_periods(time, voltage, tone, periods)
    spectrum = np.fft.rfft(samples)
    periodic = np.zeros_like(spectrum)
    periodic[::periods] = spectrum[::periods]
    residue = samples - np.fft.irfft(periodic, samples.size)
    tone_rms = np.abs(spectrum[periods]) * math.sqrt(2) / samples.size
    floor = 10 ** (SPECTRUM_FLOOR_DBC / 20)
    return tuple(20 * math.log10(max(math.sqrt(float(np.mean(part ** 2))) / tone_rms, floor))
                 for part in (residue[:SPECTRUM_POINTS], residue[-SPECTRUM_POINTS:]))


def read_noise_density(path):
    """Frequency (Hz) and output noise density (V/rtHz), from the noise bench's wrdata of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; the noise bench writes the onoise spectrum there")
    try:
        data = read_wrdata(path)
        frequency, density = data["frequency"], data["onoise_spectrum"]
    except ValueError as error:
        fail(str(error).replace(str(path), relative(path), 1))
    except KeyError as error:
        fail(f"{relative(path)}: no vector {error}")
    if np.iscomplexobj(frequency) or np.iscomplexobj(density):
        fail(f"{relative(path)}: the frequency or the density is complex")
    if frequency.size < 2:
        fail(f"{relative(path)}: fewer than two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        fail(f"{relative(path)}: the frequencies are not positive and ascending")
    if np.any(density < 0):
        fail(f"{relative(path)}: a noise density is negative")
    return frequency, density


def integrated_noise(frequency, density):
    """RMS noise (V) over the whole span of a density (V/rtHz), by the trapezoid rule on its power."""
    power = np.asarray(density, dtype=float) ** 2
    return math.sqrt(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def logged_figure(path, name):
    """The number that a run printed as 'name = value' in its log."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"),
                       re.MULTILINE)
    if len(found) != 1:
        fail(f"{relative(path)}: {name} is printed {len(found)} times, not once")
    return number(found[0], relative(path))


def check_png(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: the figure was not written")
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        fail(f"{relative(path)}: {size / 1000:.0f} kB, over the {PNG_LIMIT_BYTES / 1000:.0f} kB of a datasheet figure")


# Figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def save(figure, path, origin):
    from PIL import Image, PngImagePlugin

    # Store a 256-colour palette, which keeps sixteen antialiased curves well under the size limit
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Generated by benches/make_datasheet.py (make datasheet) from {origin}")
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(256).save(path, optimize=True, pnginfo=info)
    check_png(path)


def log_ticks(axes, ticks, axis="y"):
    set_ticks, set_labels = (axes.set_yticks, axes.set_yticklabels) if axis == "y" else (
        axes.set_xticks, axes.set_xticklabels)
    set_ticks(ticks)
    set_labels([fmt(tick) for tick in ticks])
    axes.minorticks_off()


def plot_responses(curves, path, origin):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(curves)))

    # Draw one curve a code
    for colour, (code, (frequency, gain)) in zip(colours, sorted(curves.items())):
        axes.semilogx(frequency / 1e6, gain, color=colour, linewidth=0.9, label=str(code))
    log_ticks(axes, [1, 2, 3, 5, 7, 10, 20, 30], "x")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="lower center")
    save(figure, path, origin)


def plot_f0_codes(tuning, corners, limits, path, origin):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    codes = np.arange(CODES)

    # Draw f0 at each corner
    for corner, marker in zip(corners, "osD^v"):
        axes.semilogy(codes, [peak.f0 / 1e6 for peak in tuning[corner]], marker=marker, markersize=3,
                      linewidth=0.9, label=corner, zorder=3)

    # Mark the limits at the two end codes
    lowest, highest = limits
    for code, limit, text in ((0, lowest, f"code 0, at most {fmt(lowest)} MHz"),
                              (CODES - 1, highest, f"code {CODES - 1}, at least {fmt(highest)} MHz")):
        axes.plot([code - 0.45, code + 0.45], [limit, limit], color="tab:red", linewidth=2.5, zorder=2,
                  solid_capstyle="butt", label=text)
    log_ticks(axes, [2, 3, 4, 5, 6, 7, 8, 10, 12])
    axes.set_xticks(codes)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("f0 (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path, origin)


def plot_f0_temperature(curves, reference, codes, supplies, path, origin):
    plt = pyplot()
    from matplotlib.lines import Line2D

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(codes)))
    styles = dict(zip(supplies, ["--", "-", ":"]))

    # Draw f0 and its change against 27 C, 3.3 V
    for colour, code in zip(colours, codes):
        for supply in supplies:
            temperature, f0 = curves[(code, supply)]
            upper.plot(temperature, f0, styles[supply], color=colour, linewidth=1.0)
            lower.plot(temperature, 100 * (f0 / reference[code] - 1), styles[supply], color=colour, linewidth=1.0)
    handles = [Line2D([], [], color=colour, label=f"code {code}") for colour, code in zip(colours, codes)]
    handles += [Line2D([], [], color="black", linestyle=styles[supply], label=f"{supply:.1f} V") for supply in supplies]
    upper.set_yscale("log")
    log_ticks(upper, [2, 3, 4, 5, 6, 7, 8, 10])
    upper.set_ylabel("f0 (MHz)")
    upper.grid(True, linewidth=0.3)
    upper.legend(handles=handles, fontsize=7, ncol=len(handles), loc="lower center", bbox_to_anchor=(0.5, 1.0),
                 frameon=False, handlelength=2.5)
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_xlabel("temperature (C)")
    lower.set_ylabel("f0 against 27 C, 3.3 V (%)")
    lower.grid(True, linewidth=0.3)
    save(figure, path, origin)


def plot_spectrum(frequency, level, tone, harmonics, path, origin):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    keep = (frequency > 0) & (frequency <= 8 * tone)

    # Draw the spectrum and mark HD2 and HD3
    axes.plot(frequency[keep] / 1e6, level[keep], linewidth=0.7, color="tab:blue")
    for order, value in harmonics.items():
        axes.plot([order * tone / 1e6], [value], "o", color="tab:red", fillstyle="none", markersize=7)
        axes.annotate(f"HD{order} {value:.1f} dBc", (order * tone / 1e6, value), xytext=(6, 6),
                      textcoords="offset points", fontsize=8, color="tab:red")
    axes.set_xlim(0, 8 * tone / 1e6)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, linewidth=0.3)
    save(figure, path, origin)


def plot_noise(frequency, density, path, origin):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.semilogx(frequency / 1e6, density * 1e9, linewidth=1.0)
    log_ticks(axes, [0.5, 1, 2, 3, 5, 7, 10], "x")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    save(figure, path, origin)


def plain_name(name):
    """A figure's name as it reads inside a sentence, with symbols such as IB and Rx kept."""
    first = name.split()[0] if name.split() else ""
    return name[0].lower() + name[1:] if len(first) > 2 and first[1:].islower() else name


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 117, break_on_hyphens=False, break_long_words=False) + [""]


def figure_lines(image, alt, caption):
    lines = [f".. figure:: {image}", f"   :alt: {alt}", ""]
    lines += textwrap.wrap(caption, 117, initial_indent="   ", subsequent_indent="   ", break_on_hyphens=False)
    return lines + [""]


# Document

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return lines + [""]


def corner_summary(entries):
    values = [value for _, value, _, _ in entries]
    if len(values) == 1:
        return fmt(values[0])
    span = f"{fmt(min(values))} to {fmt(max(values))}"
    statistic = re.search(r"(\w+) of (\d+) samples", entries[0][0])
    if statistic:
        return f"{span} (mean and {statistic.group(1).replace('3sigma', '3 sigma')} of {statistic.group(2)} samples)"
    samples = sum(bool(re.search(r"\bsample \d+", where)) for where, _, _, _ in entries)
    return f"{span} ({samples} samples)" if samples == len(values) else span


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {fmt(row['min'])}")
    if "max" in row:
        bounds.append(f"at most {fmt(row['max'])}")
    return ", ".join(bounds)


def status_of(row, table_row, pending):
    status = re.sub(r" on the (schematic|layout)", "", table_row["Status"]) if table_row else "not in this run"
    if f"elltune:spec:{row['name']}" in pending:
        status += ", pending"
    return status


def require_matplotlib():
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        fail("the figures need matplotlib (python3 -m pip install matplotlib)")


def picture_origin(path, source="layout/cccfa.py"):
    """Where the core picture was drawn, refusing a committed picture that the layout script has outgrown."""
    path = Path(path)
    if not path.is_file():
        fail(f"{relative(path)}: no such file; run 'make picture' first")
    drawn = (git(ROOT, "log", "-1", "--format=%h", "--", str(path)) or b"").decode().strip()
    if not drawn:
        return "a picture that no commit holds"
    head = git(ROOT, "rev-parse", "--short=7", "HEAD").decode().strip()
    edited = (git(ROOT, "status", "--porcelain", "--", source) or b"").strip()
    if (git(ROOT, "status", "--porcelain", "--", str(path)) or b"").strip():
        return f"drawn in the work tree of commit {head}" + (f" with changes in {source}" if edited else "")

    # Refuse a committed picture older than the drawing
    later = (git(ROOT, "log", "-1", "--format=%h", f"{drawn}..HEAD", "--", source) or b"").decode().strip()
    if later or edited:
        change = f"in commit {later}" if later else "in the work tree"
        fail(f"{relative(path)} was drawn at commit {drawn}, but {source} has changed since ({change}); run "
             "'make picture' first")
    return f"drawn at commit {drawn}"


def write_figures(args, config, spec_dir, run, tuning, model):
    """Draw the datasheet's figures next to the page and return the lines that place each one."""
    out_dir = Path(args.out).resolve().parent
    corners = [corner["name"] for corner in config["corners"]]
    if "tt" not in corners:
        fail(f"{relative(args.config)}: no tt corner to draw the typical figures at")
    limits = window_limits(config["rows"])
    sign_off = f"sign-off run ({run['text']})"

    def netlist(bench, corner="*"):
        text = bench_netlist(spec_dir, bench, corner)
        if not text:
            fail(f"{relative(spec_dir / bench)}: no cells.spice at {'any corner' if corner == '*' else corner} to "
                 "name the simulated netlist")
        return text

    def bench_folder(bench, corner):
        folder = spec_dir / bench / corner
        if not folder.is_dir():
            fail(f"{relative(folder)}: no {bench} run at {corner}")
        return folder

    def origin(bench, corner):
        return f"the {bench} bench at {corner} in {relative(spec_dir)}, {run['text']}"

    # Read and check every record before anything is drawn
    responses = response_curves(codes_folder(spec_dir, "tt"))
    for corner in corners:
        bench_folder("codes", corner)
    grid_path = Path(args.records, "model_grid.csv")
    grid, reference = grid_curves(model["grid"][1], GRID_CODES, GRID_SUPPLIES, relative(grid_path))
    changes = [100 * (f0 / reference[code] - 1) for (code, _), (_, values) in grid.items() for f0 in values]

    folder = bench_folder("thd", "tt")
    record = folder / "thd.txt"
    time, voltage = read_tone(record)
    try:
        spectrum = output_spectrum(time, voltage, THD_TONE, THD_PERIODS)
        harmonics = {order: measure.harmonic_db(time, voltage, THD_TONE, order) for order in (2, 3)}
        thd = measure.thd_db(time, voltage, THD_TONE)
        residue = settling_residue(time, voltage, THD_TONE, THD_PERIODS)
    except ValueError as error:
        fail(f"{relative(record)}: {error}")
    printed_thd = logged_figure(folder / "post.log", "thd_db")
    if abs(thd - printed_thd) > THD_AGREEMENT_DB:
        fail(f"{relative(record)}: the record gives THD {thd:.2f} dBc, but the run printed thd_db = "
             f"{printed_thd:.2f}")
    thd_code = int(logged_figure(folder / "run.log", "code"))

    folder = bench_folder("noise", "tt")
    density_path = folder / "noise_spectrum.txt"
    frequency, density = read_noise_density(density_path)
    total = integrated_noise(frequency, density) * 1e6
    printed_noise = logged_figure(folder / "run.log", "noise_uvrms")
    if abs(total / printed_noise - 1) > NOISE_AGREEMENT:
        fail(f"{relative(density_path)}: the density integrates to {total:.1f} uVrms, but the run printed "
             f"noise_uvrms = {printed_noise:.1f}")
    noise_code = int(logged_figure(folder / "run.log", "code"))

    layout = Path(args.layout).resolve()
    layout_origin = picture_origin(layout)
    netlists = {(bench, corner): netlist(bench, corner)
                for bench, corner in (("codes", "tt"), ("codes", "*"), ("thd", "tt"), ("noise", "tt"))}
    figures = {}

    # Draw the response at every code
    path = out_dir / "datasheet_response.png"
    plot_responses(responses, path, origin("codes", "tt"))
    peaks = tuning["tt"]
    figures["response"] = figure_lines(
        path.name, "Gain against frequency at codes 0 to 15, tt",
        f"Gain from the 1 kohm source to out at every code at tt, from the codes bench of the {sign_off}, "
        f"{netlists['codes', 'tt']}. f0 runs from {peaks[0].f0 / 1e6:.2f} MHz at code 0 to "
        f"{peaks[-1].f0 / 1e6:.2f} MHz at code {CODES - 1}.")
    print(f"make_datasheet: wrote {relative(path)}")

    # Draw f0 against the code at each corner
    path = out_dir / "datasheet_f0_codes.png"
    plot_f0_codes(tuning, corners, limits, path, origin("codes", ", ".join(corners)))
    figures["f0_codes"] = figure_lines(
        path.name, "f0 against the DAC code at each corner",
        f"f0 against the code at {', '.join(corners[:-1])} and {corners[-1]}, from the codes bench of the "
        f"{sign_off}, {netlists['codes', '*']}. The red bars give the limits of the specification, f0 at most "
        f"{fmt(limits[0])} MHz at code 0 and at least {fmt(limits[1])} MHz at code {CODES - 1}.")
    print(f"make_datasheet: wrote {relative(path)}")

    # Draw f0 of the model over temperature
    path = out_dir / "datasheet_f0_temperature.png"
    plot_f0_temperature(grid, reference, GRID_CODES, GRID_SUPPLIES, path,
                        f"{relative(grid_path)}, the model run of {model['name']}")
    codes_text = ", ".join(str(code) for code in GRID_CODES[:-1]) + f" and {GRID_CODES[-1]}"
    figures["f0_temperature"] = figure_lines(
        path.name, "f0 of the model filter against temperature at 3.0, 3.3 and 3.6 V",
        f"f0 of the model filter against temperature at codes {codes_text}, at 3.0, 3.3 and 3.6 V, from the "
        f"code-by-temperature grid of the model run ({model['name']}), Verilog-A conveyor model with schematic "
        f"bias blocks at the tt process. Against 27 C, 3.3 V, f0 moves by {min(changes):+.2f} to "
        f"{max(changes):+.2f}% at these codes.")
    print(f"make_datasheet: wrote {relative(path)}")

    # Draw the output spectrum of the thd tone
    path = out_dir / "datasheet_thd_spectrum.png"
    plot_spectrum(*spectrum, THD_TONE, harmonics, path, origin("thd", "tt"))
    caption = (f"Output spectrum for a 20 mVpp tone at 5 MHz at tt and code {thd_code}, the code nearest 5 MHz, over "
               f"the last {THD_PERIODS} periods of the thd bench's transient in the {sign_off}, "
               f"{netlists['thd', 'tt']}. HD2 is {harmonics[2]:.1f} dBc, HD3 {harmonics[3]:.1f} dBc and THD "
               f"{thd:.1f} dBc.")
    if residue[0] > residue[1] + SETTLING_MARGIN_DB:
        caption += (" The skirt around the lines comes from the start of the window, in which the simulated output "
                    "still settles. Apart from the tone and its harmonics, the record holds "
                    f"{residue[0]:.0f} dBc RMS in its first period and {residue[1]:.0f} dBc in its last.")
    figures["thd_spectrum"] = figure_lines(path.name, "Output spectrum of a 20 mVpp, 5 MHz tone at tt", caption)
    print(f"make_datasheet: wrote {relative(path)}")

    # Draw the output noise density
    path = out_dir / "datasheet_noise.png"
    plot_noise(frequency, density, path, origin("noise", "tt"))
    figures["noise"] = figure_lines(
        path.name, "Output noise density at tt",
        f"Output noise density of out against vcm at tt and code {noise_code}, from the noise bench of the "
        f"{sign_off}, {netlists['noise', 'tt']}. From {fmt(frequency[0] / 1e6, 3)} to "
        f"{fmt(frequency[-1] / 1e6, 3)} MHz it integrates to {total:.1f} uVrms, and the bench printed "
        f"{printed_noise:.1f} uVrms.")
    print(f"make_datasheet: wrote {relative(path)}")

    # Place the core layout
    figures["layout"] = figure_lines(
        os.path.relpath(layout, out_dir), "Layout of the CC-CFA core",
        f"The drawn CC-CFA core, as ``make picture`` draws it from the layout that layout/cccfa.py writes "
        f"({layout_origin}).")
    return figures


def write_datasheet(args):
    require_matplotlib()
    config = load_config(args.config)
    corners = [corner["name"] for corner in config["corners"]]
    spec_dir = Path(args.spec)
    values = read_values(spec_dir / "values.csv")
    table = read_table(spec_dir / "table.md")
    run = identify_run(spec_dir.parent / "report.json")
    pending = read_pending(args.pending)
    pins, pin_notes = read_pins(args.readme)
    stability_commit, stability = read_stability(args.stability)
    model = read_model_records(args.records)
    tuning = tuning_table(spec_dir, corners)
    matching = read_matching(args.matching)
    print(f"make_datasheet: sign-off figures from {relative(spec_dir)} ({run['text']}, verdict {run['verdict']})")

    # Match table rows to spec rows by their about text
    by_about = {}
    for table_row in table:
        by_about[table_row["Row"]] = table_row
    known = {row.get("about", row["name"]) for row in config["rows"]}
    for about in by_about:
        if about not in known:
            fail(f"{relative(spec_dir / 'table.md')}: the line {about!r} matches no row of {relative(args.config)}")
    missing = [row["name"] for row in config["rows"] if row.get("about", row["name"]) not in by_about]
    if missing:
        fail(f"{relative(spec_dir / 'table.md')}: no line for {', '.join(missing)}; the datasheet needs the spec "
             "folder of a whole sign-off run (signoff run signoff/elltune.toml), not of signoff sim")
    rows = [(row, by_about[row.get("about", row["name"])]) for row in config["rows"]]

    netlists = {}
    for row, _ in rows:
        bench = row["figure"].split(".")[0]
        if bench not in netlists:
            netlists[bench] = bench_netlist(spec_dir, bench)
    cz_smallest, cz_corner = smallest_stable_cz(stability)
    figures = write_figures(args, config, spec_dir, run, tuning, model)

    run_label = "Sign-off run"
    lines = [
        f".. Generated by benches/make_datasheet.py (make datasheet) from the sign-off results of {run['text']}",
        f"   (verdict {run['verdict']}), and from the model records of {model['name']}.",
        "   Run make datasheet again rather than editing this file.",
        "",
        "Elltune datasheet",
        "=================",
        "",
    ]
    lines += paragraph(
        "Elltune is an electronically tuned band-pass biquad centred at 5 MHz, on IHP SG13G2. Two current-controlled "
        "current feedback amplifiers (CC-CFA) with cap_cmim integrators form the voltage-mode biquad. A PTAT bias, a "
        "4-bit tuning DAC and a common-mode reference bias them from one 3.0 to 3.6 V rail, so each conveyor's "
        "Rx = VT/2IB follows a resistor ratio and f0 holds over temperature. The code on d3 to d0 sets f0 in 16 steps "
        "of under 15%.")

    # List the pins
    lines += ["Pins", "----", ""]
    lines += rst_table(["Pin", "Function"], pins, [15, 85])
    if pin_notes:
        lines += paragraph(pin_notes)

    # Give the corners
    lines += ["Operating conditions", "--------------------", ""]
    lines += paragraph("The sign-off runs every row at these corners. Resistors, capacitors and npn13G2 follow the "
                       "process corner.")
    lines += rst_table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:.1f}", fmt(corner["temp"])]
                        for corner in config["corners"]])

    # Name the runs behind the figures
    lines += ["Sources of the figures", "----------------------", ""]
    kinds = sorted({text for text in netlists.values() if text})
    if kinds == ["extracted core, schematic bias blocks"]:
        lines += paragraph(
            "Every figure below names one of these runs. The sign-off simulates the drawn CC-CFA core as extracted "
            "from its layout, with ptat_bias, tune_dac, vcm_ref, C1 and C2 from their schematic netlists with "
            "estimated wire loads. It prints such rows as met or missed \"on the schematic\", because those three "
            "blocks have no layout.")
    else:
        lines += paragraph("Every figure below names one of these runs. The Netlist column of each table says what "
                           "was simulated.")
    lines += rst_table(["Run", "What it is", "Netlist"], [
        [run_label, f"``signoff run signoff/elltune.toml``, {run['text']}, verdict {run['verdict']}",
         "; ".join(kinds) or "no run folder"],
        ["Stability run", f"``make stability`` on commit {stability_commit} (Follower stability)",
         "extracted core, schematic bias blocks"],
        ["Model run", f"``make model``, {model['name']} (Model records)",
         "Verilog-A conveyor model, schematic bias blocks"],
        ["Mismatch run", f"``make matching`` on commit {matching['commit']} (Mismatch record)",
         "extracted core, schematic bias blocks"],
    ], [14, 60, 26])

    # Tabulate the rows
    lines += ["Electrical characteristics", "--------------------------", ""]
    lines += paragraph(
        f"All figures in this table come from the {run_label.lower()}. A row with a range at a corner holds several "
        "runs there (temperature and supply points, or mismatch samples). A pending row is listed, with its reason, "
        "under Open items.")
    body = []
    for row, table_row in rows:
        entries = values.get(row["name"], [])
        cells = [f"{row['name']}: {row.get('about', '')}", table_row["Limit"] if table_row else limit_text(row),
                 row.get("unit", "")]
        for corner in corners:
            here = [entry for entry in entries if corner_of(entry[0]) == corner]
            cells.append(corner_summary(here) if here else "")
        bench = row["figure"].split(".")[0]
        source = netlists.get(bench) or "no run folder"
        if bench == "model" and netlists.get(bench):
            source = "model against " + source
        cells += [status_of(row, table_row, pending), source]
        body.append(cells)
    lines += rst_table(["Row", "Limit", "Unit"] + corners + ["Status", "Netlist"], body,
                       [30, 12, 5] + [9] * len(corners) + [10, 15])

    # Tabulate f0 over the codes
    lines += ["Tuning range", "------------", ""]
    lines += paragraph(f"f0 at each code, from the AC records of the codes bench in the {run_label.lower()} (1 kohm "
                       "source, 2 pF and 10 kohm load). Q and peak gain are given at tt.")
    tuning_rows = []
    for code in range(CODES):
        row = [str(code)] + [f"{tuning[corner][code].f0 / 1e6:.3f}" for corner in corners]
        if "tt" in tuning:
            row += [f"{tuning['tt'][code].q:.3f}", f"{tuning['tt'][code].gain_db:.2f}"]
        tuning_rows.append(row)
    header = ["Code"] + [f"f0 at {corner} (MHz)" for corner in corners]
    if "tt" in tuning:
        header += ["Q at tt", "Peak gain at tt (dB)"]
    lines += rst_table(header, tuning_rows)
    lines += paragraph(window_ends(values, config["rows"]).format(run=run_label.lower()))
    lines += figures["response"] + figures["f0_codes"]

    # Add the model records
    lines += model_section(model, figures["f0_temperature"])

    # Show the distortion and noise at tt
    lines += ["Distortion and noise", "--------------------", ""]
    lines += paragraph(f"The spectrum and the noise density below come from the {run_label.lower()} at tt, at the "
                       "code nearest 5 MHz. The thd and noise rows of the table above give their figures at every "
                       "corner.")
    lines += figures["thd_spectrum"] + figures["noise"]

    # Place the layout
    lines += ["Layout", "------", ""]
    lines += paragraph("The CC-CFA core is drawn on SG13G2 and both conveyors of the filter use it.")
    lines += figures["layout"]

    # Give the follower stability
    lines += ["Stability", "---------", ""]
    lines += paragraph(
        "A CC-CFA wired as a follower is stable when its z node carries at least the capacitance below. In the "
        f"filter, z carries C1 (3.63 pF) or C2 (6.28 pF). At every corner, a conveyor is stable with "
        f"{fmt(cz_smallest, 3)} pF or more on z (the {cz_corner.split()[0]} figure). The figures come from the "
        "stability run.")
    lines += rst_table(["Corner", "Smallest stable z capacitance"], [list(pair) for pair in stability])

    # Give the mismatch spread
    spread = {cells[0]: cells[2] for cells in matching["figures"]}
    named = [f"{plain_name(name.split(' (')[0])} {spread[name]}" for name in spread]
    lines += ["Mismatch", "--------", ""]
    lines += paragraph(f"Over {matching['samples']} mismatch samples at tt and code {matching['code']}, the one-sigma "
                       f"spread is {', '.join(named[:-1])} and {named[-1]}. The figures come from the mismatch run.")
    lines += rst_table(["Figure", "Mean", "Sigma", "Lowest", "Highest"], matching["figures"])

    # List the open items
    lines += ["Open items", "----------", ""]
    lines += paragraph("These items stand in the sign-off's pending list (signoff/pending as it was when this page "
                       "was generated). Each is still run and printed.")
    lines += rst_table(["Item", "Reason"], [[key, reason] for key, reason in pending.items()], [25, 75])

    text = "\n".join(lines).rstrip() + "\n"
    Path(args.out).write_text(text)
    print(f"make_datasheet: wrote {relative(args.out)}")


def model_section(model, figure):
    lines = ["Model records", "-------------", ""]
    lines += paragraph(
        f"These figures come from the model run ({model['name']}). The model filter holds the Verilog-A conveyor "
        "model in place of each CC-CFA, with the transistor bias blocks, C1 and C2, at the tt process (Model "
        "records). The model is fitted to one extracted CC-CFA at tt. Its figures describe the model and do not "
        "replace the rows above, which are taken on the transistors.")
    failed = [f"{row['part']} ({row['detail']})" for row in model["run"][1] if row["status"] != "done"]
    if failed:
        lines += paragraph("These parts of the model run did not complete: " + "; ".join(failed) + ".")

    # Give the spread over temperature and supply
    spread = model["spread"][1]
    if spread:
        worst_low = min(spread, key=lambda row: float(row["low_pct"]))
        worst_high = max(spread, key=lambda row: float(row["high_pct"]))
        lines += paragraph(f"Over -20 to 85 C and 3.0 to 3.6 V, f0 of the model filter stays between "
                           f"{worst_low['low_pct']}% (code {worst_low['code']}) and {worst_high['high_pct']}% (code "
                           f"{worst_high['code']}) of its 27 C, 3.3 V value at each code.")
    lines += figure

    # Set the model beside the transistors
    spot = model["spot"][1]
    if spot:
        nominal = [line.split(":")[1].split()[0] for line in model["spot"][0] if line.startswith("Nominal code:")]
        shown = {"0", str(CODES - 1)} | set(nominal)
        differences = [float(row["f0_diff_pct"]) for row in spot if row["f0_diff_pct"]]
        labels = [f"{code} (nominal)" if nominal and code == nominal[0] else code for code in sorted(shown, key=int)]
        sentences = ["The table below sets the model beside the transistors (extracted core, schematic bias blocks) "
                     f"at the tt process and 3.3 V, at codes {', '.join(labels[:-1])} and {labels[-1]}."]
        if differences:
            sentences.append(f"Over every code of the spot checks, f0 of the model lies {min(differences):+.2f} to "
                             f"{max(differences):+.2f}% from the transistors'.")
        lines += paragraph(*sentences)
        lines += rst_table(["Code", "Temperature (C)", "f0, transistors (MHz)", "f0, model (MHz)", "Difference (%)"],
                           [[row["code"], row["temp_c"], row["f0_transistor_mhz"], row["f0_model_mhz"],
                             row["f0_diff_pct"]] for row in spot if row["code"] in shown])

    # Give the spectra
    thd = model["thd"][1]
    if thd:
        periods = sorted({row["periods"] for row in thd}, key=float)
        lines += paragraph(f"Distortion of the model filter for a 5 MHz input at the nominal code, over "
                           f"{' to '.join(periods)} periods after settling:")
        lines += rst_table(["Input (mVpp)", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"],
                           [[row["amplitude_mvpp"], row["thd_db"], row["hd2_db"], row["hd3_db"]] for row in thd])
    twotone = model["twotone"][1]
    if twotone:
        row = twotone[0]
        lines += paragraph(f"With two tones of {row['amplitude_mvpp']} mVpp each at {row['f1_mhz']} and "
                           f"{row['f2_mhz']} MHz, the model filter gives IM3 of {row['im3_dbc']} dBc and IM2 of "
                           f"{row['im2_dbc']} dBc against the tones, over {row['periods']} periods of their common "
                           "period.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Elltune datasheet from the sign-off's results.")
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/elltune/spec"),
                        help="the sign-off's spec folder, holding values.csv and table.md")
    parser.add_argument("--config", default=str(ROOT / "signoff/elltune.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--stability", default=str(ROOT / "doc/stability.rst"))
    parser.add_argument("--records", default=str(ROOT / "doc/records"))
    parser.add_argument("--matching", default=str(ROOT / "doc/matching.rst"))
    parser.add_argument("--layout", default=str(ROOT / "doc/cccfa_layout.png"),
                        help="the picture of the core that make picture writes")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        write_datasheet(args)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
