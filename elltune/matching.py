"""Spread of the conveyor and filter figures over the mismatch samples."""

import re
import sys
from pathlib import Path

import numpy as np

from elltune import measure
from elltune.spicedata import read_wrdata

SAMPLE = re.compile(r"^tt(?:_code_[0-9.]+)?_sample_(\d+)$")


def echoed(log, names):
    """Return the numbers that a deck echoed as 'name = value' for each of names."""
    if not log.is_file():
        raise SystemExit(f"matching: {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"matching: {log}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"matching: {log} does not give {', '.join(missing)}")
    return found


def sample_folders(bench_dir):
    """Return the numbered sample folders of one bench, in sample order."""
    folders = [(int(SAMPLE.match(p.name).group(1)), p) for p in Path(bench_dir).iterdir() if SAMPLE.match(p.name)]
    if not folders:
        raise SystemExit(f"matching: {bench_dir} holds no mismatch samples")
    return sorted(folders)


def lost_operating_point(folder):
    """True when ngspice gave up on the operating point of this run."""
    log = folder / "run.log"
    return log.is_file() and "simulation(s) aborted" in log.read_text(errors="replace")


def conveyor(match_dir):
    """IB, Rx and alpha of each sample from the match bench, and the code it ran at.

    A sample whose operating point was lost reads None."""
    names = ("ib_ua", "rx_kohm", "alpha")
    records, codes = {}, set()
    for number, folder in sample_folders(match_dir):
        row = echoed(folder / "run.log", ("code", *names))
        codes.add(row["code"])
        lost = not all(np.isfinite(row[name]) for name in names)
        if lost and not lost_operating_point(folder):
            raise SystemExit(f"matching: {folder} gives a non-finite figure without a failed operating point")
        records[number] = None if lost else {name: row[name] for name in names}
    if len(codes) != 1:
        raise SystemExit(f"matching: the match samples ran at different codes {sorted(codes)}")
    return int(round(codes.pop())), records


def filter_response(tune_dir):
    """f0, Q and peak gain of each sample from the tune bench, run at the match bench's code.

    A sample whose operating point was lost reads None."""
    records = {}
    for number, folder in sample_folders(tune_dir):
        record = folder / "tune.txt"
        if not record.is_file() and lost_operating_point(folder):
            records[number] = None
            continue
        data = read_wrdata(record)
        peak = measure.bandpass_peak(data["frequency"], data["v(out)"] - data["v(cm)"])
        records[number] = {"f0_mhz": peak.f0 / 1e6, "q": peak.q, "gain_db": peak.gain_db}
    return records


def spread(values):
    """Mean and relative sigma (sample standard deviation over the mean) of a set of samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SystemExit(f"matching: need two or more finite samples, got {values.tolist()}")
    mean = float(np.mean(values))
    return mean, float(np.std(values, ddof=1) / abs(mean))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m elltune.matching RUN_DIR   (the --out folder of signoff sim)")
    spec = Path(argv[0]) / "spec"

    # Read the conveyor figures, then the filter at the same code
    print(f"matching: reading {spec}", file=sys.stderr)
    code, conveyors = conveyor(spec / "match")
    responses = filter_response(spec / "tune")
    if sorted(conveyors) != sorted(responses):
        raise SystemExit(f"matching: match samples {sorted(conveyors)} but tune samples {sorted(responses)}")
    lost = [number for number in sorted(conveyors) if conveyors[number] is None or responses[number] is None]
    kept = [number for number in sorted(conveyors) if number not in lost]
    figures = {name: np.array([conveyors[number][name] for number in kept]) for name in ("ib_ua", "rx_kohm", "alpha")}
    figures.update({name: np.array([responses[number][name] for number in kept])
                    for name in ("f0_mhz", "q", "gain_db")})

    # Print one line a figure
    print(f"{len(kept)} mismatch samples at tt, code {code}")
    print(f"{'figure':<10} {'mean':>10} {'sigma %':>8} {'lowest':>10} {'highest':>10}")
    for name, values in figures.items():
        mean, sigma = spread(values)
        if name == "gain_db":
            print(f"{name:<10} {mean:>10.4g} {'':>8} {values.min():>10.4g} {values.max():>10.4g}  "
                  f"sigma {np.std(values, ddof=1):.3f} dB")
        else:
            print(f"{name:<10} {mean:>10.4g} {100 * sigma:>8.2f} {values.min():>10.4g} {values.max():>10.4g}")

    # A lost sample is left out of the figures, named, and fails the run
    if lost:
        print(f"samples without an operating point, left out: {', '.join(str(number) for number in lost)}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
