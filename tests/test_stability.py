# Stability search tests

import subprocess

import pytest

from elltune import stability
from elltune.stability import RunFailed, boundary, capacitance_text, farads, parse_figures

LINE = ("stability tt cz=500f: step_time_us=1, cz_ff=500, ib_op_ua=2.12, ib_ua=2.12, overshoot_pct=3.1, "
        "ringing_mv=0.002, ringing_mhz=0")


def figures(stable):
    return {"overshoot_pct": 1.0 if stable else 80.0, "ringing_mv": 0.01 if stable else 400.0, "stable": stable}


def test_figures_are_read():
    print("reading the figures line that signoff sim prints")
    output = "post: stability in build/x\n" + LINE + "\nNot a sign-off.\n"
    read = parse_figures(output, "tt", "500f")
    assert read["overshoot_pct"] == 3.1
    assert read["ringing_mv"] == 0.002
    assert read["ib_ua"] == 2.12


@pytest.mark.parametrize("output, message", [
    ("Not a sign-off.\n", "printed no figures"),
    (LINE.replace(", ringing_mv=0.002", ""), "printed no ringing_mv"),
    (LINE.replace("overshoot_pct=3.1", "overshoot_pct=3.1.2"), "cannot read the figure 'overshoot_pct=3.1.2'"),
    (LINE.replace("ringing_mv=0.002", "ringing_mv=nan"), "not finite"),
    (LINE.replace("cz_ff=500", "cz_ff=20"), "was 20 fF, not 500 fF"),
])
def test_garbled_figures_fail(output, message):
    print(f"expecting '{message}'")
    with pytest.raises(RunFailed, match=message):
        parse_figures(output, "tt", "500f")


def test_figures_of_another_run_are_not_taken():
    print("reading a line of another corner and capacitance")
    with pytest.raises(RunFailed, match="printed no figures"):
        parse_figures(LINE, "slow_cold", "500f")
    with pytest.raises(RunFailed, match="printed no figures"):
        parse_figures(LINE, "tt", "50f")


def test_capacitance_text():
    print("writing bisection points to three figures")
    assert capacitance_text(316.23e-15) == "316f"
    assert capacitance_text(63.246e-15) == "63.2f"
    assert capacitance_text(1.5811e-12) == "1.58p"
    assert farads("3.64p") == pytest.approx(3.64e-12)
    with pytest.raises(ValueError, match="not a number with an f, p or n suffix"):
        farads("3.64")


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_in_either_order(order):
    print(f"finding the boundary with the points in {'ascending' if order > 0 else 'descending'} order")
    points = ["20f", "50f", "100f", "200f", "500f", "1p"][::order]
    results = {point: figures(farads(point) >= 500e-15) for point in points}
    assert boundary(results) == ("200f", "500f")
    assert boundary({point: figures(True) for point in points}) == (None, "20f")
    assert boundary({point: figures(False) for point in points}) == ("1p", None)


def test_boundary_takes_the_largest_unstable_point():
    print("finding the boundary when a stable point lies below an unstable one")
    results = {"20f": figures(False), "50f": figures(True), "100f": figures(False), "200f": figures(True)}
    assert boundary(results) == ("100f", "200f")


def test_bisection_converges(monkeypatch):
    print("bisecting between 200f and 500f with the follower stable from 300 fF")
    runs = []

    def fake_simulate(corner, capacitance):
        runs.append(capacitance)
        return figures(farads(capacitance) >= 300e-15)

    monkeypatch.setattr(stability, "simulate", fake_simulate)
    results = {point: figures(farads(point) >= 300e-15) for point in stability.CAPACITANCES}
    assert stability.refine("tt", results) == "316f"
    assert runs == ["316f", "251f", "282f"]


def test_failed_run_names_its_command(monkeypatch):
    print("expecting a run that exits non-zero to fail with its command")

    def fake_run(arguments, **options):
        return subprocess.CompletedProcess(arguments, 1, stdout="stability tt cz=50f: the post exited with 1\n",
                                           stderr="")

    monkeypatch.setattr(stability.subprocess, "run", fake_run)
    with pytest.raises(RunFailed, match=r"(?s)exited with status 1.*--at cz=50f.*the post exited"):
        stability.simulate("tt", "50f")


def test_unknown_corner_fails():
    print("expecting an unknown corner to be refused")
    with pytest.raises(SystemExit, match="unknown corner slow_hot"):
        stability.main(["--corners", "tt,slow_hot"])
