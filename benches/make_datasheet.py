# Elltune datasheet

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elltune import measure  # noqa: E402
from elltune.spicedata import read_wrdata  # noqa: E402

CODES = 16
HISTORY_DEPTH = 200
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RECORD_NAMES = ["run", "grid", "spread", "spot", "thd", "twotone"]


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


def bench_netlist(spec_dir, bench):
    """Which cells of a bench's runs were extracted and which were schematic, from their cells.spice."""
    found = {}
    for cells in sorted(Path(spec_dir, bench).glob("*/cells.spice")):
        lines = cells.read_text(errors="replace").splitlines()
        for line, following in zip(lines, lines[1:]):
            match = re.match(r"^\* (\w+)(, extracted.*)?$", line)
            if match and re.match(rf"^\.subckt\s+{match.group(1)}(\s|$)", following, re.IGNORECASE):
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
    top = git(report_path.parent, "rev-parse", "--show-toplevel")
    if top is None or not tracked:
        return {"verdict": verdict, "text": "a run whose inputs cannot be matched to a commit", "commit": None}
    top = Path(top.decode().strip())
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

def tuning_table(spec_dir, corners):
    """f0, Q and peak gain at each code and corner, from the codes bench's AC records."""
    table = {}
    for corner in corners:
        folder = Path(spec_dir, "codes", corner)
        if not folder.is_dir():
            fail(f"{relative(folder)}: no codes run at {corner}")
        peaks = []
        for code in range(CODES):
            path = folder / f"codes_{code}.txt"
            try:
                data = read_wrdata(path)
                peaks.append(measure.bandpass_peak(data["frequency"], data["v(out)"] - data["v(cm)"]))
            except (ValueError, KeyError) as error:
                fail(f"{relative(path)}: {error}")
        table[corner] = peaks
    return table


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
        item = re.match(r"^   \* - (.*)$", line)
        cell = re.match(r"^     - (.*)$", line)
        if item:
            rows.append([item.group(1).strip()])
        elif cell and rows:
            rows[-1].append(cell.group(1).strip())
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


def write_datasheet(args):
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
    print(f"make_datasheet: sign-off figures from {relative(spec_dir)} ({run['text']}, verdict {run['verdict']})")

    # Match table rows to spec rows by their about text
    by_about = {}
    for table_row in table:
        by_about[table_row["Row"]] = table_row
    rows = [(row, by_about.get(row.get("about", row["name"]))) for row in config["rows"]]
    known = {row.get("about", row["name"]) for row in config["rows"]}
    for about in by_about:
        if about not in known:
            fail(f"{relative(spec_dir / 'table.md')}: the line {about!r} matches no row of {relative(args.config)}")

    netlists = {}
    for row, _ in rows:
        bench = row["figure"].split(".")[0]
        if bench not in netlists:
            netlists[bench] = bench_netlist(spec_dir, bench)

    run_label = "Sign-off run"
    lines = [
        f".. Generated by benches/make_datasheet.py (make datasheet) from the sign-off results of {run['text']}",
        f"   (verdict {run['verdict']}), and from the model records of {model['name']}.",
        "   Run make datasheet again rather than editing this file.",
        "",
        "Elltune datasheet",
        "=================",
        "",
        "Elltune is an electronically tuned band-pass biquad centred at 5 MHz, on IHP SG13G2. Two current-controlled "
        "current",
        "feedback amplifiers (CC-CFA) with cap_cmim integrators form the voltage-mode biquad. A PTAT bias, a 4-bit "
        "tuning DAC",
        "and a common-mode reference bias them from one 3.0 to 3.6 V rail, so each conveyor's Rx = VT/2IB follows a "
        "resistor",
        "ratio and f0 holds over temperature. The code on d3 to d0 sets f0 in 16 steps of under 15%.",
        "",
        "Sources of the figures",
        "----------------------",
        "",
    ]
    kinds = sorted({text for text in netlists.values() if text})
    if kinds == ["extracted core, schematic bias blocks"]:
        lines += [
            "Every figure below names one of these runs. The sign-off simulates the drawn CC-CFA core as extracted "
            "from its",
            "layout, with ptat_bias, tune_dac, vcm_ref, C1 and C2 from their schematic netlists with estimated wire "
            "loads. It",
            "prints such rows as met or missed \"on the schematic\", because those three blocks have no layout.", ""]
    else:
        lines += ["Every figure below names one of these runs. The Netlist column of each table says what was "
                  "simulated.", ""]
    lines += rst_table(["Run", "What it is", "Netlist"], [
        [run_label, f"``signoff run signoff/elltune.toml``, {run['text']}, verdict {run['verdict']}",
         "; ".join(kinds) or "no run folder"],
        ["Stability run", f"``make stability`` on commit {stability_commit} (Follower stability)",
         "extracted core, schematic bias blocks"],
        ["Model run", f"``make model``, {model['name']} (Model records)",
         "Verilog-A conveyor model, schematic bias blocks"],
    ], [14, 60, 26])

    # List the pins
    lines += ["Pins", "----", ""]
    lines += rst_table(["Pin", "Function"], pins, [15, 85])
    if pin_notes:
        lines += [pin_notes, ""]

    # Give the corners
    lines += ["Operating conditions", "--------------------", "",
              "The sign-off runs every row at these corners. Resistors, capacitors and npn13G2 follow the process "
              "corner.", ""]
    lines += rst_table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:.1f}", fmt(corner["temp"])]
                        for corner in config["corners"]])

    # Tabulate the rows
    lines += ["Electrical characteristics", "--------------------------", "",
              f"All figures in this table come from the {run_label.lower()}. A row with a range at a corner holds "
              "several runs there",
              "(temperature and supply points, or mismatch samples). A pending row is listed, with its reason, "
              "under Open items.", ""]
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
    lines += ["Tuning range", "------------", "",
              f"f0 at each code, from the AC records of the codes bench in the {run_label.lower()} (1 kohm source, "
              "2 pF and 10 kohm",
              "load). Q and peak gain are given at tt.", ""]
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

    # Give the follower stability
    lines += ["Stability", "---------", "",
              "A CC-CFA wired as a follower is stable when its z node carries at least the capacitance below. In the "
              "filter, z",
              "carries C1 (3.65 pF) or C2 (6.33 pF). The figures come from the stability run.", ""]
    lines += rst_table(["Corner", "Smallest stable z capacitance"], [list(pair) for pair in stability])

    # Add the model records
    lines += model_section(model)

    # List the open items
    lines += ["Open items", "----------", "",
              "These items stand in the sign-off's pending list (signoff/pending as it was when this page was "
              "generated). Each is",
              "still run and printed.", ""]
    lines += rst_table(["Item", "Reason"], [[key, reason] for key, reason in pending.items()], [25, 75])

    text = "\n".join(lines).rstrip() + "\n"
    Path(args.out).write_text(text)
    print(f"make_datasheet: wrote {relative(args.out)}")


def model_section(model):
    lines = ["Model records", "-------------", "",
             f"These figures come from the model run ({model['name']}). The model filter holds the Verilog-A "
             "conveyor model in",
             "place of each CC-CFA, with the transistor bias blocks, C1 and C2, at the tt process (Model records).",
             "The model is fitted to one extracted CC-CFA at tt. Its figures describe the model and do not replace "
             "the rows",
             "above, which are taken on the transistors.", ""]
    failed = [f"{row['part']} ({row['detail']})" for row in model["run"][1] if row["status"] != "done"]
    if failed:
        lines += ["These parts of the model run did not complete: " + "; ".join(failed) + ".", ""]

    # Give the spread over temperature and supply
    spread = model["spread"][1]
    if spread:
        worst_low = min(spread, key=lambda row: float(row["low_pct"]))
        worst_high = max(spread, key=lambda row: float(row["high_pct"]))
        lines += [f"Over -20 to 85 C and 3.0 to 3.6 V, f0 of the model filter stays between {worst_low['low_pct']}% "
                  f"(code {worst_low['code']}) and {worst_high['high_pct']}% (code {worst_high['code']})",
                  "of its 27 C, 3.3 V value at each code.", ""]

    # Set the model beside the transistors
    spot = model["spot"][1]
    if spot:
        nominal = [line.split(":")[1].split()[0] for line in model["spot"][0] if line.startswith("Nominal code:")]
        shown = {"0", str(CODES - 1)} | set(nominal)
        differences = [float(row["f0_diff_pct"]) for row in spot if row["f0_diff_pct"]]
        labels = [f"{code} (nominal)" if nominal and code == nominal[0] else code for code in sorted(shown, key=int)]
        lines += ["The model against the transistors (extracted core, schematic bias blocks) at the tt process and "
                  f"3.3 V, at codes {', '.join(labels[:-1])} and {labels[-1]}."]
        if differences:
            lines += [f"Over every code at these temperatures, f0 of the model lies {min(differences):+.2f} to "
                      f"{max(differences):+.2f}% from the transistors'."]
        lines += [""]
        lines += rst_table(["Code", "Temperature (C)", "f0, transistors (MHz)", "f0, model (MHz)", "Difference (%)"],
                           [[row["code"], row["temp_c"], row["f0_transistor_mhz"], row["f0_model_mhz"],
                             row["f0_diff_pct"]] for row in spot if row["code"] in shown])

    # Give the spectra
    thd = model["thd"][1]
    if thd:
        lines += ["Distortion of the model filter for a 5 MHz input at the nominal code, over 200 periods after "
                  "settling:", ""]
        lines += rst_table(["Input (mVpp)", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"],
                           [[row["amplitude_mvpp"], row["thd_db"], row["hd2_db"], row["hd3_db"]] for row in thd])
    twotone = model["twotone"][1]
    if twotone:
        row = twotone[0]
        lines += [f"With two tones of {row['amplitude_mvpp']} mVpp each at {row['f1_mhz']} and {row['f2_mhz']} MHz, "
                  f"the model filter gives IM3 of {row['im3_dbc']} dBc and IM2 of",
                  f"{row['im2_dbc']} dBc against the tones, over {row['periods']} periods of their common period.", ""]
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
