"""Summaries for make typ and make tune."""

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from elltune import measure
from elltune.spicedata import read_wrdata

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "elltune.limits.toml"


def check_code(text):
    """Return the code as an integer, or exit with a message naming the allowed range."""
    if not re.fullmatch(r"\s*\d+\s*", text or ""):
        raise SystemExit(f"tune: CODE must be a whole number from 0 to 15, not '{text}' (make tune CODE=9)")
    code = int(text)
    if not 0 <= code <= 15:
        raise SystemExit(f"tune: CODE {code} is outside 0 to 15")
    return code


def figures_from_log(path, bench):
    """Read the 'name=value' figures that signoff sim printed for one bench at tt."""
    text = Path(path).read_text()
    match = re.search(rf"^{bench} tt: (.*)$", text, re.M)
    if not match:
        raise SystemExit(f"report: {path} holds no figures of the {bench} bench at tt")
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            # a figure printed more than once in a run is shown as its range, low..high
            parts = [float(part) for part in value.split("..")]
        except ValueError:
            raise SystemExit(f"report: cannot read '{item}' in {path}")
        if len(parts) > 2:
            raise SystemExit(f"report: cannot read '{item}' in {path}")
        figures[name.strip()] = parts[0] if len(parts) == 1 else tuple(parts)
    return figures


def limits_of(path, names):
    """Return {row: (min, max)} for the named rows of a limits file, None where a side is open."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    missing = [name for name in names if name not in rows]
    if missing:
        raise SystemExit(f"report: {path} has no row {', '.join(missing)}")
    return {name: (rows[name].get("min"), rows[name].get("max")) for name in names}


def bounds_text(low, high):
    if low is None:
        return f"at most {high}"
    if high is None:
        return f"at least {low}"
    return f"{low} to {high}"


def verdict(value, low, high):
    if (low is not None and value < low) or (high is not None and value > high):
        return "misses"
    return "meets"


def typ(thd_log, limits_path=LIMITS):
    figures = figures_from_log(thd_log, "thd")
    missing = [name for name in ("code", "f0_mhz", "q", "gain_db", "thd_db", "hd2_db", "hd3_db") if name not in figures]
    if missing:
        raise SystemExit(f"report: {thd_log} holds no {', '.join(missing)} of the thd bench")
    limits = limits_of(limits_path, ["centre", "q_low", "q_high", "gain_typical", "thd", "thd_stretch"])
    q_limits = (limits["q_low"][0], limits["q_high"][1])
    rows = [
        ("nominal code", figures["code"], "", []),
        ("f0", figures["f0_mhz"], "MHz", [("centre", limits["centre"])]),
        ("Q", figures["q"], "", [("q_low and q_high", q_limits)]),
        ("peak gain", figures["gain_db"], "dB", [("gain_typical", limits["gain_typical"])]),
        ("THD, 20 mVpp at 5 MHz", figures["thd_db"], "dBc",
         [("thd", limits["thd"]), ("thd_stretch", limits["thd_stretch"])]),
        ("HD2", figures["hd2_db"], "dBc", []),
        ("HD3", figures["hd3_db"], "dBc", []),
    ]
    print("Elltune at tt (27 C, 3.3 V), extracted CC-CFA core, other blocks from their schematics")
    for name, value, unit, checks in rows:
        said = "; ".join(f"{verdict(value, *bounds)} {row} ({bounds_text(*bounds)})" for row, bounds in checks)
        print(f"  {name:24s} {value:10.4g} {unit:4s} {said}".rstrip())


def tune(folder):
    runs = sorted(Path(folder).glob("tune/*/tune.txt"))
    if len(runs) != 1:
        raise SystemExit(f"tune: expected one tune.txt below {folder}, found {len(runs)}")
    data = read_wrdata(runs[0])
    frequency = data["frequency"]
    response = data["v(out)"] - data["v(cm)"]
    peak = measure.bandpass_peak(frequency, response)
    print(f"f0 = {peak.f0 / 1e6:.4f} MHz, Q = {peak.q:.3f}, peak gain = {peak.gain_db:.2f} dB")
    print(f"{'frequency (MHz)':>16s} {'gain (dB)':>10s} {'phase (deg)':>12s}")
    for f in np.geomspace(0.5e6, 50e6, 21):
        index = int(np.argmin(np.abs(np.log(frequency / f))))
        value = response[index]
        print(f"{frequency[index] / 1e6:16.3f} {20 * np.log10(abs(value)):10.2f} {np.degrees(np.angle(value)):12.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python3 -m elltune.report typ|check-code|tune ...")
    command, rest = argv[0], argv[1:]
    if command == "check-code" and len(rest) == 1:
        print(f"tune: code {check_code(rest[0])}")
    elif command == "typ" and len(rest) == 1:
        typ(rest[0])
    elif command == "tune" and len(rest) == 1:
        tune(rest[0])
    else:
        raise SystemExit(f"report: cannot run '{' '.join(argv)}'")


if __name__ == "__main__":
    main()
