# Follower stability search

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/elltune.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
CAPACITANCES = ("20f", "50f", "100f", "200f", "500f", "1p", "2p", "3.64p")
BISECTION_STEPS = 3
OVERSHOOT_LIMIT_PCT = 15.0

# A settled follower leaves microvolts of the 20 mV step in the last microsecond, an oscillating one hundreds of
# millivolts, so 1 mV (5% of the step) separates them with room on both sides.
RINGING_LIMIT_MV = 1.0

FIGURES = ("cz_ff", "ib_ua", "overshoot_pct", "ringing_mv", "ringing_mhz")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


class RunFailed(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([fpn])", text)
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number with an f, p or n suffix")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitance_text(value):
    """Write a capacitance in farads to three significant figures in fF or pF."""
    femtofarads = float(f"{value * 1e15:.3g}")
    if femtofarads >= 1000:
        return f"{femtofarads / 1000:.3g}p"
    return f"{femtofarads:.3g}f"


def command(corner, capacitance):
    return ["signoff", "sim", CONFIG, "stability", "--corner", corner, "--at", f"cz={capacitance}", "-j", "1",
            "--out", f"build/stab_{corner}_{capacitance}"]


def parse_figures(output, corner, capacitance):
    """Read the figures that signoff sim printed for one run, or raise RunFailed."""
    pattern = rf"^stability {re.escape(corner)} cz={re.escape(capacitance)}: (.*)$"
    match = re.search(pattern, output, re.M)
    if not match:
        raise RunFailed("signoff printed no figures of the stability bench")
    figures = {}
    for item in match.group(1).split(", "):
        name, separator, value = item.partition("=")
        try:
            if not separator:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise RunFailed(f"cannot read the figure {item!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunFailed(f"the run printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in FIGURES):
        raise RunFailed(f"a figure is not finite: {match.group(1)}")

    # Check that --at reached the bench capacitor
    expected = 1e15 * farads(capacitance)
    if abs(figures["cz_ff"] - expected) > 1e-3 * expected:
        raise RunFailed(f"the bench capacitor was {figures['cz_ff']:.6g} fF, not {expected:.6g} fF")
    return figures


def is_stable(figures):
    return figures["overshoot_pct"] < OVERSHOOT_LIMIT_PCT and figures["ringing_mv"] < RINGING_LIMIT_MV


def simulate(corner, capacitance):
    run = subprocess.run(command(corner, capacitance), cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    try:
        if run.returncode != 0:
            raise RunFailed(f"signoff exited with status {run.returncode}")
        figures = parse_figures(output, corner, capacitance)
    except RunFailed as error:
        tail = "\n".join("    " + line for line in output.strip().splitlines()[-10:])
        raise RunFailed(f"{corner}, cz = {capacitance}: {error}\n  command: {' '.join(command(corner, capacitance))}"
                        f"\n  last lines of its output:\n{tail}") from None
    figures["stable"] = is_stable(figures)
    verdict = "stable" if figures["stable"] else "unstable"
    swing = f"{figures['ringing_mv']:.3g} mVpp"
    if figures["ringing_mhz"] > 0:
        swing += f" at {figures['ringing_mhz']:.3g} MHz"
    print(f"{corner} cz={capacitance}: IB {figures['ib_ua']:.3f} uA, overshoot {figures['overshoot_pct']:.3g}%, "
          f"last microsecond {swing}, {verdict}", flush=True)
    return figures


def boundary(results):
    """Return the largest unstable and the smallest stable capacitance above it, from the fixed list."""
    values = sorted(results, key=farads)
    unstable = [value for value in values if not results[value]["stable"]]
    if not unstable:
        return None, values[0]
    if unstable[-1] == values[-1]:
        return unstable[-1], None
    return unstable[-1], values[values.index(unstable[-1]) + 1]


def refine(corner, results):
    """Bisect geometrically between the list's last unstable and first stable points."""
    lower, upper = boundary(results)
    if lower is None or upper is None:
        return upper
    for _ in range(BISECTION_STEPS):
        middle = capacitance_text(math.sqrt(farads(lower) * farads(upper)))
        if middle in (lower, upper):
            break
        results[middle] = simulate(corner, middle)
        if results[middle]["stable"]:
            upper = middle
        else:
            lower = middle
    return upper


def print_table(corners, results, smallest):
    print()
    print("Overshoot (%), last-microsecond swing (mVpp) and its frequency (MHz); * marks an unstable point")
    for corner in corners:
        print(f"{corner}:")
        for capacitance in sorted(results[corner], key=farads):
            figures = results[corner][capacitance]
            mark = "" if figures["stable"] else " *"
            print(f"  cz = {capacitance:>6s}  {figures['overshoot_pct']:9.3g}  {figures['ringing_mv']:9.3g}  "
                  f"{figures['ringing_mhz']:7.3g}{mark}")
    print()
    for corner in corners:
        print(f"smallest stable cz at {corner}: {smallest[corner] or 'none up to ' + CAPACITANCES[-1]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Smallest z capacitance for which the CC-CFA follower is stable")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners with commas between them")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="simulations at once")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise SystemExit(f"stability: unknown corner {', '.join(unknown) or '(none given)'}; "
                         f"choose from {', '.join(CORNERS)}")
    print(f"stability: {len(corners) * len(CAPACITANCES)} list runs and up to {len(corners) * BISECTION_STEPS} "
          f"bisection runs, {args.jobs} at a time; stable means overshoot under {OVERSHOOT_LIMIT_PCT:g}% and "
          f"under {RINGING_LIMIT_MV:g} mVpp in the last microsecond", flush=True)

    results = {corner: {} for corner in corners}
    smallest = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = []
        try:
            # Run the fixed list at every corner
            cases = [(corner, capacitance) for corner in corners for capacitance in CAPACITANCES]
            futures = [pool.submit(simulate, *case) for case in cases]
            for (corner, capacitance), future in zip(cases, futures):
                results[corner][capacitance] = future.result()

            # Refine each corner's boundary
            futures = [pool.submit(refine, corner, results[corner]) for corner in corners]
            for corner, future in zip(corners, futures):
                smallest[corner] = future.result()
        except RunFailed as error:
            for future in futures:
                future.cancel()
            raise SystemExit(f"stability: run failed at {error}") from None

    # Report the result and any point out of order
    print_table(corners, results, smallest)
    for corner in corners:
        if smallest[corner] is None:
            continue
        below = [value for value, figures in results[corner].items()
                 if figures["stable"] and farads(value) < farads(smallest[corner])]
        if below:
            print(f"note: at {corner} the follower is also stable at {', '.join(sorted(below, key=farads))}, "
                  f"below an unstable point", flush=True)
    unstable = [corner for corner in corners if smallest[corner] is None]
    if unstable:
        raise SystemExit(f"stability: the follower is unstable at {CAPACITANCES[-1]} at {', '.join(unstable)}")


if __name__ == "__main__":
    sys.exit(main())
