# Mismatch summary tests

import numpy as np
import pytest

from elltune import matching


def write_sample(folder, code, ib, rx, alpha):
    """A match log as the deck echoes it."""
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"code = {code}\nib_ua = {ib}\nrx_kohm = {rx}\nalpha = {alpha}\n")


def write_response(folder, f0, q):
    """One tune record of a second-order band-pass with the given f0 and Q."""
    folder.mkdir(parents=True, exist_ok=True)
    freq = np.logspace(np.log10(f0) - 1, np.log10(f0) + 1, 2001)
    s = 1j * freq / f0
    h = (s / q) / (s * s + s / q + 1)
    rows = "\n".join(f" {f:.10e} {v.real:.10e} {v.imag:.10e} 0 0" for f, v in zip(freq, h))
    (folder / "tune.txt").write_text(f" frequency v(out) v(out) v(cm) v(cm)\n{rows}\n")


def test_spread_of_known_set():
    print("checking mean and relative sigma of 1, 2, 3")
    mean, sigma = matching.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(0.5)


def test_summary_reads_samples_in_order(tmp_path, capsys):
    print("summarising three samples written out of order")
    spec = tmp_path / "spec"
    for number, (ib, f0) in {2: (1.2, 5.5e6), 10: (1.0, 4.5e6), 1: (1.1, 5.0e6)}.items():
        write_sample(spec / "match" / f"tt_sample_{number}", 5, ib, 11.0, 1.5)
        write_response(spec / "tune" / f"tt_sample_{number}", f0, 1.41)
    code, conveyors = matching.conveyor(spec / "match")
    assert code == 5
    assert [conveyors[number]["ib_ua"] for number in sorted(conveyors)] == [1.1, 1.2, 1.0]
    responses = matching.filter_response(spec / "tune")
    assert [responses[number]["f0_mhz"] for number in sorted(responses)] == pytest.approx([5.0, 5.5, 4.5], rel=1e-3)
    assert [responses[number]["q"] for number in sorted(responses)] == pytest.approx([1.41] * 3, rel=1e-2)
    matching.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "3 mismatch samples at tt, code 5" in out
    assert "f0_mhz" in out and "10.00" in out


@pytest.mark.parametrize("case, message", [
    ("no samples", "no mismatch samples"),
    ("missing alpha", "does not give alpha"),
    ("garbled", "cannot read"),
    ("mixed codes", "different codes"),
])
def test_bad_runs_fail(tmp_path, case, message):
    print(f"expecting {case} to fail")
    match_dir = tmp_path / "match"
    match_dir.mkdir()
    if case != "no samples":
        write_sample(match_dir / "tt_sample_1", 5, 1.1, 11.0, 1.5)
        write_sample(match_dir / "tt_sample_2", 6 if case == "mixed codes" else 5, 1.2, 11.5, 1.49)
    log = match_dir / "tt_sample_2" / "run.log"
    if case == "missing alpha":
        log.write_text(log.read_text().replace("alpha = 1.49\n", ""))
    elif case == "garbled":
        log.write_text(log.read_text().replace("rx_kohm = 11.5", "rx_kohm = 11.5k"))
    with pytest.raises(SystemExit, match=message):
        matching.conveyor(match_dir)


def test_lost_sample_is_named_and_fails(tmp_path, capsys):
    print("leaving out a sample whose operating point was lost")
    spec = tmp_path / "spec"
    for number, f0 in {1: 5.0e6, 2: 5.5e6, 3: 4.5e6}.items():
        write_sample(spec / "match" / f"tt_sample_{number}", 5, 1.1, 11.0, 1.5)
        write_response(spec / "tune" / f"tt_sample_{number}", f0, 1.41)
    lost = spec / "match" / "tt_sample_2" / "run.log"
    lost.write_text("op simulation(s) aborted\ncode = 5\nib_ua = nan\nrx_kohm = nan\nalpha = nan\n")
    (spec / "tune" / "tt_sample_2" / "tune.txt").unlink()
    (spec / "tune" / "tt_sample_2" / "run.log").write_text("op simulation(s) aborted\n")
    with pytest.raises(SystemExit) as ended:
        matching.main([str(tmp_path)])
    assert ended.value.code == 1
    out = capsys.readouterr().out
    assert "2 mismatch samples at tt, code 5" in out
    assert "left out: 2" in out


def test_nan_without_failed_op_fails(tmp_path):
    print("expecting a NaN figure from a run that converged to fail")
    match_dir = tmp_path / "match"
    write_sample(match_dir / "tt_sample_1", 5, float("nan"), 11.0, 1.5)
    with pytest.raises(SystemExit, match="non-finite figure"):
        matching.conveyor(match_dir)


def test_sample_folders_with_a_code():
    print("reading sample folders named after the code that --at set")
    assert matching.SAMPLE.match("tt_code_5.0_sample_12").group(1) == "12"
    assert matching.SAMPLE.match("tt_sample_3").group(1) == "3"
    assert matching.SAMPLE.match("tt_code_5.0") is None
