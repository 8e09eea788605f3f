"""Spread of the conveyor and filter figures over the mismatch samples."""

import re
import sys
from pathlib import Path

import numpy as np

from elltune import measure
from elltune.spicedata import read_wrdata

SAMPLE = re.compile(r"^tt_sample_(\d+)$")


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
    return [p for _, p in sorted(folders)]


def conveyor(match_dir):
    """IB, Rx and alpha of each sample from the match bench, and the code it ran at."""
    rows = [echoed(folder / "run.log", ("code", "ib_ua", "rx_kohm", "alpha")) for folder in sample_folders(match_dir)]
    codes = {row["code"] for row in rows}
    if len(codes) != 1:
        raise SystemExit(f"matching: the match samples ran at different codes {sorted(codes)}")
    return int(codes.pop()), {name: np.array([row[name] for row in rows]) for name in ("ib_ua", "rx_kohm", "alpha")}


def filter_response(tune_dir):
    """f0, Q and peak gain of each sample from the tune bench, run at the match bench's code."""
    f0, q, gain = [], [], []
    for folder in sample_folders(tune_dir):
        data = read_wrdata(folder / "tune.txt")
        peak = measure.bandpass_peak(data["frequency"], data["v(out)"] - data["v(cm)"])
        f0.append(peak.f0 / 1e6)
        q.append(peak.q)
        gain.append(peak.gain_db)
    return {"f0_mhz": np.array(f0), "q": np.array(q), "gain_db": np.array(gain)}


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
    code, figures = conveyor(spec / "match")
    response = filter_response(spec / "tune")
    count = len(figures["ib_ua"])
    if len(response["q"]) != count:
        raise SystemExit(f"matching: {count} match samples but {len(response['q'])} tune samples")

    # Print one line a figure
    print(f"{count} mismatch samples at tt, code {code}")
    print(f"{'figure':<10} {'mean':>10} {'sigma %':>8}")
    for name, values in (*figures.items(), *response.items()):
        mean, sigma = spread(values)
        if name == "gain_db":
            print(f"{name:<10} {mean:>10.4g} {'':>8}  sigma {np.std(values, ddof=1):.3f} dB")
        else:
            print(f"{name:<10} {mean:>10.4g} {100 * sigma:>8.2f}")


if __name__ == "__main__":
    main()
