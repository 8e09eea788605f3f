"""Bench post-processing: turns a bench's raw results into figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from elltune import measure
from elltune.spicedata import read_wrdata

CODES = 16
RINGING_SPAN = 1e-6
SETTLED_MV = 1e-3


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(folder)


def log_values(folder, pattern):
    """Return the numbers that the deck printed under names matching pattern."""
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"post: {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*({pattern})\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def check_operating_point(folder):
    """Refuse a run whose operating point came from ngspice's transient fallback.

    The fallback runs without a supply ramp and can leave the self-biased blocks dead or unsettled, so nothing
    measured on top of it is a DC result.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"post: {log} is missing")
    text = log.read_text(errors="replace")
    refused = re.search(r"^search: refused code (\d+)", text, re.MULTILINE)
    if refused:
        raise SystemExit(f"post: the code search refused code {refused.group(1)}, whose operating point has no "
                         f"live bias")
    fallbacks = text.count("Transient op started")
    if fallbacks:
        raise SystemExit(f"post: the operating point fell back to ngspice's transient op {fallbacks} time(s) "
                         f"in this run{search_steps(text)}, so its figures are not DC results")


def search_steps(text):
    """Name the code search steps whose analysis followed a transient fallback, if any."""
    codes = []
    for chunk in text.split("Transient op started")[1:]:
        step = re.search(r"^search: code (\d+) peaks", chunk, re.MULTILINE)
        if step and not re.search(r"^Note: Starting dynamic gmin stepping", chunk[:step.start()], re.MULTILINE):
            codes.append(step.group(1))
    return f" (at code {', '.join(codes)} of the code search)" if codes else ""


def logged_value(folder, name):
    """Return the one number that the deck printed under name."""
    value = log_values(folder, re.escape(name)).get(name)
    if value is None:
        raise SystemExit(f"post: the deck did not print {name}")
    return value


def check_bias(currents, floor_ua=0.2):
    """Refuse a dead or disordered conveyor bias, given IB in uA for ascending codes."""
    if len(currents) == 0 or None in currents:
        raise SystemExit("post: the deck did not print the bias current of every code")
    if min(currents) < floor_ua or np.any(np.diff(currents) <= 0):
        raise SystemExit(f"post: conveyor bias is dead or not monotonic: {currents}")


def emit(name, value):
    if not math.isfinite(value):
        raise SystemExit(f"post: {name} is not finite")
    print(f"{name} = {value:.6g}")


def difference(data, node, reference="v(cm)"):
    return data[node] - data[reference]


def codes(args):
    folder = run_dir()

    # Refuse a dead or disordered bias before trusting the AC results
    check_operating_point(folder)
    bias = log_values(folder, r"ib_code\d+_ua")
    currents = [bias.get(f"ib_code{code}_ua") for code in range(CODES)]
    check_bias(currents)

    # Reduce each code's response
    peaks, vcm_ratio = [], []
    for code in range(CODES):
        data = read_wrdata(folder / f"codes_{code}.txt")
        response = difference(data, "v(out)")
        peak = measure.bandpass_peak(data["frequency"], response)
        peaks.append(peak)
        index = int(np.argmin(np.abs(np.log(data["frequency"] / peak.f0))))
        vcm_ratio.append(abs(data["v(vcm)"][index] / data["v(in)"][index]))

    figures = measure.code_figures([p.f0 for p in peaks], [p.gain_db for p in peaks],
                                   [p.q for p in peaks])
    nominal = figures.nominal_code
    emit("f0_lowest_mhz", figures.f0_lowest / 1e6)
    emit("f0_highest_mhz", figures.f0_highest / 1e6)
    emit("step_max_pct", figures.step_max_pct)
    emit("q_min", figures.q_min)
    emit("q_max", figures.q_max)
    emit("nominal_code", nominal)
    emit("f0_nominal_mhz", figures.f0_nominal / 1e6)
    emit("q_nominal", peaks[nominal].q)
    emit("gain_db", figures.gain_nominal_db)
    emit("gain_dev_db", figures.gain_nominal_db - args.design_gain_db)
    emit("vcm_ratio_pct", 100 * vcm_ratio[nominal])
    emit("ib_top_ua", currents[-1])


def edge(args):
    folder = run_dir()
    check_operating_point(folder)
    bias = log_values(folder, r"ib_code\d+_ua")
    check_bias([bias.get("ib_code0_ua"), bias.get("ib_code15_ua")])
    for code, name in ((0, "f0_lowest_mhz"), (15, "f0_highest_mhz")):
        data = read_wrdata(folder / f"edge_{code}.txt")
        emit(name, measure.bandpass_peak(data["frequency"], difference(data, "v(out)")).f0 / 1e6)


def drift(args):
    folder = run_dir()
    check_operating_point(folder)
    nominal = int(logged_value(folder, "nominal_code"))
    changes = []
    for code in (0, nominal, 15):
        f0 = {}
        for case in ("ref", "run"):
            data = read_wrdata(folder / f"drift_{case}_{code}.txt")
            f0[case] = measure.bandpass_peak(data["frequency"], difference(data, "v(out)")).f0
        change = 100 * (f0["run"] / f0["ref"] - 1)
        print(f"code {code}: f0 {f0['ref'] / 1e6:.4f} MHz at 27 C, 3.3 V; {change:+.2f}% here")
        changes.append(change)
    emit("f0_drift_pct", measure.worst(changes, low=-5, high=5))


def thd(args):
    check_operating_point(run_dir())
    response = read_wrdata(run_dir() / "thd_ac.txt")
    peak = measure.bandpass_peak(response["frequency"], difference(response, "v(out)"))
    emit("f0_mhz", peak.f0 / 1e6)
    emit("q", peak.q)
    emit("gain_db", peak.gain_db)

    data = read_wrdata(run_dir() / "thd.txt")
    out = difference(data, "v(out)")
    emit("thd_db", measure.thd_db(data["time"], out, 5e6))
    emit("hd2_db", measure.harmonic_db(data["time"], out, 5e6, 2))
    emit("hd3_db", measure.harmonic_db(data["time"], out, 5e6, 3))


def tran(args):
    check_operating_point(run_dir())
    data = read_wrdata(run_dir() / "tran.txt")
    emit("rejection_db", measure.rejection_db(data["time"], difference(data, "v(out)"), 5e6, 1.25e6))


def step(args):
    folder = run_dir()
    check_operating_point(folder)
    data = read_wrdata(folder / "step.txt")
    step_time = 1e-6 * logged_value(folder, "step_time_us")
    emit("residual_pct", measure.step_residual_pct(data["time"], difference(data, "v(out)"), step_time))


def follower_step(name):
    """Step time, time, w against vcm and IB at the step of a follower bench, after refusing a dead bias."""
    folder = run_dir()
    check_operating_point(folder)
    step_time = 1e-6 * logged_value(folder, "step_time_us")
    try:
        data = read_wrdata(folder / f"{name}.txt")
        time = data["time"]
        response = difference(data, "v(w)")
        current = data["i(vib1)"]
    except (ValueError, KeyError) as error:
        raise SystemExit(f"post: {name}.txt cannot be used: {error}") from None
    bias = 1e6 * float(np.interp(step_time, time, current))
    check_bias([bias])
    emit("ib_ua", bias)
    return step_time, time, response


def cfa_step(args):
    step_time, time, response = follower_step("cfa_step")
    emit("overshoot_pct", measure.overshoot_pct(time, response, step_time, time[-1]))


def stability(args):
    step_time, time, response = follower_step("stability")

    # Measure the step, then what still swings in the last microsecond
    end = time[-1]
    if end < step_time + 2 * RINGING_SPAN:
        raise SystemExit(f"post: the record ends at {end * 1e6:.4g} us, too soon after the step at "
                         f"{step_time * 1e6:.4g} us to tell decaying ringing from a sustained one")
    try:
        emit("overshoot_pct", measure.overshoot_pct(time, response, step_time, end))
        ringing = 1000 * measure.peak_to_peak(time, response, end - RINGING_SPAN, end)
        emit("ringing_mv", ringing)

        # Give the frequency of a swing that has not died away, and 0 for a settled follower
        frequency = 0.0
        if ringing >= SETTLED_MV:
            frequency = measure.swing_frequency(time, response, end - RINGING_SPAN, end)
        emit("ringing_mhz", frequency / 1e6)
    except ValueError as error:
        raise SystemExit(f"post: stability.txt: {error}") from None


def startup(args):
    folder = run_dir()
    check_operating_point(folder)
    data = read_wrdata(folder / "startup.txt")
    op = logged_value(folder, "ib_op_ua")
    time = data["time"]
    current = 1e6 * data["@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]"]
    ramp_end = 1e-3
    emit("ib_ua", current[-1])
    emit("settle_us", 1e6 * measure.settle_time(time, current, ramp_end, 0.02))
    emit("ib_error_pct", 100 * (current[-1] / op - 1))
    emit("out_offset_mv", 1000 * abs(data["v(out)"][-1] - data["v(vcm)"][-1]))


def startup_fast(args):
    folder = run_dir()
    check_operating_point(folder)
    data = read_wrdata(folder / "startup_fast.txt")
    ramp_end = 1e-6 * logged_value(folder, "ramp_end_us")
    probe = "@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]"
    if probe not in data:
        raise SystemExit(f"post: startup_fast.txt holds no {probe}")
    time = data["time"]
    current = 1e6 * data[probe]

    # Refuse a bias that never started before timing its settling
    if not current[-1] >= 0.2:
        raise SystemExit(f"post: conveyor bias is dead {1e6 * (time[-1] - ramp_end):.0f} us after the ramp "
                         f"(IB {current[-1]:.3g} uA)")
    emit("ib_ua", current[-1])
    emit("ib_settle_us", 1e6 * measure.settle_time(time, current, ramp_end, 0.02))


def noise_sources(path):
    """Integrated output noise of each device group (instances that differ only in a trailing number), in V rms.

    path holds ngspice's integrated noise vectors, one 'onoise_total_DEVICE = value' a line. Only the device totals
    are read; the vectors of their separate mechanisms (suffixes such as _flicker or _rb) are not added again.
    """
    if not path.is_file():
        raise SystemExit(f"post: {path} is missing")
    power = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.match(r"^onoise_total_(\S+)\.(nsg13_hv_[np]mos|qnpn13g2|nr1)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise SystemExit(f"post: {path}, line {number}: cannot read '{line.strip()}'") from None
        # An extracted cell's devices are renumbered (x0, x1, ...), so only schematic names are grouped
        device = match.group(1)
        group = device if re.search(r"\.x\d+$", device) else re.sub(r"\d+$", "", device)
        power[group] = power.get(group, 0.0) + value ** 2
    if not power:
        raise SystemExit(f"post: {path} holds no device noise totals")
    return {group: math.sqrt(total) for group, total in power.items()}


def noise(args):
    folder = run_dir()
    check_operating_point(folder)
    check_bias([logged_value(folder, "ib_ua")])

    # List the five largest device groups
    sources = sorted(noise_sources(folder / "noise_sources.txt").items(), key=lambda item: -item[1])
    for rank, (group, value) in enumerate(sources[:5], 1):
        print(f"post: source {rank} {group} {1e6 * value:.1f} uVrms", file=sys.stderr)
        emit(f"source{rank}_uvrms", 1e6 * value)


def offset(args):
    check_operating_point(run_dir())


def tune(args):
    data = read_wrdata(run_dir() / "tune.txt")
    peak = measure.bandpass_peak(data["frequency"], difference(data, "v(out)"))
    emit("f0_mhz", peak.f0 / 1e6)
    emit("q", peak.q)
    emit("gain_db", peak.gain_db)


def soa(args):
    log = run_dir() / "run.log"
    if not log.is_file():
        raise SystemExit(f"post: {log} is missing")
    warnings = sum("has exceeded" in line for line in log.read_text(errors="replace").splitlines())
    emit("soa_warnings", warnings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="bench", required=True)
    codes_parser = commands.add_parser("codes")
    codes_parser.add_argument("--design-gain-db", type=float, required=True)
    for name in ("edge", "drift", "thd", "tran", "step", "cfa_step", "stability", "startup", "startup_fast", "soa",
                 "tune", "noise", "offset"):
        commands.add_parser(name)
    args = parser.parse_args(argv)
    print(f"post: {args.bench} in {os.environ.get('SIGNOFF_DIR')}", file=sys.stderr)
    globals()[args.bench](args)


if __name__ == "__main__":
    main()
