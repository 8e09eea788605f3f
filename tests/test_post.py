# Post-check tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from elltune import post

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_clean_operating_point_passes(tmp_path):
    print("reading a log whose operating point converged by gmin stepping")
    post.check_operating_point(run_folder(tmp_path, "log_clean.txt"))


def test_transient_fallback_is_refused(tmp_path):
    print("reading a log whose operating point fell back to a transient")
    with pytest.raises(SystemExit, match="transient op 1 time"):
        post.check_operating_point(run_folder(tmp_path, "log_fallback.txt"))


def test_fallback_in_code_search_names_the_code(tmp_path):
    # code 9 converged after the fallback at code 11, so only 11 may be named
    print("reading a log whose code search fell back to a transient at code 11")
    with pytest.raises(SystemExit, match=r"at code 11 of the code search\)"):
        post.check_operating_point(run_folder(tmp_path, "log_search_fallback.txt"))


def test_refused_search_step_names_the_code(tmp_path):
    print("reading a log whose code search refused code 11")
    with pytest.raises(SystemExit, match="refused code 11,"):
        post.check_operating_point(run_folder(tmp_path, "log_search_refused.txt"))


def test_missing_log_is_refused(tmp_path):
    print("looking for run.log in an empty folder")
    with pytest.raises(SystemExit, match="missing"):
        post.check_operating_point(tmp_path)


def test_logged_constants_are_read(tmp_path):
    print("reading the constants that a deck printed")
    folder = run_folder(tmp_path, "log_clean.txt")
    assert post.logged_value(folder, "nominal_code") == 5
    assert post.logged_value(folder, "step_time_us") == 24
    with pytest.raises(SystemExit, match="did not print code_step"):
        post.logged_value(folder, "code_step")


@pytest.mark.parametrize("currents", [[0.62, 0.70, 2.1], [0.70, 0.62, 2.1], [2.1, 0.70, 0.62]])
def test_bias_order_is_checked(currents):
    print(f"checking IB {currents}")
    if currents == sorted(currents):
        post.check_bias(currents)
    else:
        with pytest.raises(SystemExit, match="not monotonic"):
            post.check_bias(currents)


@pytest.mark.parametrize("currents", [[1.5e-8, 0.7], [0.7, None], []])
def test_dead_or_missing_bias_is_refused(currents):
    print(f"checking IB {currents}")
    with pytest.raises(SystemExit):
        post.check_bias(currents)


# Follower stability

STEP_TIME = 24e-6


def follower_record(swing, damping=0.5, natural=2 * np.pi * 20e6, oscillation=0.0, bias=2.1e-6, stop=28e-6):
    """Time, v(w), v(cm) and i(vib1) of a follower step at STEP_TIME, with an optional sustained 41.5 MHz tone."""
    time = np.linspace(23.8e-6, stop, 20001)
    elapsed = np.clip(time - STEP_TIME, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * elapsed)
    shape = 1 - decay * (np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    common = np.full(time.size, 1.22)
    output = common + swing * shape + oscillation * np.sin(2 * np.pi * 41.5e6 * time)
    return np.column_stack((time, output, common, np.full(time.size, bias)))


def stability_folder(tmp_path, table, names="time v(w) v(cm) i(vib1)"):
    shutil.copy(CASES / "log_clean.txt", tmp_path / "run.log")
    np.savetxt(tmp_path / "stability.txt", table, fmt="%.10e", header=names, comments="")
    return tmp_path


def run_stability(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    post.stability(None)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("swing", [20e-3, -20e-3])
def test_stability_of_damped_step(tmp_path, monkeypatch, capsys, swing):
    print(f"reading a {swing * 1e3:+.0f} mV follower step with damping 0.5")
    folder = stability_folder(tmp_path, follower_record(swing))
    figures = run_stability(folder, monkeypatch, capsys)
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)), abs=0.05)
    assert figures["ringing_mv"] < 1e-6
    assert figures["ringing_mhz"] == 0
    assert figures["ib_ua"] == pytest.approx(2.1)


def test_stability_of_swapped_columns(tmp_path, monkeypatch, capsys):
    print("reading a follower step with v(w) and v(cm) swapped, which is a falling step")
    table = follower_record(20e-3)
    folder = stability_folder(tmp_path, table, names="time v(cm) v(w) i(vib1)")
    figures = run_stability(folder, monkeypatch, capsys)
    assert figures["overshoot_pct"] == pytest.approx(16.3, abs=0.05)


def test_stability_of_oscillation(tmp_path, monkeypatch, capsys):
    print("reading a follower that oscillates at 41.5 MHz, 400 mVpp")
    folder = stability_folder(tmp_path, follower_record(20e-3, oscillation=0.2))
    figures = run_stability(folder, monkeypatch, capsys)
    assert figures["ringing_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["ringing_mhz"] == pytest.approx(41.5, rel=1e-3)
    assert figures["overshoot_pct"] > 100


def test_stability_garbled_record_fails(tmp_path, monkeypatch):
    print("expecting a garbled field, a missing vector, a short record and a dead bias to fail")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    folder = stability_folder(tmp_path, follower_record(20e-3))
    lines = (folder / "stability.txt").read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    (folder / "stability.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match=r"stability.txt cannot be used: .*line 5: field 1"):
        post.stability(None)
    stability_folder(tmp_path, follower_record(20e-3)[:, :3], names="time v(w) v(cm)")
    with pytest.raises(SystemExit, match=r"cannot be used: 'i\(vib1\)'"):
        post.stability(None)
    stability_folder(tmp_path, follower_record(20e-3, stop=25.5e-6))
    with pytest.raises(SystemExit, match="too soon after the step"):
        post.stability(None)
    stability_folder(tmp_path, follower_record(20e-3, bias=15e-15))
    with pytest.raises(SystemExit, match="bias is dead"):
        post.stability(None)


# Start-up from a fast ramp

PROBE = "@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]"


def startup_record(folder, time, current, log="ramp_end_us = 1\n"):
    rows = "\n".join(f" {t:.10e}  {i:.10e}" for t, i in zip(time, current))
    (folder / "startup_fast.txt").write_text(f" time  {PROBE}\n{rows}\n")
    (folder / "run.log").write_text(log)
    return folder


def late_start(time, final, dead_until, overshoot):
    """Dead until dead_until, then an exponential approach (5 us) to final from 0, or from above."""
    start = final * (2 if overshoot else 0)
    settling = final + (start - final) * np.exp(-np.clip(time - dead_until, 0, None) / 5e-6)
    return np.where(time < dead_until, 0.0, settling)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("lag_us", [2, 80])
@pytest.mark.parametrize("overshoot", [False, True])
def test_fast_start_settling_is_timed_from_the_ramp_end(tmp_path, monkeypatch, capsys, overshoot, lag_us):
    print(f"timing a bias that starts {lag_us} us after the ramp, overshoot {overshoot}")
    time = np.linspace(0, 150e-6, 30001)
    startup_record(tmp_path, time, late_start(time, 2.1e-6, 1e-6 + 1e-6 * lag_us, overshoot))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup_fast(None)
    result = figures(capsys.readouterr().out)
    assert result["ib_ua"] == pytest.approx(2.1, rel=1e-6)
    assert result["ib_settle_us"] == pytest.approx(lag_us + 5 * math.log(50), abs=0.01)


def test_fast_start_counts_a_late_dip(tmp_path, monkeypatch, capsys):
    print("timing a bias that leaves its band again at 40 us")
    time = np.linspace(0, 150e-6, 30001)
    current = late_start(time, 2.1e-6, 3e-6, False)
    current[(time > 40e-6) & (time < 41e-6)] *= 0.9
    startup_record(tmp_path, time, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup_fast(None)
    assert figures(capsys.readouterr().out)["ib_settle_us"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("dead", "dead"),
    ("no ramp end", "did not print ramp_end_us"),
    ("no probe", "holds no"),
    ("garbled", "line 3"),
])
def test_fast_start_refuses_bad_records(tmp_path, monkeypatch, case, message):
    print(f"expecting a {case} record to fail")
    time = np.linspace(0, 150e-6, 301)
    current = late_start(time, 2.1e-6, 3e-6, False)
    if case == "dead":
        startup_record(tmp_path, time, 1e-15 * np.ones_like(time))
    elif case == "no ramp end":
        startup_record(tmp_path, time, current, log="")
    elif case == "no probe":
        startup_record(tmp_path, time, current)
        text = (tmp_path / "startup_fast.txt").read_text()
        (tmp_path / "startup_fast.txt").write_text(text.replace(PROBE, "v(out)"))
    else:
        startup_record(tmp_path, time, current)
        lines = (tmp_path / "startup_fast.txt").read_text().splitlines()
        lines[2] = " 5.0000000000e-07  2.1e-6x"
        (tmp_path / "startup_fast.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, ValueError), match=message):
        post.startup_fast(None)


# Noise sources

def test_noise_sources_group_units_and_skip_mechanisms(tmp_path):
    print("grouping two units of one source and leaving out their separate mechanisms")
    (tmp_path / "noise_sources.txt").write_text(
        "onoise_total = 1.0e-04\n"
        "onoise_total_n.xdut.xcfa1.xdeg_p1.nr1 = 3.0e-05\n"
        "onoise_total_n.xdut.xcfa1.xdeg_p1.nr1_body = 2.9e-05\n"
        "onoise_total_n.xdut.xcfa1.xdeg_p2.nr1 = 4.0e-05\n"
        "onoise_total_q.xdut.xcfa2.xq1_1.qnpn13g2 = 1.0e-05\n"
        "onoise_total_q.xdut.xcfa2.xq1_1.qnpn13g2_ic = 9.0e-06\n"
        "onoise_total_n.xdut.xcfa2.xdiode_nad.nsg13_hv_nmos = 2.0e-05\n")
    sources = post.noise_sources(tmp_path / "noise_sources.txt")
    assert sources["n.xdut.xcfa1.xdeg_p"] == pytest.approx(5.0e-05)
    assert sources["q.xdut.xcfa2.xq1_"] == pytest.approx(1.0e-05)
    assert sources["n.xdut.xcfa2.xdiode_nad"] == pytest.approx(2.0e-05)
    assert len(sources) == 3


@pytest.mark.parametrize("text, message", [
    ("onoise_total = 1.0e-04\n", "no device noise totals"),
    ("onoise_total_n.xdut.xcfa1.xdeg_p1.nr1 = 3.0e-05x\n", "line 1"),
])
def test_noise_sources_refuse_bad_records(tmp_path, text, message):
    print(f"expecting '{message}'")
    (tmp_path / "noise_sources.txt").write_text(text)
    with pytest.raises(SystemExit, match=message):
        post.noise_sources(tmp_path / "noise_sources.txt")


def test_noise_sources_missing_file_fails(tmp_path):
    print("expecting a missing noise record to fail")
    with pytest.raises(SystemExit, match="missing"):
        post.noise_sources(tmp_path / "noise_sources.txt")


def test_noise_sources_keep_renumbered_devices_apart(tmp_path):
    print("keeping the renumbered devices of an extracted cell apart")
    (tmp_path / "noise_sources.txt").write_text(
        "onoise_total_n.xdut.xcfa1.x12.nsg13_hv_pmos = 3.0e-05\n"
        "onoise_total_n.xdut.xcfa1.x7.nsg13_hv_pmos = 4.0e-05\n")
    sources = post.noise_sources(tmp_path / "noise_sources.txt")
    assert sources == {"n.xdut.xcfa1.x12": pytest.approx(3.0e-05), "n.xdut.xcfa1.x7": pytest.approx(4.0e-05)}
